v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -280 -250 300 -250 {}
T {trim_switch.sch   unit switch at a bank unit's bottom plate} -280 -240 0 0 0.4 0.4 {}
L 4 -280 -200 300 -200 {}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=bot}
C {iopin.sym} -160 0 0 1 {name=p2 lab=gate}
C {iopin.sym} -160 100 0 1 {name=p3 lab=vss}
N -160 0 -20 0 {lab=gate}
N 20 -100 20 -30 {lab=bot}
N 20 -100 200 -100 {lab=bot}
N 20 30 20 100 {lab=vss}
N -160 100 20 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
T {Ron near 1 kOhm, omega Ron Cu near 3e-4
junction under 1 % of Cu} 120 -20 0 0 0.2 0.2 {}
