v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 2340 -610 {}
T {ccii_nx.sch   class-A CCII+ with NMOS X driver, sourcing limited} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 2340 -560 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 190 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=y}
C {iopin.sym} 1080 -50 0 0 {name=p4 lab=x}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=xs}
C {iopin.sym} 1480 -50 0 0 {name=p6 lab=z}
C {iopin.sym} 0 -470 0 1 {name=p7 lab=ib}
C {iopin.sym} 0 -440 0 1 {name=p8 lab=it}
C {iopin.sym} 0 -410 0 1 {name=p9 lab=vcn}
C {iopin.sym} 0 -380 0 1 {name=p10 lab=vcp}

T {load mirror} 240 -340 0 0 0.3 0.3 {}
T {input pair} 60 -120 0 0 0.3 0.3 {}
T {tail} 60 220 0 0 0.3 0.3 {}
T {level shift} 760 -340 0 0 0.3 0.3 {}
T {X driver} 960 -400 0 0 0.3 0.3 {}
T {Z copy} 1360 -400 0 0 0.3 0.3 {}
T {PMOS reference} 1700 -340 0 0 0.3 0.3 {}
T {bias reference} 1960 220 0 0 0.3 0.3 {}

N 0 -280 220 -280 {lab=vdd}
N 220 -280 480 -280 {lab=vdd}
N 480 -280 600 -280 {lab=vdd}
N 600 -280 820 -280 {lab=vdd}
N 820 -280 1000 -280 {lab=vdd}
N 0 190 220 190 {lab=vss}
N 220 190 340 190 {lab=vss}
N 340 190 480 190 {lab=vss}
N 480 190 820 190 {lab=vss}
N 1400 190 1760 190 {lab=vss}
N 1760 190 2040 190 {lab=vss}
N 2040 190 2120 190 {lab=vss}
C {lab_pin.sym} 2120 190 0 1 {name=l1 lab=vss}

N 220 -280 220 -230 {lab=vdd}
N 480 -280 480 -230 {lab=vdd}
N 260 -200 280 -200 {lab=nd}
N 280 -200 440 -200 {lab=nd}
N 280 -200 280 -140 {lab=nd}
N 280 -140 220 -140 {lab=nd}
N 220 -170 220 -140 {lab=nd}
N 220 -140 220 -70 {lab=nd}
C {lab_wire.sym} 220 -110 3 0 {name=l2 lab=nd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=M3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=vdd}
T {diode on the Y side, as the
NMOS driver adds an inversion,
long for offset} 130 -270 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l4 lab=vdd}
T {matches M3} 490 -268 0 0 0.2 0.2 {}

N 0 -40 180 -40 {lab=y}
N 480 -170 480 -100 {lab=ng}
N 480 -100 480 -70 {lab=ng}
N 480 -100 600 -100 {lab=ng}
N 600 -100 760 -100 {lab=ng}
N 760 -100 760 -200 {lab=ng}
N 760 -200 780 -200 {lab=ng}
C {lab_wire.sym} 540 -100 0 0 {name=l5 lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M1 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l6 lab=vss}
T {lvt keeps the Y range at
1.62 V slow, twice the ccii
area as the offset moves +E} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 1 {name=M2 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
as in the ccii leaf} 350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=l13 lab=vss}
T {two of two} 490 145 0 0 0.2 0.2 {}

