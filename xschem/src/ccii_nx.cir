* ------------------------------------------------------------------------------
* ccii_nx.cir   class-A CCII+ with NMOS X driver, sourcing limited
* ------------------------------------------------------------------------------
.subckt ccii_nx vdd vss y x xs z ib it vcn vcp
* bias reference
XMB   nb  ib  vss vss nfet_01v8 W=1 L=16     ; long, as MN, so the X source limit follows Ic
XMBC  ib  vcn nb  vss nfet_01v8 W=2 L=0.5    ; low-voltage cascode keeps the reference at the mirror's Vds
XMN   pn  ib  vss vss nfet_01v8 W=1 L=16     ; turns ib into the PMOS reference
XMNC  pr  vcn pn  vss nfet_01v8 W=2 L=0.5    ; cascode of MN
XMPC  pr  vcp pp  vdd pfet_01v8_lvt W=8 L=0.5 ; low-voltage cascode of the PMOS reference
XMP   pp  pr  vdd vdd pfet_01v8_lvt W=4 L=16  ; PMOS reference, long so the clip level E follows Ic at 0.47 uA
* tail
XMTD  it   it vss vss nfet_01v8 W=2 L=2      ; own tail reference, as in the ccii leaf
XMT1  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, one of two
XMT2  tail it vss vss nfet_01v8 W=2 L=2      ; tail is twice it, two of two
* input pair
XM1   nd  y   tail vss nfet_01v8_lvt W=16 L=1 nf=4 ; lvt keeps Y range at 1.62 V slow, twice the ccii area because the offset moves +E
XM2   ng  xs  tail vss nfet_01v8_lvt W=16 L=1 nf=4 ; matches M1
* load mirror
XM3   nd  nd  vdd vdd pfet_01v8_lvt W=4 L=4   ; diode on the Y side, because the NMOS driver adds an inversion, long for offset
XM4   ng  nd  vdd vdd pfet_01v8_lvt W=4 L=4   ; matches M3
* level shift to the NMOS driver
XM5   dn  ng  vdd vdd pfet_01v8_lvt W=12 L=4  ; carries the M9 current at the density of M3, so ng rests near nd
XM9   dn  dn  vss vss nfet_01v8 W=4 L=4      ; 16 times the W/L of M6, so the dn pole stays fast with the long drivers
* X driver
XM6C  x   vcn sx  vss nfet_01v8 W=2 L=0.5    ; cascode so M6 sees the Vds of M8
XM6   sx  dn  vss vss nfet_01v8 W=1 L=16     ; X driver, sinks without limit, long for Z/X matching at 0.47 uA
XM10C x   vcp px  vdd pfet_01v8_lvt W=8 L=0.5 ; cascode of the X source
XM10  px  pr  vdd vdd pfet_01v8_lvt W=4 L=16  ; X source, limits X sourcing to ib
* Z copy
XM8C  z   vcn sz  vss nfet_01v8 W=2 L=0.5    ; cascode for Z output resistance
XM8   sz  dn  vss vss nfet_01v8 W=1 L=16     ; copy of M6
XM11C z   vcp pz  vdd pfet_01v8_lvt W=8 L=0.5 ; cascode for Z output resistance
XM11  pz  pr  vdd vdd pfet_01v8_lvt W=4 L=16  ; copy of M10
* compensation
XCC   vdd ng  cap_mim_m3_1 W=12 L=12         ; dominant pole at ng, sized for 45 degrees with the slower dn pole at every corner
.ends
