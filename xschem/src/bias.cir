* ------------------------------------------------------------------------------
* bias.cir   cascoded bias mirrors and amplitude trim current
* ------------------------------------------------------------------------------
.subckt bias vdd vss ibias atrim2 atrim1 atrim0 vcn vcp i_int1 t_int1 i_int2 t_int2 i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf
* input
XNR   ibias ibias vss   vss nfet_01v8 W=2    L=4  mult=4 ; 10 uA in four 2.5 uA units, plain diode so the block needs no start-up
XN1   pr    ibias vss   vss nfet_01v8 W=2    L=4  mult=4 ; feeds the PMOS reference, long so its Vds error stays near 1 %
XNV   vcp   ibias vss   vss nfet_01v8 W=2    L=4         ; 2.5 uA into the vcp diode, from IBIAS alone so there is no self-bias loop
XNA   pa    ibias vss   vss nfet_01v8 W=2    L=4         ; 2.5 uA into the Ic divider
* cascode gates
XPV   vcp   vcp   vdd   vdd pfet_01v8_lvt W=2    L=4         ; weak diode, vcp near vdd - 0.95 V keeps every PMOS mirror saturated
XNVN  vcn   vcn   vss   vss nfet_01v8 W=0.5  L=4         ; weak diode, vcn near 0.95 V for the low-voltage NMOS cascodes
XPVNC vcn   vcp   pvn   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode of PVN
XPVN  pvn   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA into the vcn diode
* PMOS reference, low-voltage cascoded diode
XPRC  pr    vcp   prc   vdd pfet_01v8_lvt W=8    L=0.5       ; cascode, same Vds on the reference as on every output
XPR   prc   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=4 ; four 2.5 uA units
* integrator 1
XPI1  pi1   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=3 ; 7.5 uA, X and Z class-A current above the first swing of a start outside the cycle
XPI1C i_int1 vcp  pi1   vdd pfet_01v8_lvt W=4    L=0.5       ; cascode
XPT1  pt1   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=2 ; 5 uA, half of the 10 uA tail, lower than the X current so the loop keeps its margin at slow
XPT1C t_int1 vcp  pt1   vdd pfet_01v8_lvt W=4    L=0.5       ; cascode
* integrator 2
XPI2  pi2   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=3 ; 7.5 uA, as integrator 1
XPI2C i_int2 vcp  pi2   vdd pfet_01v8_lvt W=4    L=0.5       ; cascode
XPT2  pt2   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=2 ; 5 uA, as integrator 1
XPT2C t_int2 vcp  pt2   vdd pfet_01v8_lvt W=4    L=0.5       ; cascode
* conductor sections
XPS1  ps1   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA, S1 is linear and never clips
XPS1C i_s1  vcp   ps1   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode
XPU1  pu1   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA, S1 tail reference
XPU1C t_s1  vcp   pu1   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode
XPU2  pu2   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA, S2 tail reference, keeps the clipped section fast
XPU2C t_s2  vcp   pu2   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode
XPU3  pu3   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA, S3 tail reference
XPU3C t_s3  vcp   pu3   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode
* midrail followers
XPM   pm    pr    vdd   vdd pfet_01v8 W=4    L=2  mult=4 ; 10 uA, core follower class-A range with the resistor returns
XPMC  i_vm  vcp   pm    vdd pfet_01v8_lvt W=8    L=0.5       ; cascode
XPMT  pmt   pr    vdd   vdd pfet_01v8 W=4    L=2  mult=6 ; 15 uA, each input side then carries the X sink plus the 5 uA hold divider
XPMTC t_vm  vcp   pmt   vdd pfet_01v8_lvt W=8    L=0.5       ; cascode
XPB   pb    pr    vdd   vdd pfet_01v8 W=4    L=2  mult=2 ; 5 uA, class-A range twice the 2.7 uA peak of the gain network at res low
XPBC  i_vmb vcp   pb    vdd pfet_01v8_lvt W=4    L=0.5       ; cascode
XPBT  pbt   pr    vdd   vdd pfet_01v8 W=4    L=2         ; 2.5 uA, buffer follower tail reference, kept low so its loop keeps its margin
XPBTC t_vmb vcp   pbt   vdd pfet_01v8_lvt W=2    L=0.5       ; cascode
* output buffer
XPO   po    pr    vdd   vdd pfet_01v8 W=4    L=2  mult=4 ; 10 uA reference of the output buffer
XPOC  i_buf vcp   po    vdd pfet_01v8_lvt W=8    L=0.5       ; cascode
* amplitude trim inverters
XAN0  an0   atrim0 vss  vss nfet_01v8 W=0.42 L=0.15      ; static input, minimum size
XAP0  an0   atrim0 vdd  vdd pfet_01v8 W=0.84 L=0.15      ; twice the NMOS for a mid threshold
XAN1  an1   atrim1 vss  vss nfet_01v8 W=0.42 L=0.15      ; static input, minimum size
XAP1  an1   atrim1 vdd  vdd pfet_01v8 W=0.84 L=0.15      ; twice the NMOS for a mid threshold
XAN2  an2   atrim2 vss  vss nfet_01v8 W=0.42 L=0.15      ; static input, minimum size
XAP2  an2   atrim2 vdd  vdd pfet_01v8 W=0.84 L=0.15      ; twice the NMOS for a mid threshold
* Ic divider: diode of 30 - k units, the bits take units out
XDF   pa    pa    vdd   vdd pfet_01v8 W=0.5  L=2  mult=23 ; 23 fixed units; Ic = 2.5 uA (23 + k)/(30 - k)/5.5 is near geometric, about 7.9 % a step
XDU0  d0    pa    vdd   vdd pfet_01v8 W=0.5  L=2         ; bit 0 unit
XDS0  pa    atrim0 d0   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 0 is low
XDU1  d1    pa    vdd   vdd pfet_01v8 W=0.5  L=2  mult=2 ; bit 1 units
XDS1  pa    atrim1 d1   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 1 is low
XDU2  d2    pa    vdd   vdd pfet_01v8 W=0.5  L=2  mult=4 ; bit 2 units
XDS2  pa    atrim2 d2   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 2 is low
* Ic to S2: 23 + k units at a 5.5th of the diode unit
XCF2  c2    pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=23 ; 5.5 times longer than the diode unit, so each carries about a 5.5th
XCU20 c20   pa    vdd   vdd pfet_01v8 W=0.5  L=11        ; bit 0 unit
XCS20 c2    an0   c20   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 0 is high
XCU21 c21   pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=2 ; bit 1 units
XCS21 c2    an1   c21   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 1 is high
XCU22 c22   pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=4 ; bit 2 units
XCS22 c2    an2   c22   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 2 is high
XCC2  i_s2  vcp   c2    vdd pfet_01v8_lvt W=2    L=0.5       ; cascode, holds the units at the diode's Vds
* Ic to S3, as S2
XCF3  c3    pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=23 ; as XCF2
XCU30 c30   pa    vdd   vdd pfet_01v8 W=0.5  L=11        ; bit 0 unit
XCS30 c3    an0   c30   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 0 is high
XCU31 c31   pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=2 ; bit 1 units
XCS31 c3    an1   c31   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 1 is high
XCU32 c32   pa    vdd   vdd pfet_01v8 W=0.5  L=11 mult=4 ; bit 2 units
XCS32 c3    an2   c32   vdd pfet_01v8 W=0.42 L=0.15      ; on while bit 2 is high
XCC3  i_s3  vcp   c3    vdd pfet_01v8_lvt W=2    L=0.5       ; cascode, as XCC2
.ends
