v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 3560 -610 {}
T {clip_source.sch   CCII+ section S3, X sourcing clipped at 4 Ic} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 3560 -560 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 190 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=y}
C {iopin.sym} 1460 -50 0 0 {name=p4 lab=x}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=xs}
C {iopin.sym} 1860 -50 0 0 {name=p6 lab=z}
C {iopin.sym} 0 -470 0 1 {name=p7 lab=ib}
C {iopin.sym} 0 -440 0 1 {name=p8 lab=it}
C {iopin.sym} 0 -410 0 1 {name=p9 lab=vcn}
C {iopin.sym} 0 -380 0 1 {name=p10 lab=vcp}

T {load mirror} 240 -340 0 0 0.3 0.3 {}
T {input pair} 60 -120 0 0 0.3 0.3 {}
T {tail} 60 220 0 0 0.3 0.3 {}
T {compensation} 600 -340 0 0 0.3 0.3 {}
T {level shift} 920 -340 0 0 0.3 0.3 {}
T {X driver} 1340 -400 0 0 0.3 0.3 {}
T {Z copy} 1740 -400 0 0 0.3 0.3 {}
T {PMOS reference} 2080 -340 0 0 0.3 0.3 {}
T {bias reference} 2340 220 0 0 0.3 0.3 {}

N 0 -280 220 -280 {lab=vdd}
N 220 -280 480 -280 {lab=vdd}
N 480 -280 640 -280 {lab=vdd}
N 640 -280 980 -280 {lab=vdd}
N 980 -280 1380 -280 {lab=vdd}
N 0 190 220 190 {lab=vss}
N 220 190 340 190 {lab=vss}
N 340 190 480 190 {lab=vss}
N 480 190 980 190 {lab=vss}
N 1780 190 2140 190 {lab=vss}
N 2140 190 2420 190 {lab=vss}
N 2420 190 2500 190 {lab=vss}
C {lab_pin.sym} 2500 190 0 1 {name=l1 lab=vss}

N 220 -280 220 -230 {lab=vdd}
N 480 -280 480 -230 {lab=vdd}
N 260 -200 280 -200 {lab=nd}
N 280 -200 440 -200 {lab=nd}
N 280 -200 280 -140 {lab=nd}
N 280 -140 220 -140 {lab=nd}
N 220 -170 220 -140 {lab=nd}
N 220 -140 220 -70 {lab=nd}
C {lab_wire.sym} 220 -110 3 0 {name=l2 lab=nd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=M3 W=9 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=vdd}
T {diode on the Y side, as the
NMOS driver inverts, one 9 um
device, since M5 runs above 4 Ic
at the held point} 130 -270 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M4 W=9 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l4 lab=vdd}
T {matches M3} 490 -268 0 0 0.2 0.2 {}

N 0 -40 180 -40 {lab=y}
N 480 -170 480 -100 {lab=ng}
N 480 -100 480 -70 {lab=ng}
N 480 -100 640 -100 {lab=ng}
N 640 -100 920 -100 {lab=ng}
N 920 -100 920 -200 {lab=ng}
N 920 -200 940 -200 {lab=ng}
C {lab_wire.sym} 540 -100 0 0 {name=l5 lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l6 lab=vss}
T {lvt keeps the Y range
at 1.62 V slow,
as in ccii} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 1 {name=M2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l8 lab=xs}
T {matches M1} 530 -10 0 0 0.2 0.2 {}

N 220 -10 220 20 {lab=tail}
N 480 -10 480 20 {lab=tail}
N 220 20 480 20 {lab=tail}
N 220 20 220 90 {lab=tail}
N 480 20 480 90 {lab=tail}
C {lab_wire.sym} 400 20 0 0 {name=l9 lab=tail}
N 260 120 280 120 {lab=it}
N 280 120 300 120 {lab=it}
N 280 120 280 60 {lab=it}
N 280 60 340 60 {lab=it}
N 340 60 340 90 {lab=it}
N 340 60 420 60 {lab=it}
N 420 60 420 120 {lab=it}
N 420 120 440 120 {lab=it}
C {lab_pin.sym} 280 60 0 0 {name=l10 lab=it}
N 220 150 220 190 {lab=vss}
N 340 150 340 190 {lab=vss}
N 480 150 480 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 1 {name=MT1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l11 lab=vss}
T {tail is twice it,
one of two} 130 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=MTD W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 120 0 1 {name=l12 lab=vss}
T {own tail reference,
as in ccii} 350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=l13 lab=vss}
T {two of two} 490 145 0 0 0.2 0.2 {}

