* ------------------------------------------------------------------------------
* ccii.cir   class-A CCII+ after Palmisano and Palumbo
* ------------------------------------------------------------------------------
.subckt ccii vdd vss y x xs z ib it vcn vcp
* bias reference
XMB   nb  ib  vss vss nfet_01v8 W=6 L=6      ; 1:1 with the X and Z sinks, large so the S2 clip level follows Ic
XMBC  ib  vcn nb  vss nfet_01v8 W=2 L=0.5    ; low-voltage cascode keeps the reference at the sinks' Vds
* tail
XMTD  it   it vss vss nfet_01v8 W=2 L=2      ; own tail reference, so the clipping sections keep their speed
XMT1  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, one of two
XMT2  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, two of two
* input pair
XM1   ng  y   tail vss nfet_01v8_lvt W=8 L=1 nf=2 ; lvt keeps Y range at 1.62 V slow, area for offset
XM2   nd  xs  tail vss nfet_01v8_lvt W=8 L=1 nf=2 ; matches M1
* load mirror
XM3   nd  nd  vdd vdd pfet_01v8_lvt W=8 L=1   ; diode on the sense side
XM4   ng  nd  vdd vdd pfet_01v8_lvt W=8 L=1   ; matches M3
* X driver
XM5   px  ng  vdd vdd pfet_01v8_lvt W=24 L=3  ; W/L of M3, so ng rests near nd, and nine times its area for the Z/X match
XM5C  x   vcp px  vdd pfet_01v8_lvt W=8 L=0.5 ; cascode so M5 sees the Vds of M7
XM6C  x   vcn sx  vss nfet_01v8 W=2 L=0.5    ; cascode of the X sink
XM6   sx  ib  vss vss nfet_01v8 W=6 L=6      ; X sink, limits X sinking to ib
* Z copy
XM7   pz  ng  vdd vdd pfet_01v8_lvt W=24 L=3  ; copy of M5
XM7C  z   vcp pz  vdd pfet_01v8_lvt W=8 L=0.5 ; cascode for Z output resistance
XM8C  z   vcn sz  vss nfet_01v8 W=2 L=0.5    ; cascode for Z output resistance
XM8   sz  ib  vss vss nfet_01v8 W=6 L=6      ; copy of M6
* compensation
XCC   vdd nz  cap_mim_m3_1 W=17 L=17         ; with the M5 and M7 gates sets the dominant pole at ng, as the X stage gain into R is only about 3
XRZ   ng  nz  vss res_high_po_1p41 L=28.6    ; about 6.9 kOhm, zero near the crossover lifts the pole of the X wire load
.ends
