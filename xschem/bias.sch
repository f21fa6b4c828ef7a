v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -610 7800 -610 {}
T {bias.sch   cascoded bias mirrors and amplitude trim current} -120 -600 0 0 0.4 0.4 {}
L 4 -120 -560 7800 -560 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -450 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 90 0 1 {name=p3 lab=ibias}
C {iopin.sym} 140 370 0 1 {name=p4 lab=atrim2}
C {iopin.sym} 580 370 0 1 {name=p5 lab=atrim1}
C {iopin.sym} 1020 370 0 1 {name=p6 lab=atrim0}
C {iopin.sym} 1000 0 0 0 {name=p7 lab=vcn}
C {iopin.sym} 480 0 0 0 {name=p8 lab=vcp}
C {iopin.sym} 3880 0 0 0 {name=p9 lab=i_int1}
C {iopin.sym} 4140 0 0 0 {name=p10 lab=t_int1}
C {iopin.sym} 4400 0 0 0 {name=p11 lab=i_int2}
C {iopin.sym} 4660 0 0 0 {name=p12 lab=t_int2}
C {iopin.sym} 4920 0 0 0 {name=p13 lab=i_s1}
C {iopin.sym} 5180 0 0 0 {name=p14 lab=t_s1}
C {iopin.sym} 2140 100 0 0 {name=p15 lab=i_s2}
C {iopin.sym} 5440 0 0 0 {name=p16 lab=t_s2}
C {iopin.sym} 3000 100 0 0 {name=p17 lab=i_s3}
C {iopin.sym} 5700 0 0 0 {name=p18 lab=t_s3}
C {iopin.sym} 5960 0 0 0 {name=p19 lab=i_vm}
C {iopin.sym} 6220 0 0 0 {name=p20 lab=t_vm}
C {iopin.sym} 6480 0 0 0 {name=p21 lab=i_vmb}
C {iopin.sym} 6740 0 0 0 {name=p22 lab=t_vmb}
C {iopin.sym} 7000 0 0 0 {name=p23 lab=i_buf}

T {input mirror} 100 240 0 0 0.3 0.3 {}
T {cascode gate vcp} 340 -400 0 0 0.3 0.3 {}
T {PMOS reference} 600 -400 0 0 0.3 0.3 {}
T {cascode gate vcn} 860 -400 0 0 0.3 0.3 {}
T {Ic divider, a diode of 25 - k units} 1160 -400 0 0 0.3 0.3 {}
T {Ic to S2, 18 + k units} 2020 -400 0 0 0.3 0.3 {}
T {Ic to S3, as S2} 2880 -400 0 0 0.3 0.3 {}
T {integrator 1} 3800 -400 0 0 0.3 0.3 {}
T {integrator 2} 4320 -400 0 0 0.3 0.3 {}
T {conductor sections} 4840 -400 0 0 0.3 0.3 {}
T {midrail followers} 5880 -400 0 0 0.3 0.3 {}
T {output buffer} 6920 -400 0 0 0.3 0.3 {}
T {amplitude trim inverters} 100 510 0 0 0.3 0.3 {}

N 640 -320 920 -320 {lab=pr}
N 920 -320 3800 -320 {lab=pr}
N 3800 -320 4320 -320 {lab=pr}
N 4320 -320 4840 -320 {lab=pr}
N 4840 -320 5100 -320 {lab=pr}
N 5100 -320 5360 -320 {lab=pr}
N 5360 -320 5620 -320 {lab=pr}
N 5620 -320 5880 -320 {lab=pr}
N 5880 -320 6140 -320 {lab=pr}
N 6140 -320 6400 -320 {lab=pr}
N 6400 -320 6660 -320 {lab=pr}
N 6660 -320 6920 -320 {lab=pr}
C {lab_wire.sym} 2400 -320 0 0 {name=l1 lab=pr}
N 160 220 400 220 {lab=ibias}
N 400 220 640 220 {lab=ibias}
N 640 220 1200 220 {lab=ibias}
C {lab_wire.sym} 800 220 0 0 {name=l2 lab=ibias}

N 0 90 160 90 {lab=ibias}
N 160 90 200 90 {lab=ibias}
N 200 90 200 120 {lab=ibias}
N 160 90 160 150 {lab=ibias}
N 160 150 160 220 {lab=ibias}
N 200 180 200 200 {lab=vss}
C {lab_pin.sym} 200 200 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 150 0 0 {name=NR W=2 L=4 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l4 lab=vss}
T {10 uA in four 2.5 uA units,
plain diode, so no start-up} 210 100 0 0 0.2 0.2 {}