N 600 -220 600 -100 {lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {dominant pole at ng,
45 degrees with the slower
dn pole at every corner} 620 -180 0 0 0.2 0.2 {}

N 820 -280 820 -230 {lab=vdd}
N 820 -170 820 0 {lab=dn}
N 820 0 820 60 {lab=dn}
N 820 120 820 190 {lab=vss}
N 860 90 880 90 {lab=dn}
N 880 90 920 90 {lab=dn}
N 920 90 960 90 {lab=dn}
N 880 90 880 0 {lab=dn}
N 880 0 820 0 {lab=dn}
N 920 90 920 170 {lab=dn}
N 920 170 1340 170 {lab=dn}
N 1340 170 1340 90 {lab=dn}
N 1340 90 1360 90 {lab=dn}
C {lab_wire.sym} 820 -40 3 0 {name=l14 lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M5 W=12 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=l15 lab=vdd}
T {carries the M9 current at
the density of M3, so ng
rests near nd} 850 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 90 0 1 {name=M9 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l16 lab=vss}
T {16 times the W/L of M6,
so the dn pole stays fast
with the long drivers} 580 40 0 0 0.2 0.2 {}

N 1000 -280 1000 -230 {lab=vdd}
N 1000 -170 1000 -140 {lab=px}
N 1000 -80 1000 -50 {lab=x}
N 1000 -50 1000 -30 {lab=x}
N 1000 -50 1080 -50 {lab=x}
N 1000 30 1000 60 {lab=sx}
N 1000 120 1000 140 {lab=vss}
C {lab_pin.sym} 1000 140 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1000 -155 3 0 {name=l18 lab=px}
C {lab_wire.sym} 1000 45 3 0 {name=l19 lab=sx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -200 0 1 {name=M10 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l20 lab=vdd}
T {X source, limits
X sourcing to ib} 1090 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -110 0 1 {name=M10C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -110 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1040 -110 0 1 {name=l22 lab=vcp}
T {cascode of the
X source} 1090 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 1 {name=M6C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l24 lab=vcn}
T {cascode, so M6 sees
the Vds of M8} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 90 0 0 {name=M6 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l25 lab=vss}
T {X driver, sinks without limit,
long for Z/X matching at 0.47 uA} 1090 80 0 0 0.2 0.2 {}

N 1440 -200 1460 -200 {lab=pr}
N 1460 -200 1660 -200 {lab=pr}
N 1660 -200 1720 -200 {lab=pr}
N 1460 -200 1460 -300 {lab=pr}
N 1460 -300 1060 -300 {lab=pr}
N 1060 -300 1060 -200 {lab=pr}
N 1060 -200 1040 -200 {lab=pr}
N 1660 -200 1660 -50 {lab=pr}
N 1660 -50 1760 -50 {lab=pr}
C {lab_wire.sym} 1260 -300 0 0 {name=l26 lab=pr}

N 1400 -230 1400 -250 {lab=vdd}
C {lab_pin.sym} 1400 -250 0 1 {name=l27 lab=vdd}
N 1400 -170 1400 -140 {lab=pz}
N 1400 -80 1400 -50 {lab=z}
N 1400 -50 1400 -30 {lab=z}
N 1400 -50 1480 -50 {lab=z}
N 1400 30 1400 60 {lab=sz}
N 1400 120 1400 190 {lab=vss}
C {lab_wire.sym} 1400 -155 3 0 {name=l28 lab=pz}
C {lab_wire.sym} 1400 45 3 0 {name=l29 lab=sz}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -200 0 1 {name=M11 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -200 0 0 {name=l30 lab=vdd}
T {copy of M10} 1490 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -110 0 1 {name=M11C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -110 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1440 -110 0 1 {name=l32 lab=vcp}
T {cascode for Z
output resistance} 1490 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 1 {name=M8C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 0 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l34 lab=vcn}
T {cascode for Z
output resistance} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 90 0 0 {name=M8 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 90 0 1 {name=l35 lab=vss}
T {copy of M6} 1490 80 0 0 0.2 0.2 {}

N 1760 -230 1760 -250 {lab=vdd}
C {lab_pin.sym} 1760 -250 0 1 {name=l36 lab=vdd}
N 1760 -170 1760 -140 {lab=pp}
N 1760 -80 1760 -50 {lab=pr}
N 1760 -50 1760 -30 {lab=pr}
N 1760 30 1760 60 {lab=pn}
N 1760 120 1760 190 {lab=vss}
C {lab_wire.sym} 1760 -155 3 0 {name=l37 lab=pp}
C {lab_wire.sym} 1760 45 3 0 {name=l38 lab=pn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -200 0 0 {name=MP W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -200 0 1 {name=l39 lab=vdd}
T {PMOS reference, long so the
clip level E follows Ic
at 0.47 uA} 1850 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -110 0 1 {name=MPC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -110 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1800 -110 0 1 {name=l41 lab=vcp}
T {low-voltage cascode of
the PMOS reference} 1850 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 1 {name=MNC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 0 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l43 lab=vcn}
T {cascode of MN} 1850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 90 0 1 {name=MN W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 90 0 0 {name=l44 lab=vss}
T {turns ib into the
PMOS reference} 1850 120 0 0 0.2 0.2 {}

N 1800 90 1980 90 {lab=ib}
N 1980 90 2000 90 {lab=ib}
N 1980 90 1980 -60 {lab=ib}
N 1980 -60 2040 -60 {lab=ib}
N 2040 -60 2040 -30 {lab=ib}
N 2040 30 2040 60 {lab=nb}
N 2040 120 2040 190 {lab=vss}
C {lab_pin.sym} 2040 -60 0 1 {name=l45 lab=ib}
C {lab_wire.sym} 2040 45 3 0 {name=l46 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 2060 0 0 1 {name=MBC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2080 0 0 1 {name=l48 lab=vcn}
T {low-voltage cascode,
reference at the
mirror's Vds} 2130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 90 0 0 {name=MB W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 90 0 1 {name=l49 lab=vss}
T {long, as MN, so the
X source limit follows Ic} 2130 80 0 0 0.2 0.2 {}
