* ------------------------------------------------------------------------------
* out_buffer.cir   two-stage Miller output amplifier, gain 2.5
* ------------------------------------------------------------------------------
.subckt out_buffer vdd vss inp inn fb out vmb ib
* bias reference
XMB   ib   ib   vss  vss  nfet_01v8     W=4    L=1            ; 10 uA diode, holds the ib pin near 0.7 V
* tail
XMT   tail ib   vss  vss  nfet_01v8     W=4    L=1   mult=2   ; 20 uA tail, two reference units
* input pair
XM1   ng   inp  tail vss  nfet_01v8_lvt W=10   L=1   nf=2     ; lvt keeps the tail sink saturated at 0.75 V input, 1.62 V, slow and cold
XM2   nd   inn  tail vss  nfet_01v8_lvt W=10   L=1   nf=2     ; matches M1
* load mirror
XM3   nd   nd   vdd  vdd  pfet_01v8_lvt W=4    L=0.5          ; diode at the current density of M5, so ng rests where M5 needs it
XM4   ng   nd   vdd  vdd  pfet_01v8_lvt W=4    L=0.5          ; matches M3
* output stage
XM5   out  ng   vdd  vdd  pfet_01v8_lvt W=4    L=0.5 mult=28  ; 280 uA, short for gm against the 20 pF load pole
XM6   out  ib   vss  vss  nfet_01v8     W=4    L=1   mult=28  ; class-A sink, 28 reference units against 56 uA peak load current
* compensation
XRZ   ng   nz   vss       res_high_po_1p41   L=60           ; about 13 kOhm, puts the Miller zero in the left half plane near 12 MHz
XCC   nz   out            cap_mim_m3_1  W=18   L=18           ; Miller capacitor, sets the loop crossover near 12 MHz
* gain network
XRF1  out  f1   vss       res_high_po_1p41   L=110          ; Rf, one of three 25 kOhm units
XRF2  f1   f2   vss       res_high_po_1p41   L=110          ; Rf, two of three
XRF3  f2   f3   vss       res_high_po_1p41   L=110          ; Rf, three of three
XRF4  f3   fb   vss       res_high_po_1p41   L=8            ; about 1.8 kOhm more, so the gain is 2.5 at 1 MHz with the typical loop gain
XRG1  fb   g1   vss       res_high_po_1p41   L=110          ; Rg, one of two, same unit as Rf so the ratio is 1.5
XRG2  g1   vmb  vss       res_high_po_1p41   L=110          ; Rg, two of two
.ends