N 440 -230 440 -250 {lab=vdd}
C {lab_pin.sym} 440 -250 0 1 {name=l5 lab=vdd}
N 400 -200 400 -140 {lab=vcp}
N 400 -140 440 -140 {lab=vcp}
N 440 -170 440 -140 {lab=vcp}
N 440 -140 440 0 {lab=vcp}
N 440 0 440 120 {lab=vcp}
N 440 0 480 0 {lab=vcp}
N 400 150 400 220 {lab=ibias}
N 440 180 440 200 {lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=PV W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -200 0 1 {name=l7 lab=vdd}
T {weak diode, vcp near
vdd - 0.95 V keeps every
PMOS mirror saturated} 450 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=NV W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l8 lab=vss}
T {2.5 uA into the vcp diode,
from IBIAS alone, so there
is no self-bias loop} 450 40 0 0 0.2 0.2 {}

N 680 -230 680 -250 {lab=vdd}
C {lab_pin.sym} 680 -250 0 1 {name=l9 lab=vdd}
N 640 -320 640 -200 {lab=pr}
N 640 -200 640 -40 {lab=pr}
N 640 -40 680 -40 {lab=pr}
N 680 -170 680 -130 {lab=prc}
N 680 -70 680 -40 {lab=pr}
N 680 -40 680 120 {lab=pr}
N 640 150 640 220 {lab=ibias}
N 680 180 680 200 {lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 680 -150 3 0 {name=l11 lab=prc}
C {lab_wire.sym} 680 40 3 0 {name=l12 lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} 660 -200 0 0 {name=PR W=4 L=2 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 1 {name=l13 lab=vdd}
T {four 2.5 uA units} 770 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 1 {name=PRC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l15 lab=vcp}
T {cascode, same Vds on the
reference as on every output} 770 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 150 0 0 {name=N1 W=2 L=4 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l16 lab=vss}
T {feeds the PMOS reference,
long so its Vds error
stays near 1 %} 690 40 0 0 0.2 0.2 {}

N 960 -230 960 -250 {lab=vdd}
C {lab_pin.sym} 960 -250 0 1 {name=l17 lab=vdd}
N 920 -320 920 -200 {lab=pr}
N 960 -170 960 -130 {lab=pvn}
N 960 -70 960 0 {lab=vcn}
N 960 0 960 90 {lab=vcn}
N 960 90 960 120 {lab=vcn}
N 920 150 920 90 {lab=vcn}
N 920 90 960 90 {lab=vcn}
N 960 0 1000 0 {lab=vcn}
N 960 180 960 200 {lab=vss}
C {lab_pin.sym} 960 200 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 960 -150 3 0 {name=l19 lab=pvn}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=PVN W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -200 0 1 {name=l20 lab=vdd}
T {2.5 uA into the
vcn diode} 1050 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -100 0 0 {name=PVNC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l22 lab=vcp}
T {cascode of PVN} 1050 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 150 0 0 {name=NVN W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 150 0 1 {name=l23 lab=vss}
T {weak diode, vcn near
0.95 V for the low-voltage
NMOS cascodes} 970 40 0 0 0.2 0.2 {}

N 1200 -280 1400 -280 {lab=pa}
N 1400 -280 1600 -280 {lab=pa}
N 1600 -280 1800 -280 {lab=pa}
N 1800 -280 2060 -280 {lab=pa}
N 2060 -280 2260 -280 {lab=pa}
N 2260 -280 2460 -280 {lab=pa}
N 2460 -280 2660 -280 {lab=pa}
N 2660 -280 2920 -280 {lab=pa}
N 2920 -280 3120 -280 {lab=pa}
N 3120 -280 3320 -280 {lab=pa}
N 3320 -280 3520 -280 {lab=pa}
C {lab_wire.sym} 1940 -280 0 0 {name=l24 lab=pa}

N 1240 -230 1240 -250 {lab=vdd}
C {lab_pin.sym} 1240 -250 0 1 {name=l25 lab=vdd}
N 1200 -280 1200 -200 {lab=pa}
N 1200 -200 1200 -140 {lab=pa}
N 1200 -140 1240 -140 {lab=pa}
N 1240 -170 1240 -140 {lab=pa}
N 1240 -140 1240 -40 {lab=pa}
N 1240 -40 1240 120 {lab=pa}
N 1240 -40 1440 -40 {lab=pa}
N 1440 -40 1640 -40 {lab=pa}
N 1640 -40 1840 -40 {lab=pa}
N 1240 120 1540 120 {lab=pa}
N 1200 220 1500 220 {lab=ibias}
N 1500 150 1500 220 {lab=ibias}
N 1500 220 1500 250 {lab=ibias}
N 1500 250 1500 350 {lab=ibias}
N 1500 350 1500 450 {lab=ibias}
N 1500 450 1500 550 {lab=ibias}
N 1540 180 1540 220 {lab=na1}
N 1540 280 1540 320 {lab=na2}
N 1540 380 1540 420 {lab=na3}
N 1540 480 1540 520 {lab=na4}
N 1540 580 1540 700 {lab=vss}
C {lab_pin.sym} 1540 700 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 1540 200 3 0 {name=l164 lab=na1}
C {lab_wire.sym} 1540 300 3 0 {name=l165 lab=na2}
C {lab_wire.sym} 1540 400 3 0 {name=l166 lab=na3}
C {lab_wire.sym} 1540 500 3 0 {name=l167 lab=na4}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=DF W=1 L=8 mult=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -200 0 1 {name=l27 lab=vdd}
T {DF holds 18 fixed units, 4 Ic = 1.64 uA (18 + k)/(25 - k),
near geometric at 9.5 to 9.9 % a step, -31 and +33 % about
code 4. Units of 8 um2 hold each output near 0.8 % sigma} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 150 0 0 {name=NA1 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 250 0 0 {name=NA2 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 250 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 350 0 0 {name=NA3 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 350 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 450 0 0 {name=NA4 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 450 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 550 0 0 {name=NA5 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 550 0 1 {name=l172 lab=vss}
T {four stacks of five NR units in series,
1.7 uA into the divider at tt, near four
fifths of 2.5 uA less the stacks' body effect.
Four times Ic, so the divider's gates settle
within about 2.5 us of a supply ramp} 1600 380 0 0 0.2 0.2 {}

N 1440 -230 1440 -250 {lab=vdd}
C {lab_pin.sym} 1440 -250 0 1 {name=l29 lab=vdd}
N 1400 -280 1400 -200 {lab=pa}
N 1440 -170 1440 -130 {lab=d0}
N 1440 -70 1440 -40 {lab=pa}
C {lab_wire.sym} 1440 -150 3 0 {name=l30 lab=d0}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -200 0 0 {name=DU0 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -200 0 1 {name=l31 lab=vdd}
T {bit 0 unit} 1530 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -100 0 0 {name=DS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -100 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1400 -100 0 0 {name=l33 lab=atrim0}
T {on while
bit 0 is low} 1530 -120 0 0 0.2 0.2 {}

N 1640 -230 1640 -250 {lab=vdd}
C {lab_pin.sym} 1640 -250 0 1 {name=l34 lab=vdd}
N 1600 -280 1600 -200 {lab=pa}
N 1640 -170 1640 -130 {lab=d1}
N 1640 -70 1640 -40 {lab=pa}
C {lab_wire.sym} 1640 -150 3 0 {name=l35 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -200 0 0 {name=DU1 W=1 L=8 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -200 0 1 {name=l36 lab=vdd}
T {bit 1 units} 1730 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -100 0 0 {name=DS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 -100 0 0 {name=l38 lab=atrim1}
T {on while
bit 1 is low} 1730 -120 0 0 0.2 0.2 {}

N 1840 -230 1840 -250 {lab=vdd}
C {lab_pin.sym} 1840 -250 0 1 {name=l39 lab=vdd}
N 1800 -280 1800 -200 {lab=pa}
N 1840 -170 1840 -130 {lab=d2}
N 1840 -70 1840 -40 {lab=pa}
C {lab_wire.sym} 1840 -150 3 0 {name=l40 lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -200 0 0 {name=DU2 W=1 L=8 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -200 0 1 {name=l41 lab=vdd}
T {bit 2 units} 1930 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -100 0 0 {name=DS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -100 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1800 -100 0 0 {name=l43 lab=atrim2}
T {on while
bit 2 is low} 1930 -120 0 0 0.2 0.2 {}

N 2100 -230 2100 -250 {lab=vdd}
C {lab_pin.sym} 2100 -250 0 1 {name=l44 lab=vdd}
N 2060 -280 2060 -200 {lab=pa}
N 2100 -170 2100 -40 {lab=c2}
N 2100 -40 2100 10 {lab=c2}
N 2100 -40 2300 -40 {lab=c2}
N 2300 -40 2500 -40 {lab=c2}
N 2500 -40 2700 -40 {lab=c2}
N 2100 70 2100 100 {lab=i_s2}
N 2100 100 2140 100 {lab=i_s2}
C {lab_wire.sym} 2100 -100 3 0 {name=l45 lab=c2}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -200 0 0 {name=CF2 W=1 L=8 mult=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -200 0 1 {name=l46 lab=vdd}
T {same unit as the diode side, so Ic follows
(18 + k)/(25 - k) at every corner and temperature} 2120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 40 0 0 {name=CC2 W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 40 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2060 40 0 0 {name=l48 lab=vcp}
T {cascode, holds the units
at the diode's Vds, four
fingers for 4 Ic} 2190 30 0 0 0.2 0.2 {}

N 2300 -230 2300 -250 {lab=vdd}
C {lab_pin.sym} 2300 -250 0 1 {name=l49 lab=vdd}
N 2260 -280 2260 -200 {lab=pa}
N 2300 -170 2300 -130 {lab=c20}
N 2300 -70 2300 -40 {lab=c2}
C {lab_wire.sym} 2300 -150 3 0 {name=l50 lab=c20}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -200 0 0 {name=CU20 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -200 0 1 {name=l51 lab=vdd}
T {bit 0 unit} 2390 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -100 0 0 {name=CS20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -100 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2260 -100 0 0 {name=l53 lab=an0}
T {on while
bit 0 is high} 2390 -120 0 0 0.2 0.2 {}

N 2500 -230 2500 -250 {lab=vdd}
C {lab_pin.sym} 2500 -250 0 1 {name=l54 lab=vdd}
N 2460 -280 2460 -200 {lab=pa}
N 2500 -170 2500 -130 {lab=c21}
N 2500 -70 2500 -40 {lab=c2}
C {lab_wire.sym} 2500 -150 3 0 {name=l55 lab=c21}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -200 0 0 {name=CU21 W=1 L=8 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -200 0 1 {name=l56 lab=vdd}
T {bit 1 units} 2590 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -100 0 0 {name=CS21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -100 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2460 -100 0 0 {name=l58 lab=an1}
T {on while
bit 1 is high} 2590 -120 0 0 0.2 0.2 {}

N 2700 -230 2700 -250 {lab=vdd}
C {lab_pin.sym} 2700 -250 0 1 {name=l59 lab=vdd}
N 2660 -280 2660 -200 {lab=pa}
N 2700 -170 2700 -130 {lab=c22}
N 2700 -70 2700 -40 {lab=c2}
C {lab_wire.sym} 2700 -150 3 0 {name=l60 lab=c22}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -200 0 0 {name=CU22 W=1 L=8 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -200 0 1 {name=l61 lab=vdd}
T {bit 2 units} 2790 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -100 0 0 {name=CS22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -100 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2660 -100 0 0 {name=l63 lab=an2}
T {on while
bit 2 is high} 2790 -120 0 0 0.2 0.2 {}

N 2960 -230 2960 -250 {lab=vdd}
C {lab_pin.sym} 2960 -250 0 1 {name=l64 lab=vdd}
N 2920 -280 2920 -200 {lab=pa}
N 2960 -170 2960 -40 {lab=c3}
N 2960 -40 2960 10 {lab=c3}
N 2960 -40 3160 -40 {lab=c3}
N 3160 -40 3360 -40 {lab=c3}
N 3360 -40 3560 -40 {lab=c3}
N 2960 70 2960 100 {lab=i_s3}
N 2960 100 3000 100 {lab=i_s3}
C {lab_wire.sym} 2960 -100 3 0 {name=l65 lab=c3}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -200 0 0 {name=CF3 W=1 L=8 mult=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -200 0 1 {name=l66 lab=vdd}
T {CF3 as CF2} 2980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 40 0 0 {name=CC3 W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 40 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2920 40 0 0 {name=l68 lab=vcp}
T {cascode, as CC2} 3050 30 0 0 0.2 0.2 {}

N 3160 -230 3160 -250 {lab=vdd}
C {lab_pin.sym} 3160 -250 0 1 {name=l69 lab=vdd}
N 3120 -280 3120 -200 {lab=pa}
N 3160 -170 3160 -130 {lab=c30}
N 3160 -70 3160 -40 {lab=c3}
C {lab_wire.sym} 3160 -150 3 0 {name=l70 lab=c30}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -200 0 0 {name=CU30 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -200 0 1 {name=l71 lab=vdd}
T {bit 0 unit} 3250 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -100 0 0 {name=CS30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -100 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 3120 -100 0 0 {name=l73 lab=an0}
T {on while
bit 0 is high} 3250 -120 0 0 0.2 0.2 {}

N 3360 -230 3360 -250 {lab=vdd}
C {lab_pin.sym} 3360 -250 0 1 {name=l74 lab=vdd}
N 3320 -280 3320 -200 {lab=pa}
N 3360 -170 3360 -130 {lab=c31}
N 3360 -70 3360 -40 {lab=c3}
C {lab_wire.sym} 3360 -150 3 0 {name=l75 lab=c31}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -200 0 0 {name=CU31 W=1 L=8 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 -200 0 1 {name=l76 lab=vdd}
T {bit 1 units} 3450 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -100 0 0 {name=CS31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 -100 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3320 -100 0 0 {name=l78 lab=an1}
T {on while
bit 1 is high} 3450 -120 0 0 0.2 0.2 {}

N 3560 -230 3560 -250 {lab=vdd}
C {lab_pin.sym} 3560 -250 0 1 {name=l79 lab=vdd}
N 3520 -280 3520 -200 {lab=pa}
N 3560 -170 3560 -130 {lab=c32}
N 3560 -70 3560 -40 {lab=c3}
C {lab_wire.sym} 3560 -150 3 0 {name=l80 lab=c32}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -200 0 0 {name=CU32 W=1 L=8 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 -200 0 1 {name=l81 lab=vdd}
T {bit 2 units} 3650 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -100 0 0 {name=CS32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 -100 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 3520 -100 0 0 {name=l83 lab=an2}
T {on while
bit 2 is high} 3650 -120 0 0 0.2 0.2 {}

N 3840 -230 3840 -250 {lab=vdd}
C {lab_pin.sym} 3840 -250 0 1 {name=l84 lab=vdd}
N 3800 -320 3800 -200 {lab=pr}
N 3840 -170 3840 -130 {lab=pi1}
N 3840 -70 3840 0 {lab=i_int1}
N 3840 0 3880 0 {lab=i_int1}
C {lab_wire.sym} 3840 -150 3 0 {name=l85 lab=pi1}
C {sky130_fd_pr/pfet_01v8.sym} 3820 -200 0 0 {name=PI1 W=4 L=2 mult=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3840 -200 0 1 {name=l86 lab=vdd}
T {7.5 uA, X and Z class A
above the first swing of
a start outside the cycle} 3930 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -100 0 0 {name=PI1C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 -100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3800 -100 0 0 {name=l88 lab=vcp}
T {cascode} 3930 -110 0 0 0.2 0.2 {}

N 4100 -230 4100 -250 {lab=vdd}
C {lab_pin.sym} 4100 -250 0 1 {name=l89 lab=vdd}
N 4060 -360 4060 -200 {lab=pg}
N 4100 -170 4100 -130 {lab=pt1}
N 4100 -70 4100 0 {lab=t_int1}
N 4100 0 4140 0 {lab=t_int1}
C {lab_wire.sym} 4100 -150 3 0 {name=l90 lab=pt1}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -200 0 0 {name=PT1 W=4 L=2 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -200 0 1 {name=l91 lab=vdd}
T {5 uA, half the 10 uA tail,
below the X current so the
loop keeps margin at slow} 4190 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -100 0 0 {name=PT1C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 -100 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 4060 -100 0 0 {name=l93 lab=vcp}
T {cascode} 4190 -110 0 0 0.2 0.2 {}

N 4360 -230 4360 -250 {lab=vdd}
C {lab_pin.sym} 4360 -250 0 1 {name=l94 lab=vdd}
N 4320 -320 4320 -200 {lab=pr}
N 4360 -170 4360 -130 {lab=pi2}
N 4360 -70 4360 0 {lab=i_int2}
N 4360 0 4400 0 {lab=i_int2}
C {lab_wire.sym} 4360 -150 3 0 {name=l95 lab=pi2}
C {sky130_fd_pr/pfet_01v8.sym} 4340 -200 0 0 {name=PI2 W=4 L=2 mult=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 -200 0 1 {name=l96 lab=vdd}
T {7.5 uA, as integrator 1} 4450 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 -100 0 0 {name=PI2C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4360 -100 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4320 -100 0 0 {name=l98 lab=vcp}
T {cascode} 4450 -110 0 0 0.2 0.2 {}

N 4620 -230 4620 -250 {lab=vdd}
C {lab_pin.sym} 4620 -250 0 1 {name=l99 lab=vdd}
N 4580 -360 4580 -200 {lab=pg}
N 4620 -170 4620 -130 {lab=pt2}
N 4620 -70 4620 0 {lab=t_int2}
N 4620 0 4660 0 {lab=t_int2}
C {lab_wire.sym} 4620 -150 3 0 {name=l100 lab=pt2}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=PT2 W=4 L=2 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -200 0 1 {name=l101 lab=vdd}
T {5 uA, as integrator 1} 4710 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -100 0 0 {name=PT2C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -100 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 4580 -100 0 0 {name=l103 lab=vcp}
T {cascode} 4710 -110 0 0 0.2 0.2 {}

N 4880 -230 4880 -250 {lab=vdd}
C {lab_pin.sym} 4880 -250 0 1 {name=l104 lab=vdd}
N 4840 -320 4840 -200 {lab=pr}
N 4880 -170 4880 -130 {lab=ps1}
N 4880 -70 4880 0 {lab=i_s1}
N 4880 0 4920 0 {lab=i_s1}
C {lab_wire.sym} 4880 -150 3 0 {name=l105 lab=ps1}
C {sky130_fd_pr/pfet_01v8.sym} 4860 -200 0 0 {name=PS1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -200 0 1 {name=l106 lab=vdd}
T {2.5 uA, S1 is linear
and never clips} 4970 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4860 -100 0 0 {name=PS1C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4880 -100 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 4840 -100 0 0 {name=l108 lab=vcp}
T {cascode} 4970 -110 0 0 0.2 0.2 {}

N 5140 -230 5140 -250 {lab=vdd}
C {lab_pin.sym} 5140 -250 0 1 {name=l109 lab=vdd}
N 5100 -320 5100 -200 {lab=pr}
N 5140 -170 5140 -130 {lab=pu1}
N 5140 -70 5140 0 {lab=t_s1}
N 5140 0 5180 0 {lab=t_s1}
C {lab_wire.sym} 5140 -150 3 0 {name=l110 lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 5120 -200 0 0 {name=PU1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -200 0 1 {name=l111 lab=vdd}
T {1.25 uA, S1 tail reference,
half width, so S1's loop
keeps its margin at the
swing peak} 5230 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 -100 0 0 {name=PU1C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5140 -100 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 5100 -100 0 0 {name=l113 lab=vcp}
T {cascode} 5230 -110 0 0 0.2 0.2 {}

N 5400 -230 5400 -250 {lab=vdd}
C {lab_pin.sym} 5400 -250 0 1 {name=l114 lab=vdd}
N 5360 -320 5360 -200 {lab=pr}
N 5400 -170 5400 -130 {lab=pu2}
N 5400 -70 5400 0 {lab=t_s2}
N 5400 0 5440 0 {lab=t_s2}
C {lab_wire.sym} 5400 -150 3 0 {name=l115 lab=pu2}
C {sky130_fd_pr/pfet_01v8.sym} 5380 -200 0 0 {name=PU2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 -200 0 1 {name=l116 lab=vdd}
T {2.5 uA, S2 tail reference,
keeps the clipped
section fast} 5490 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5380 -100 0 0 {name=PU2C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5400 -100 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 5360 -100 0 0 {name=l118 lab=vcp}
T {cascode} 5490 -110 0 0 0.2 0.2 {}

N 5660 -230 5660 -250 {lab=vdd}
C {lab_pin.sym} 5660 -250 0 1 {name=l119 lab=vdd}
N 5620 -320 5620 -200 {lab=pr}
N 5660 -170 5660 -130 {lab=pu3}
N 5660 -70 5660 0 {lab=t_s3}
N 5660 0 5700 0 {lab=t_s3}
C {lab_wire.sym} 5660 -150 3 0 {name=l120 lab=pu3}
C {sky130_fd_pr/pfet_01v8.sym} 5640 -200 0 0 {name=PU3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5660 -200 0 1 {name=l121 lab=vdd}
T {2.5 uA, S3 tail reference} 5750 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5640 -100 0 0 {name=PU3C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5660 -100 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 5620 -100 0 0 {name=l123 lab=vcp}
T {cascode} 5750 -110 0 0 0.2 0.2 {}

N 5920 -230 5920 -250 {lab=vdd}
C {lab_pin.sym} 5920 -250 0 1 {name=l124 lab=vdd}
N 5880 -320 5880 -200 {lab=pr}
N 5920 -170 5920 -130 {lab=pm}
N 5920 -70 5920 0 {lab=i_vm}
N 5920 0 5960 0 {lab=i_vm}
C {lab_wire.sym} 5920 -150 3 0 {name=l125 lab=pm}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -200 0 0 {name=PM W=4 L=2 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 -200 0 1 {name=l126 lab=vdd}
T {10 uA, core follower
class-A range with the
resistor returns} 6010 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 -100 0 0 {name=PMC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 -100 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 5880 -100 0 0 {name=l128 lab=vcp}
T {cascode} 6010 -110 0 0 0.2 0.2 {}

N 6180 -230 6180 -250 {lab=vdd}
C {lab_pin.sym} 6180 -250 0 1 {name=l129 lab=vdd}
N 6140 -320 6140 -200 {lab=pr}
N 6180 -170 6180 -130 {lab=pmt}
N 6180 -70 6180 0 {lab=t_vm}
N 6180 0 6220 0 {lab=t_vm}
C {lab_wire.sym} 6180 -150 3 0 {name=l130 lab=pmt}
C {sky130_fd_pr/pfet_01v8.sym} 6160 -200 0 0 {name=PMT W=4 L=2 mult=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6180 -200 0 1 {name=l131 lab=vdd}
T {15 uA, each input side then
carries the X sink plus
the 5 uA hold divider} 6270 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 -100 0 0 {name=PMTC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6180 -100 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 6140 -100 0 0 {name=l133 lab=vcp}
T {cascode} 6270 -110 0 0 0.2 0.2 {}

N 6440 -230 6440 -250 {lab=vdd}
C {lab_pin.sym} 6440 -250 0 1 {name=l134 lab=vdd}
N 6400 -320 6400 -200 {lab=pr}
N 6440 -170 6440 -130 {lab=pb}
N 6440 -70 6440 0 {lab=i_vmb}
N 6440 0 6480 0 {lab=i_vmb}
C {lab_wire.sym} 6440 -150 3 0 {name=l135 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 6420 -200 0 0 {name=PB W=4 L=2 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6440 -200 0 1 {name=l136 lab=vdd}
T {5 uA, class-A range twice
the 2.7 uA peak of the gain
network at res low} 6530 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6420 -100 0 0 {name=PBC W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6440 -100 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 6400 -100 0 0 {name=l138 lab=vcp}
T {cascode} 6530 -110 0 0 0.2 0.2 {}

N 6700 -230 6700 -250 {lab=vdd}
C {lab_pin.sym} 6700 -250 0 1 {name=l139 lab=vdd}
N 6660 -320 6660 -200 {lab=pr}
N 6700 -170 6700 -130 {lab=pbt}
N 6700 -70 6700 0 {lab=t_vmb}
N 6700 0 6740 0 {lab=t_vmb}
C {lab_wire.sym} 6700 -150 3 0 {name=l140 lab=pbt}
C {sky130_fd_pr/pfet_01v8.sym} 6680 -200 0 0 {name=PBT W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6700 -200 0 1 {name=l141 lab=vdd}
T {2.5 uA, buffer follower
tail reference, low so its
loop keeps its margin} 6790 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6680 -100 0 0 {name=PBTC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6700 -100 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 6660 -100 0 0 {name=l143 lab=vcp}
T {cascode} 6790 -110 0 0 0.2 0.2 {}

N 6960 -230 6960 -250 {lab=vdd}
C {lab_pin.sym} 6960 -250 0 1 {name=l144 lab=vdd}
N 6920 -320 6920 -200 {lab=pr}
N 6960 -170 6960 -130 {lab=po}
N 6960 -70 6960 0 {lab=i_buf}
N 6960 0 7000 0 {lab=i_buf}
C {lab_wire.sym} 6960 -150 3 0 {name=l145 lab=po}
C {sky130_fd_pr/pfet_01v8.sym} 6940 -200 0 0 {name=PO W=4 L=2 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6960 -200 0 1 {name=l146 lab=vdd}
T {10 uA reference of
the output buffer} 7050 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6940 -100 0 0 {name=POC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6960 -100 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 6920 -100 0 0 {name=l148 lab=vcp}
T {cascode} 7050 -110 0 0 0.2 0.2 {}

N 300 290 300 270 {lab=vdd}
C {lab_pin.sym} 300 270 0 1 {name=l149 lab=vdd}
N 140 370 260 370 {lab=atrim2}
N 260 320 260 370 {lab=atrim2}
N 260 370 260 420 {lab=atrim2}
N 300 350 300 370 {lab=an2}
N 300 370 300 390 {lab=an2}
N 300 370 360 370 {lab=an2}
C {lab_pin.sym} 360 370 0 1 {name=l150 lab=an2}
N 300 450 300 470 {lab=vss}
C {lab_pin.sym} 300 470 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 320 0 0 {name=AP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l152 lab=vdd}
T {twice the NMOS for
a mid threshold} 390 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=AN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 420 0 1 {name=l153 lab=vss}
T {static input,
minimum size} 390 420 0 0 0.2 0.2 {}

N 740 290 740 270 {lab=vdd}
C {lab_pin.sym} 740 270 0 1 {name=l154 lab=vdd}
N 580 370 700 370 {lab=atrim1}
N 700 320 700 370 {lab=atrim1}
N 700 370 700 420 {lab=atrim1}
N 740 350 740 370 {lab=an1}
N 740 370 740 390 {lab=an1}
N 740 370 800 370 {lab=an1}
C {lab_pin.sym} 800 370 0 1 {name=l155 lab=an1}
N 740 450 740 470 {lab=vss}
C {lab_pin.sym} 740 470 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=AP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 320 0 1 {name=l157 lab=vdd}
T {twice the NMOS for
a mid threshold} 830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=AN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 420 0 1 {name=l158 lab=vss}
T {static input,
minimum size} 830 420 0 0 0.2 0.2 {}

N 1180 290 1180 270 {lab=vdd}
C {lab_pin.sym} 1180 270 0 1 {name=l159 lab=vdd}
N 1020 370 1140 370 {lab=atrim0}
N 1140 320 1140 370 {lab=atrim0}
N 1140 370 1140 420 {lab=atrim0}
N 1180 350 1180 370 {lab=an0}
N 1180 370 1180 390 {lab=an0}
N 1180 370 1240 370 {lab=an0}
C {lab_pin.sym} 1240 370 0 1 {name=l160 lab=an0}
N 1180 450 1180 470 {lab=vss}
C {lab_pin.sym} 1180 470 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 320 0 0 {name=AP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 320 0 1 {name=l162 lab=vdd}
T {twice the NMOS for
a mid threshold} 1270 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=AN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 420 0 1 {name=l163 lab=vss}
T {static input,
minimum size} 1270 420 0 0 0.2 0.2 {}
T {integrator reference} 7100 -400 0 0 0.3 0.3 {}
N 4060 -360 4320 -360 {lab=pg}
N 4320 -360 4580 -360 {lab=pg}
N 4580 -360 7200 -360 {lab=pg}
N 7200 -360 7440 -360 {lab=pg}
N 7440 -360 7560 -360 {lab=pg}
C {lab_wire.sym} 5400 -360 0 0 {name=l173 lab=pg}
T {pg follows T/R, so the tails' gm times R,
and the integrators' phase at 1 MHz, hold
over corners. The X currents stay on pr, so
the X resistance tracks the sections'} 3820 -470 0 0 0.2 0.2 {}

N 7260 -250 7260 -230 {lab=vdd}
C {lab_pin.sym} 7260 -250 0 1 {name=l174 lab=vdd}
N 7220 -200 7200 -200 {lab=pg}
N 7200 -200 7200 -360 {lab=pg}
N 7260 -170 7260 -130 {lab=pgb}
C {lab_wire.sym} 7260 -150 3 0 {name=l175 lab=pgb}
C {sky130_fd_pr/pfet_01v8.sym} 7240 -200 0 0 {name=MGB W=4 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7260 -200 0 1 {name=l176 lab=vdd}
T {output unit, so each
unit on pg carries
the cell current} 7290 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7240 -100 0 0 {name=MGBC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 -100 0 0 {name=l177 lab=vcp}
C {lab_pin.sym} 7260 -100 0 1 {name=l178 lab=vdd}
T {cascode at the
output density} 7290 -120 0 0 0.2 0.2 {}
N 7260 -70 7260 0 {lab=na}
N 7260 0 7260 30 {lab=na}
N 7260 30 7260 60 {lab=na}
C {lab_wire.sym} 7260 -40 3 0 {name=l179 lab=na}
N 7220 90 7200 90 {lab=na}
N 7200 90 7200 30 {lab=na}
N 7200 30 7260 30 {lab=na}
N 7260 0 7380 0 {lab=na}
N 7380 0 7380 90 {lab=na}
N 7380 90 7460 90 {lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 7240 90 0 0 {name=MNA W=4 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7260 90 0 1 {name=l180 lab=vss}
T {one unit in
weak inversion} 7290 110 0 0 0.2 0.2 {}
N 7260 120 7260 250 {lab=vss}
C {lab_pin.sym} 7260 250 0 1 {name=l181 lab=vss}

N 7120 -90 7120 -70 {lab=vdd}
C {lab_pin.sym} 7120 -90 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -40 0 0 {name=MST W=0.42 L=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7080 -40 0 0 {name=l183 lab=pr}
C {lab_pin.sym} 7120 -40 0 1 {name=l184 lab=vdd}
N 7120 -10 7120 0 {lab=na}
N 7120 0 7260 0 {lab=na}
T {start-up leak from the IBIAS
reference, 4 to 7 % of the
cell current, so the cell
never rests at zero} 6900 40 0 0 0.2 0.2 {}

N 7500 -250 7500 -230 {lab=vdd}
C {lab_pin.sym} 7500 -250 0 1 {name=l185 lab=vdd}
N 7460 -200 7440 -200 {lab=pg}
N 7440 -200 7440 -360 {lab=pg}
N 7500 -170 7500 -130 {lab=pga}
C {lab_wire.sym} 7500 -150 3 0 {name=l186 lab=pga}
C {sky130_fd_pr/pfet_01v8.sym} 7480 -200 0 0 {name=MGA W=4 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7500 -200 0 1 {name=l187 lab=vdd}
T {diode of pg,
matches MGB} 7530 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7480 -100 0 0 {name=MGAC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7460 -100 0 0 {name=l188 lab=vcp}
C {lab_pin.sym} 7500 -100 0 1 {name=l189 lab=vdd}
T {matches MGBC} 7530 -120 0 0 0.2 0.2 {}
N 7500 -70 7500 -30 {lab=pg}
N 7500 -30 7500 60 {lab=pg}
N 7500 -30 7560 -30 {lab=pg}
N 7560 -30 7560 -360 {lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 7480 90 0 0 {name=MNB W=4 L=1 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7500 90 0 1 {name=l190 lab=vss}
T {eight units, so RB
carries nVt ln 8} 7530 70 0 0 0.2 0.2 {}
N 7500 120 7500 150 {lab=rs}
C {lab_wire.sym} 7500 135 3 0 {name=l191 lab=rs}
C {sky130_fd_pr/res_high_po_1p41.sym} 7500 180 2 0 {name=RB L=116 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 7520 180 0 1 {name=l192 lab=vss}
T {about 27 kOhm of the R1
and R2 material, so the
cell current goes as T/R} 7560 170 0 0 0.2 0.2 {}
N 7500 210 7500 250 {lab=vss}
C {lab_pin.sym} 7500 250 0 1 {name=l193 lab=vss}
