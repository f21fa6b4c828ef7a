* ------------------------------------------------------------------------------
* midrail.cir   midrail follower, CCII+ voltage path without Z
* ------------------------------------------------------------------------------
.subckt midrail vdd vss y x xs ib it vcn vcp
* bias reference
XMB   nb  ib  vss vss nfet_01v8 W=2 L=2      ; long for mirror accuracy, 1:1 with the X sink
XMBC  ib  vcn nb  vss nfet_01v8 W=2 L=0.5    ; low-voltage cascode keeps the reference at the sink's Vds
* tail
XMTD  it   it vss vss nfet_01v8 W=2 L=2      ; own tail reference
XMT1  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, one of two
XMT2  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, two of two
* input pair
XM1   ng  y   tail vss nfet_01v8_lvt W=8 L=1 nf=2 ; as the ccii pair, so the Y range is the same
XM2   nd  xs  tail vss nfet_01v8_lvt W=8 L=1 nf=2 ; matches M1
* load mirror
XM3   nd  nd  vdd vdd pfet_01v8_lvt W=8 L=1   ; diode on the sense side
XM4   ng  nd  vdd vdd pfet_01v8_lvt W=8 L=1   ; matches M3
* X driver
XM5   px  ng  vdd vdd pfet_01v8_lvt W=8 L=1   ; short, since no Z copy has to match it, so the loop stays fast
XM5C  x   vcp px  vdd pfet_01v8_lvt W=8 L=0.5 ; cascode, same Vds on M5 as on M3
XM6C  x   vcn sx  vss nfet_01v8 W=2 L=0.5    ; cascode of the X sink
XM6   sx  ib  vss vss nfet_01v8 W=2 L=2      ; X sink, the class-A range
* compensation
XCC   vdd nz  cap_mim_m3_1 W=14 L=14         ; dominant pole at ng
XRZ   ng  nz  vss res_high_po_1p41 L=28.6    ; about 6.9 kOhm, zero near the crossover lifts the pole of the X wire load
.ends
