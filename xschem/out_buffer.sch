v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 1600 -610 {}
T {out_buffer.sch   two-stage Miller output amplifier, gain 2.5} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 1600 -560 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 190 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=inp}
C {iopin.sym} 0 -470 0 1 {name=p4 lab=inn}
C {iopin.sym} 1500 295 0 0 {name=p5 lab=fb}
C {iopin.sym} 1500 -50 0 0 {name=p6 lab=out}
C {iopin.sym} 1500 480 0 0 {name=p7 lab=vmb}
C {iopin.sym} 0 -440 0 1 {name=p8 lab=ib}

T {load mirror} 240 -340 0 0 0.3 0.3 {}
T {input pair} 60 -120 0 0 0.3 0.3 {}
T {tail and bias reference} 260 220 0 0 0.3 0.3 {}
T {compensation} 640 -160 0 0 0.3 0.3 {}
T {output stage} 960 -340 0 0 0.3 0.3 {}
T {gain network} 1100 -160 0 0 0.3 0.3 {}

N 0 -280 220 -280 {lab=vdd}
N 220 -280 480 -280 {lab=vdd}
N 480 -280 1000 -280 {lab=vdd}
N 0 190 220 190 {lab=vss}
N 220 190 340 190 {lab=vss}
N 340 190 540 190 {lab=vss}
N 540 190 1000 190 {lab=vss}

N 220 -280 220 -230 {lab=vdd}
N 480 -280 480 -230 {lab=vdd}
N 260 -200 420 -200 {lab=nd}
N 420 -200 440 -200 {lab=nd}
N 420 -200 420 -140 {lab=nd}
N 420 -140 480 -140 {lab=nd}
N 480 -170 480 -140 {lab=nd}
N 480 -140 480 -70 {lab=nd}
C {lab_wire.sym} 480 -110 3 0 {name=l1 lab=nd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=M4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=vdd}
T {matches M3} 130 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l3 lab=vdd}
T {diode at the current density
of M5, so ng rests where
M5 needs it} 490 -260 0 0 0.2 0.2 {}

N 0 -40 180 -40 {lab=inp}
N 220 -170 220 -100 {lab=ng}
N 220 -100 220 -70 {lab=ng}
N 220 -100 760 -100 {lab=ng}
N 760 -100 900 -100 {lab=ng}
N 900 -100 900 -200 {lab=ng}
N 900 -200 980 -200 {lab=ng}
C {lab_wire.sym} 330 -100 0 0 {name=l4 lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M1 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l5 lab=vss}
T {lvt keeps the tail sink
saturated at a 0.75 V input,
1.62 V, slow and cold} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 1 {name=M2 W=10 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l7 lab=inn}
T {matches M1} 530 -10 0 0 0.2 0.2 {}

N 220 -10 220 20 {lab=tail}
N 480 -10 480 20 {lab=tail}
N 220 20 340 20 {lab=tail}
N 340 20 480 20 {lab=tail}
N 340 20 340 90 {lab=tail}
C {lab_wire.sym} 420 20 0 0 {name=l8 lab=tail}
N 380 120 460 120 {lab=ib}
N 460 120 500 120 {lab=ib}
N 460 120 460 60 {lab=ib}
N 460 60 540 60 {lab=ib}
N 540 60 540 90 {lab=ib}
N 540 60 940 60 {lab=ib}
N 940 60 940 120 {lab=ib}
N 940 120 980 120 {lab=ib}
C {lab_wire.sym} 780 60 0 0 {name=l9 lab=ib}
N 340 150 340 190 {lab=vss}
N 540 150 540 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 1 {name=MT W=4 L=1 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 120 0 0 {name=l10 lab=vss}
T {20 uA tail,
two reference units} 240 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 120 0 1 {name=l11 lab=vss}
T {10 uA diode, holds
the ib pin near 0.7 V} 550 150 0 0 0.2 0.2 {}

N 760 -40 760 -30 {lab=nz}
N 760 30 1000 30 {lab=out}
C {lab_wire.sym} 760 -35 3 0 {name=l12 lab=nz}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -70 0 0 {name=RZ L=60 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 740 -70 0 0 {name=l13 lab=vss}
T {about 13 kOhm, Miller zero
in the left half plane
near 12 MHz} 700 -80 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CC W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Miller capacitor, loop
crossover near 12 MHz} 880 -10 0 0 0.2 0.2 {}

N 1000 -280 1000 -230 {lab=vdd}
N 1000 -170 1000 -50 {lab=out}
N 1000 -50 1000 30 {lab=out}
N 1000 30 1000 90 {lab=out}
N 1000 150 1000 190 {lab=vss}
N 1000 -50 1140 -50 {lab=out}
N 1140 -50 1500 -50 {lab=out}
N 1500 -50 1560 -50 {lab=out}
N 1560 -50 1560 90 {lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -200 0 0 {name=M5 W=4 L=0.5 mult=28 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 1 {name=l14 lab=vdd}
T {280 uA, short for gm
against the 20 pF
load pole} 1090 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=M6 W=4 L=1 mult=28 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 1 {name=l15 lab=vss}
T {class-A sink, 28 units
against 56 uA peak
load current} 1000 200 0 0 0.2 0.2 {}

N 1140 10 1140 40 {lab=f1}
N 1140 100 1140 130 {lab=f2}
N 1140 190 1140 220 {lab=f3}
N 1140 280 1140 295 {lab=fb}
N 1140 295 1140 310 {lab=fb}
N 1140 295 1500 295 {lab=fb}
N 1500 295 1560 295 {lab=fb}
N 1560 150 1560 295 {lab=fb}
N 1140 370 1140 400 {lab=g1}
N 1140 460 1140 480 {lab=vmb}
N 1140 480 1500 480 {lab=vmb}
C {lab_wire.sym} 1140 25 3 0 {name=l16 lab=f1}
C {lab_wire.sym} 1140 115 3 0 {name=l17 lab=f2}
C {lab_wire.sym} 1140 205 3 0 {name=l18 lab=f3}
C {lab_wire.sym} 1140 385 3 0 {name=l19 lab=g1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 -20 0 0 {name=RF1 L=220 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 -20 0 0 {name=l20 lab=vss}
T {Rf, one of three
50 kOhm units} 1300 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 70 0 0 {name=RF2 L=220 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l21 lab=vss}
T {Rf, two of three} 1300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 160 0 0 {name=RF3 L=220 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 160 0 0 {name=l22 lab=vss}
T {Rf, three of three} 1300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 250 0 0 {name=RF4 L=16 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l23 lab=vss}
T {about 3.6 kOhm more, so the
gain is 2.5 at 1 MHz with
the typical loop gain} 1300 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 340 0 0 {name=RG1 L=220 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 340 0 0 {name=l24 lab=vss}
T {Rg, one of two, same unit
as Rf, so the ratio is 1.5} 1300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 430 0 0 {name=RG2 L=220 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l25 lab=vss}
T {Rg, two of two} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 120 0 0 {name=CF W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 65 fF across Rf, so
Rf Cf matches Rg times the
capacitance at fb (M2's gate
and the resistors' own)} 1600 100 0 0 0.2 0.2 {}
