v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 2440 -610 {}
T {clip_sink.sch   CCII+ section S2, X sinking clipped at 4 Ic} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 2440 -560 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 190 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=y}
C {iopin.sym} 1500 -50 0 0 {name=p4 lab=x}
C {iopin.sym} 1500 140 0 0 {name=p5 lab=xs}
C {iopin.sym} 1220 -50 0 0 {name=p6 lab=z}
C {iopin.sym} 0 -470 0 1 {name=p7 lab=ib}
C {iopin.sym} 0 -440 0 1 {name=p8 lab=it}
C {iopin.sym} 0 -410 0 1 {name=p9 lab=vcn}
C {iopin.sym} 0 -380 0 1 {name=p10 lab=vcp}

T {load mirror} 240 -340 0 0 0.3 0.3 {}
T {input pair} 60 -120 0 0 0.3 0.3 {}
T {tail} 60 220 0 0 0.3 0.3 {}
T {compensation} 640 -340 0 0 0.3 0.3 {}
T {bias reference} 760 220 0 0 0.3 0.3 {}
T {Z copy} 1060 -340 0 0 0.3 0.3 {}
T {X driver} 1320 -340 0 0 0.3 0.3 {}

N 0 -280 220 -280 {lab=vdd}
N 220 -280 480 -280 {lab=vdd}
N 480 -280 680 -280 {lab=vdd}
N 0 190 220 190 {lab=vss}
N 220 190 340 190 {lab=vss}
N 340 190 480 190 {lab=vss}
N 480 190 820 190 {lab=vss}

N 220 -280 220 -230 {lab=vdd}
N 480 -280 480 -230 {lab=vdd}
N 260 -200 420 -200 {lab=nd}
N 420 -200 440 -200 {lab=nd}
N 420 -200 420 -140 {lab=nd}
N 420 -140 480 -140 {lab=nd}
N 480 -170 480 -140 {lab=nd}
N 480 -140 480 -70 {lab=nd}
C {lab_wire.sym} 480 -110 3 0 {name=l1 lab=nd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=M4 W=1.5 L=2.4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=vdd}
T {matches M3, six M5 units} 130 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M3 W=1.5 L=2.4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l3 lab=vdd}
T {diode on the sense side,
six units, so ng rests
at the M5 density} 490 -270 0 0 0.2 0.2 {}

N 0 -40 180 -40 {lab=y}
N 220 -170 220 -100 {lab=ng}
N 220 -100 220 -70 {lab=ng}
N 220 -100 680 -100 {lab=ng}
N 680 -100 980 -100 {lab=ng}
N 980 -100 980 -200 {lab=ng}
N 980 -200 1060 -200 {lab=ng}
N 980 -200 980 -300 {lab=ng}
N 980 -300 1300 -300 {lab=ng}
N 1300 -300 1300 -200 {lab=ng}
N 1300 -200 1320 -200 {lab=ng}
C {lab_wire.sym} 330 -100 0 0 {name=l4 lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l5 lab=vss}
T {lvt keeps the Y range
at 1.62 V slow,
as in ccii} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 1 {name=M2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l7 lab=xs}
T {matches M1} 530 -10 0 0 0.2 0.2 {}

N 220 -10 220 20 {lab=tail}
N 480 -10 480 20 {lab=tail}
N 220 20 480 20 {lab=tail}
N 220 20 220 90 {lab=tail}
N 480 20 480 90 {lab=tail}
C {lab_wire.sym} 400 20 0 0 {name=l8 lab=tail}
N 260 120 280 120 {lab=it}
N 280 120 300 120 {lab=it}
N 280 120 280 60 {lab=it}
N 280 60 340 60 {lab=it}
N 340 60 340 90 {lab=it}
N 340 60 420 60 {lab=it}
N 420 60 420 120 {lab=it}
N 420 120 440 120 {lab=it}
C {lab_pin.sym} 280 60 0 0 {name=l9 lab=it}
N 220 150 220 190 {lab=vss}
N 340 150 340 190 {lab=vss}
N 480 150 480 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 1 {name=MT1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l10 lab=vss}
T {tail is twice it,
one of two} 130 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=MTD W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 120 0 1 {name=l11 lab=vss}
T {own tail reference,
as in ccii} 350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=l12 lab=vss}
T {two of two} 490 145 0 0 0.2 0.2 {}

