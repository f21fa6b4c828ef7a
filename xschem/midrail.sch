v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 1760 -610 {}
T {midrail.sch   midrail follower, CCII+ voltage path without Z} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 1760 -560 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 190 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=y}
C {iopin.sym} 1700 -50 0 0 {name=p4 lab=x}
C {iopin.sym} 1700 20 0 0 {name=p5 lab=xs}
C {iopin.sym} 0 -470 0 1 {name=p6 lab=ib}
C {iopin.sym} 0 -440 0 1 {name=p7 lab=it}
C {iopin.sym} 0 -410 0 1 {name=p8 lab=vcn}
C {iopin.sym} 0 -380 0 1 {name=p9 lab=vcp}

T {load mirror} 240 -340 0 0 0.3 0.3 {}
T {input pair} 60 -120 0 0 0.3 0.3 {}
T {tail} 60 220 0 0 0.3 0.3 {}
T {compensation} 640 -340 0 0 0.3 0.3 {}
T {bias reference} 760 220 0 0 0.3 0.3 {}
T {X driver} 1020 -340 0 0 0.3 0.3 {}
T {snubber} 1400 -340 0 0 0.3 0.3 {}

N 0 -280 220 -280 {lab=vdd}
N 220 -280 480 -280 {lab=vdd}
N 480 -280 680 -280 {lab=vdd}
N 680 -280 1060 -280 {lab=vdd}
N 0 190 220 190 {lab=vss}
N 220 190 340 190 {lab=vss}
N 340 190 480 190 {lab=vss}
N 480 190 820 190 {lab=vss}
N 820 190 1060 190 {lab=vss}
N 1060 190 1400 190 {lab=vss}

N 220 -280 220 -230 {lab=vdd}
N 480 -280 480 -230 {lab=vdd}
N 260 -200 420 -200 {lab=nd}
N 420 -200 440 -200 {lab=nd}
N 420 -200 420 -140 {lab=nd}
N 420 -140 480 -140 {lab=nd}
N 480 -170 480 -140 {lab=nd}
N 480 -140 480 -70 {lab=nd}
C {lab_wire.sym} 480 -110 3 0 {name=l1 lab=nd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=M4 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=vdd}
T {matches M3} 130 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l3 lab=vdd}
T {diode on the
sense side} 490 -250 0 0 0.2 0.2 {}

N 0 -40 180 -40 {lab=y}
N 220 -170 220 -100 {lab=ng}
N 220 -100 220 -70 {lab=ng}
N 220 -100 680 -100 {lab=ng}
N 680 -100 940 -100 {lab=ng}
N 940 -100 940 -200 {lab=ng}
N 940 -200 1020 -200 {lab=ng}
C {lab_wire.sym} 330 -100 0 0 {name=l4 lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l5 lab=vss}
T {as the ccii pair,
same Y range} 60 -90 0 0 0.2 0.2 {}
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
T {own tail reference} 350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=l12 lab=vss}
T {two of two} 490 145 0 0 0.2 0.2 {}

N 680 -220 680 -190 {lab=nz}
N 680 -130 680 -100 {lab=ng}
C {lab_wire.sym} 680 -205 3 0 {name=l13 lab=nz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -250 0 0 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {dominant pole at ng,
12 um for a crossover
near 13 MHz} 820 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 -160 2 0 {name=RZ L=86 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 700 -160 0 1 {name=l14 lab=vss}
T {about 20 kOhm, zero near
27 MHz adds phase at
the crossover} 740 -170 0 0 0.2 0.2 {}

N 820 30 820 60 {lab=nb}
N 820 120 820 190 {lab=vss}
N 860 90 920 90 {lab=ib}
N 920 90 1020 90 {lab=ib}
N 920 90 920 -60 {lab=ib}
N 920 -60 820 -60 {lab=ib}
N 820 -60 820 -30 {lab=ib}
C {lab_pin.sym} 820 -60 0 0 {name=l15 lab=ib}
C {lab_wire.sym} 820 45 3 0 {name=l16 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MBC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vcn}
T {low-voltage cascode,
reference at the sink's Vds} 790 -55 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 1 {name=MB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l19 lab=vss}
T {long for accuracy,
1:1 with the X sink} 800 125 0 1 0.2 0.2 {}

N 1060 -280 1060 -230 {lab=vdd}
N 1060 -170 1060 -140 {lab=px}
N 1060 -80 1060 -50 {lab=x}
N 1060 -50 1060 -30 {lab=x}
N 1060 -50 1400 -50 {lab=x}
N 1400 -50 1700 -50 {lab=x}
N 1060 30 1060 60 {lab=sx}
N 1060 120 1060 190 {lab=vss}
C {lab_wire.sym} 1060 -155 3 0 {name=l20 lab=px}
C {lab_wire.sym} 1060 45 3 0 {name=l21 lab=sx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -200 0 0 {name=M5 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -200 0 1 {name=l22 lab=vdd}
T {short, no Z copy to
match, so a fast loop} 1150 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -110 0 1 {name=M5C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1100 -110 0 1 {name=l24 lab=vcp}
T {cascode, Vds of M5
as on M3} 1150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 1 {name=M6C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l26 lab=vcn}
T {cascode of the X sink} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 90 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l27 lab=vss}
T {X sink, the
class-A range} 1150 80 0 0 0.2 0.2 {}

N 1400 -50 1400 -20 {lab=x}
N 1400 40 1400 70 {lab=snb}
N 1400 130 1400 190 {lab=vss}
C {lab_wire.sym} 1400 55 3 0 {name=l28 lab=snb}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 10 0 0 {name=RD L=3.2 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1380 10 0 0 {name=l29 lab=vss}
T {about 1 kOhm, VM's load
above 15 MHz, where the
core's followers cross over} 1520 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CD W=30 L=30 MF=6 model=cap_mim_m3_1 spiceprefix=X}
T {about 11 pF,
six 30 um units} 1520 90 0 0 0.2 0.2 {}