N 640 -220 640 -190 {lab=nz}
N 640 -130 640 -100 {lab=ng}
C {lab_wire.sym} 640 -205 3 0 {name=l14 lab=nz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -250 0 0 {name=CC W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {11 um MIM with the RZ zero sets
the crossover near 8 to 12 MHz
with 50 degrees or more} 730 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 -160 2 0 {name=RZ L=28.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 660 -160 0 1 {name=l15 lab=vss}
T {about 6.9 kOhm, zero
near the crossover} 700 -170 0 0 0.2 0.2 {}

N 980 -280 980 -230 {lab=vdd}
N 980 -170 980 -140 {lab=pdn}
N 980 -80 980 0 {lab=dn}
N 980 0 980 60 {lab=dn}
N 980 120 980 190 {lab=vss}
N 1020 90 1040 90 {lab=dn}
N 1040 90 1080 90 {lab=dn}
N 1080 90 1340 90 {lab=dn}
N 1040 90 1040 0 {lab=dn}
N 1040 0 980 0 {lab=dn}
N 1080 90 1080 170 {lab=dn}
N 1080 170 1720 170 {lab=dn}
N 1720 170 1720 90 {lab=dn}
N 1720 90 1740 90 {lab=dn}
C {lab_wire.sym} 980 -155 3 0 {name=l16 lab=pdn}
C {lab_wire.sym} 980 -40 3 0 {name=l17 lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -200 0 0 {name=M5 W=1.5 L=2.4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -200 0 1 {name=l18 lab=vdd}
T {four units as mult=4 at 4 Ic,
with M9 shifts ng down
to the NMOS drivers} 1070 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -110 0 1 {name=M5C W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -110 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -110 0 1 {name=l20 lab=vcp}
T {cascode scaled with M5,
as M10C with M10} 1070 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 90 0 1 {name=M9 W=0.6 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 90 0 0 {name=l21 lab=vss}
T {diode of M6 and M8, four
units as M6, so dn rests
at the density of M6} 740 40 0 0 0.2 0.2 {}

N 1380 -280 1380 -230 {lab=vdd}
N 1380 -170 1380 -140 {lab=px}
N 1380 -80 1380 -50 {lab=x}
N 1380 -50 1380 -30 {lab=x}
N 1380 -50 1460 -50 {lab=x}
N 1380 30 1380 60 {lab=sx}
N 1380 120 1380 140 {lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l22 lab=vss}
C {lab_wire.sym} 1380 -155 3 0 {name=l23 lab=px}
C {lab_wire.sym} 1380 45 3 0 {name=l24 lab=sx}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 1 {name=M10 W=8 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l25 lab=vdd}
T {X source, as MP, limits
X sourcing to 4 Ic} 1470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -110 0 1 {name=M10C W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -110 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 -110 0 1 {name=l27 lab=vcp}
T {cascode scaled with M10,
so M10 and M11 see one Vds} 1470 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=M6C W=0.5 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=vcn}
T {cascode scaled with M6,
so M6 and M8 see one Vds} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 90 0 0 {name=M6 W=0.6 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 90 0 1 {name=l30 lab=vss}
T {X driver at 4 Ic into Rc/4, four
M8 units as mult=4, because the
kit scales the corner Vth shift
by each instance's W} 1470 80 0 0 0.2 0.2 {}

N 1820 -200 1840 -200 {lab=pr}
N 1840 -200 2040 -200 {lab=pr}
N 2040 -200 2100 -200 {lab=pr}
N 1840 -200 1840 -300 {lab=pr}
N 1840 -300 1440 -300 {lab=pr}
N 1440 -300 1440 -200 {lab=pr}
N 1440 -200 1420 -200 {lab=pr}
N 2040 -200 2040 -50 {lab=pr}
N 2040 -50 2140 -50 {lab=pr}
C {lab_wire.sym} 1640 -300 0 0 {name=l31 lab=pr}

N 1780 -230 1780 -250 {lab=vdd}
C {lab_pin.sym} 1780 -250 0 1 {name=l32 lab=vdd}
N 1780 -170 1780 -140 {lab=pz}
N 1780 -80 1780 -50 {lab=z}
N 1780 -50 1780 -30 {lab=z}
N 1780 -50 1860 -50 {lab=z}
N 1780 30 1780 60 {lab=sz}
N 1780 120 1780 190 {lab=vss}
C {lab_wire.sym} 1780 -155 3 0 {name=l33 lab=pz}
C {lab_wire.sym} 1780 45 3 0 {name=l34 lab=sz}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 1 {name=M11 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l35 lab=vdd}
T {one unit of four, so the
section is 1/Rc and the
X pole four times higher} 1870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -110 0 1 {name=M11C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -110 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1820 -110 0 1 {name=l37 lab=vcp}
T {scaled with M11
as M10C with M10} 1870 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 1 {name=M8C W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l39 lab=vcn}
T {scaled with M8
as M6C with M6} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 90 0 0 {name=M8 W=0.6 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l40 lab=vss}
T {one unit, a quarter
of M6} 1870 80 0 0 0.2 0.2 {}

N 2140 -230 2140 -250 {lab=vdd}
C {lab_pin.sym} 2140 -250 0 1 {name=l41 lab=vdd}
N 2140 -170 2140 -140 {lab=pp}
N 2140 -80 2140 -50 {lab=pr}
N 2140 -50 2140 -30 {lab=pr}
N 2140 30 2140 60 {lab=pn}
N 2140 120 2140 190 {lab=vss}
C {lab_wire.sym} 2140 -155 3 0 {name=l42 lab=pp}
C {lab_wire.sym} 2140 45 3 0 {name=l43 lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -200 0 0 {name=MP W=8 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -200 0 1 {name=l44 lab=vdd}
T {four 64 um2 pfet units at 4 Ic from MN,
so the clip level follows Ic. Standard Vt,
whose mismatch is half the lvt one, at
W/L = 1 so that pr leaves MNC its Vds
at slow and ATRIM 7. M10 copies it
within 0.7 % sigma} 2230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -110 0 1 {name=MPC W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 -110 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2180 -110 0 1 {name=l46 lab=vcp}
T {low-voltage cascode of
the PMOS reference, four
fingers at 4 Ic as M10C} 2230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 1 {name=MNC W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l48 lab=vcn}
T {cascode of MN, four
fingers as MBC} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 90 0 1 {name=MN W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 90 0 0 {name=l49 lab=vss}
T {as MB, turns ib into
the PMOS reference} 2230 120 0 0 0.2 0.2 {}

N 2180 90 2360 90 {lab=ib}
N 2360 90 2380 90 {lab=ib}
N 2360 90 2360 -60 {lab=ib}
N 2360 -60 2420 -60 {lab=ib}
N 2420 -60 2420 -30 {lab=ib}
N 2420 30 2420 60 {lab=nb}
N 2420 120 2420 190 {lab=vss}
C {lab_pin.sym} 2420 -60 0 1 {name=l50 lab=ib}
C {lab_wire.sym} 2420 45 3 0 {name=l51 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 1 {name=MBC W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2460 0 0 1 {name=l53 lab=vcn}
T {low-voltage cascode,
reference at the
mirror Vds} 2510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 90 0 0 {name=MB W=2.5 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l54 lab=vss}
T {four 50 um2 nfet units at 4 Ic
in moderate inversion, so MN
copies ib within 0.35 % sigma} 2510 80 0 0 0.2 0.2 {}
T {gain-node clamp} 2840 -340 0 0 0.3 0.3 {}
N 2880 -280 2880 -230 {lab=vdd}
C {lab_pin.sym} 2880 -280 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -200 0 0 {name=MR1 W=1.5 L=2.4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -200 0 1 {name=l61 lab=vdd}
T {twenty M5 units at a quarter
of Ic, so ra rests where
M5 is nearly off} 2920 -250 0 0 0.2 0.2 {}
N 2840 -200 2820 -200 {lab=ra}
N 2820 -200 2820 -150 {lab=ra}
N 2820 -150 2880 -150 {lab=ra}
N 2880 -170 2880 -150 {lab=ra}
N 2880 -150 2880 -130 {lab=ra}
C {lab_wire.sym} 2850 -150 0 0 {name=l62 lab=ra}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -100 0 0 {name=MR2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -100 0 1 {name=l63 lab=vdd}
T {level shift,
matches MCL} 2920 -120 0 0 0.2 0.2 {}
N 2840 -100 2820 -100 {lab=vr}
N 2820 -100 2820 -50 {lab=vr}
N 2820 -50 2880 -50 {lab=vr}
N 2880 -70 2880 -50 {lab=vr}
N 2880 -50 2880 0 {lab=vr}
N 2880 0 2880 60 {lab=vr}
N 2880 0 3200 0 {lab=vr}
C {lab_wire.sym} 3080 0 0 0 {name=l64 lab=vr}
C {sky130_fd_pr/nfet_01v8.sym} 2860 90 0 0 {name=MI W=0.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 90 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 2880 90 0 1 {name=l66 lab=vss}
T {long device, about a quarter
of Ic. W=0.42 at this length
stops the operating point at slow} 2920 80 0 0 0.2 0.2 {}
N 2880 120 2880 190 {lab=vss}
C {lab_pin.sym} 2880 190 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 0 0 0 {name=MCL W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3240 0 0 1 {name=l68 lab=vdd}
T {follower from ng to ra, off
in the linear range, takes the
mirror's excess while clipped} 3280 -60 0 0 0.2 0.2 {}
N 3240 -30 3240 -80 {lab=ng}
C {lab_pin.sym} 3240 -80 0 1 {name=l69 lab=ng}
N 3240 30 3240 190 {lab=vss}
C {lab_pin.sym} 3240 190 0 1 {name=l70 lab=vss}