N 680 -220 680 -190 {lab=nz}
N 680 -130 680 -100 {lab=ng}
C {lab_wire.sym} 680 -205 3 0 {name=l13 lab=nz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -250 0 0 {name=CC W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {11 um MIM with the RZ zero sets
the crossover near 8 to 12 MHz
with 50 degrees or more} 780 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 -160 2 0 {name=RZ L=28.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 700 -160 0 1 {name=l14 lab=vss}
T {about 6.9 kOhm, zero
near the crossover} 740 -170 0 0 0.2 0.2 {}

N 820 30 820 60 {lab=nb}
N 820 120 820 190 {lab=vss}
N 860 90 920 90 {lab=ib}
N 920 90 1020 90 {lab=ib}
N 1020 90 1060 90 {lab=ib}
N 920 90 920 -60 {lab=ib}
N 920 -60 820 -60 {lab=ib}
N 820 -60 820 -30 {lab=ib}
N 1020 90 1020 170 {lab=ib}
N 1020 170 1300 170 {lab=ib}
N 1300 170 1300 90 {lab=ib}
N 1300 90 1320 90 {lab=ib}
C {lab_pin.sym} 820 -60 0 0 {name=l15 lab=ib}
C {lab_wire.sym} 820 45 3 0 {name=l16 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MBC W=0.5 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vcn}
T {low-voltage cascode at the density
of the sink fingers, same Vds} 790 -55 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 1 {name=MB W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l19 lab=vss}
T {four 50 um2 nfet units at 4 Ic
in moderate inversion, so M6 and
M8 copy ib within 0.35 % sigma} 800 125 0 1 0.2 0.2 {}

N 1100 -170 1100 -140 {lab=pz}
N 1100 -80 1100 -50 {lab=z}
N 1100 -50 1100 -30 {lab=z}
N 1100 -50 1220 -50 {lab=z}
N 1100 30 1100 60 {lab=sz}
C {lab_wire.sym} 1100 -155 3 0 {name=l20 lab=pz}
C {lab_wire.sym} 1100 45 3 0 {name=l21 lab=sz}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=M7 W=1.5 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1100 -230 1100 -250 {lab=vdd}
C {lab_pin.sym} 1100 -250 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1100 -200 0 1 {name=l23 lab=vdd}
T {one unit of four, so the
section is 1/Rc and the
X pole four times higher} 1190 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -110 0 1 {name=M7C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1140 -110 0 1 {name=l25 lab=vcp}
T {scaled with M7
as M5C with M5} 1190 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 1 {name=M8C W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l27 lab=vcn}
T {scaled with M8
as M6C with M6} 1190 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 90 0 0 {name=M8 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 90 0 1 {name=l28 lab=vss}
N 1100 120 1100 140 {lab=vss}
C {lab_pin.sym} 1100 140 0 1 {name=l29 lab=vss}
T {one unit, a quarter
of M6} 1190 80 0 0 0.2 0.2 {}

N 1360 -170 1360 -140 {lab=px}
N 1360 -80 1360 -50 {lab=x}
N 1360 -50 1360 -30 {lab=x}
N 1360 -50 1500 -50 {lab=x}
N 1360 30 1360 60 {lab=sx}
C {lab_wire.sym} 1360 -155 3 0 {name=l30 lab=px}
C {lab_wire.sym} 1360 45 3 0 {name=l31 lab=sx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -200 0 0 {name=M5 W=1.5 L=2.4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1360 -230 1360 -250 {lab=vdd}
C {lab_pin.sym} 1360 -250 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l33 lab=vdd}
T {X at 4 Ic into Rc/4, four
M7 units as mult=4, because
the kit scales the corner Vth
shift by each instance's W} 1450 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -110 0 1 {name=M5C W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -110 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1400 -110 0 1 {name=l35 lab=vcp}
T {cascode scaled with M5,
so M5 and M7 see one Vds} 1450 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 1 {name=M6C W=0.5 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1400 0 0 1 {name=l37 lab=vcn}
T {cascode scaled with M6,
so M6 and M8 see one Vds} 1450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 90 0 0 {name=M6 W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 90 0 1 {name=l38 lab=vss}
N 1360 120 1360 140 {lab=vss}
C {lab_pin.sym} 1360 140 0 1 {name=l39 lab=vss}
T {X sink, as MB, limits
X sinking to 4 Ic} 1450 80 0 0 0.2 0.2 {}
T {gain-node clamp} 1720 -340 0 0 0.3 0.3 {}
N 1760 -280 1760 -230 {lab=vdd}
C {lab_pin.sym} 1760 -280 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -200 0 0 {name=MR1 W=1.5 L=2.4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -200 0 1 {name=l41 lab=vdd}
T {twenty M5 units at a quarter
of Ic, so ra rests where
M5 is nearly off} 1800 -250 0 0 0.2 0.2 {}
N 1720 -200 1700 -200 {lab=ra}
N 1700 -200 1700 -150 {lab=ra}
N 1700 -150 1760 -150 {lab=ra}
N 1760 -170 1760 -150 {lab=ra}
N 1760 -150 1760 -130 {lab=ra}
C {lab_wire.sym} 1730 -150 0 0 {name=l42 lab=ra}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -100 0 0 {name=MR2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -100 0 1 {name=l43 lab=vdd}
T {level shift,
matches MCL} 1800 -120 0 0 0.2 0.2 {}
N 1720 -100 1700 -100 {lab=vr}
N 1700 -100 1700 -50 {lab=vr}
N 1700 -50 1760 -50 {lab=vr}
N 1760 -70 1760 -50 {lab=vr}
N 1760 -50 1760 0 {lab=vr}
N 1760 0 1760 60 {lab=vr}
N 1760 0 2080 0 {lab=vr}
C {lab_wire.sym} 1960 0 0 0 {name=l44 lab=vr}
C {sky130_fd_pr/nfet_01v8.sym} 1740 90 0 0 {name=MI W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l45 lab=ib}
C {lab_pin.sym} 1760 90 0 1 {name=l46 lab=vss}
T {long device, about a quarter
of Ic. W=0.42 at this length
stops the operating point at slow} 1800 80 0 0 0.2 0.2 {}
N 1760 120 1760 190 {lab=vss}
C {lab_pin.sym} 1760 190 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MCL W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l48 lab=vdd}
T {follower from ng to ra, off
in the linear range, takes the
mirror's excess while clipped} 2160 -60 0 0 0.2 0.2 {}
N 2120 -30 2120 -80 {lab=ng}
C {lab_pin.sym} 2120 -80 0 1 {name=l49 lab=ng}
N 2120 30 2120 190 {lab=vss}
C {lab_pin.sym} 2120 190 0 1 {name=l50 lab=vss}
