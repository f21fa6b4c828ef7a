bias: clip currents of the bias block at every amplitude code
* ------------------------------------------------------------------------------
* bias.sp   clip current against the amplitude trim table
* ------------------------------------------------------------------------------

* ==============================================================================
* References of the biased blocks
* ==============================================================================

* CCII+ current input (ccii), cascode on vcn into its diode
.subckt ccii_reference in vcn vss
xcas     in  vcn  mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode   mid in   vss vss sky130_fd_pr__nfet_01v8 W=6 L=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ccii_reference

* clipping section current input (clip_sink and clip_source), four units at 4 Ic
.subckt clip_reference in vcn vss
xcas     in  vcn  mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4
xdiode   mid in   vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4
.ends clip_reference

* midrail follower current input
.subckt midrail_reference in vcn vss
xcas     in  vcn  mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode   mid in   vss vss sky130_fd_pr__nfet_01v8 W=2 L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends midrail_reference

* tail diode of every follower
.subckt tail_reference in vss
xdiode   in  in   vss vss sky130_fd_pr__nfet_01v8 W=2 L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tail_reference

* output buffer current input
.subckt buffer_reference in vss
xdiode   in  in   vss vss sky130_fd_pr__nfet_01v8 W=4 L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends buffer_reference

* ==============================================================================
* Sources
* ==============================================================================

* DC for the code sweep, a ramp from zero for the start-up run
vdd      vdd      0        dc {vdd} pwl(0 0 20u {vdd})

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* ATRIM stepped by the loop below
va2      a2src    0        0
ra2      a2src    a2       1k
va1      a1src    0        0
ra1      a1src    a1       1k
va0      a0src    0        0
ra0      a0src    a0       1k

* ==============================================================================
* Bias block and its loads
* ==============================================================================

xbias    vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+        i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

cwvcn    vcn      0        50f
cwvcp    vcp      0        50f

xlint1   i_int1   vcn 0    ccii_reference
vsensei  t_int1   reft1    0
xltint1  reft1    0        tail_reference
xlint2   i_int2   vcn 0    ccii_reference
xltint2  t_int2   0        tail_reference
xls1     i_s1     vcn 0    ccii_reference
xlts1    t_s1     0        tail_reference
xlts2    t_s2     0        tail_reference
xlts3    t_s3     0        tail_reference
xlvm     i_vm     vcn 0    midrail_reference
xltvm    t_vm     0        tail_reference
xlvmb    i_vmb    vcn 0    midrail_reference
xltvmb   t_vmb    0        tail_reference
xlbuf    i_buf    0        buffer_reference

* clip currents, each into its own section's input
vsense2  i_s2     ref2     0
xls2     ref2     vcn 0    clip_reference
vsense3  i_s3     ref3     0
xls3     ref3     vcn 0    clip_reference

.control
set num_threads=1

* the trim's step table, the divider law (18 + k)/(25 - k) against code 4
let table = vector(8)
let table = (18 + table)/(25 - table)/(22/21)

* ==============================================================================
* Start-up of the integrator tail reference
* ==============================================================================

* The constant-gm cell is self-biased, so it must reach its DC current from a
* supply ramp that starts at zero.
op
let reference_dc = i(vsensei)
set reference_value = $&reference_dc
if reference_dc <= 0
  echo "bias: no integrator tail current at DC"
  quit 1
end

tran 20n 40u
let reference_end = -1
meas tran reference_end avg i(vsensei) from=35u to=40u
if reference_end <= 0
  echo "bias: no integrator tail current after the supply ramp"
  quit 1
end
let start_ratio   = reference_end/$reference_value
let reference_ua  = 1e6*$reference_value
echo "tail_reference_ua = $&reference_ua"
echo "reference_start_ratio = $&start_ratio"

setplot new
set store = $curplot
let logic = @vdd[dc]
let clip2 = vector(8)*0 - 1
let clip3 = vector(8)*0 - 1
let nominal2 = vector(3)*0 - 1
let nominal3 = vector(3)*0 - 1
let table_worst = 0

* The corner's own temperature first, then 0 C and 70 C.
let pass = 0
while pass < 3
  if pass = 0
    set tag = ""
  end
  if pass = 1
    option temp = 0
    set tag = "_cold"
  end
  if pass = 2
    option temp = 70
    set tag = "_hot"
  end

  * ==============================================================================
  * Code sweep
  * ==============================================================================

  let code = 0
  while code < 8
    let rest = code
    let bit = floor(rest/4)
    let rest = rest - 4*bit
    alter @va2[dc] = $&bit*$&logic
    let bit = floor(rest/2)
    let rest = rest - 2*bit
    alter @va1[dc] = $&bit*$&logic
    alter @va0[dc] = $&rest*$&logic

    op
    let into2 = i(vsense2)
    let into3 = i(vsense3)
    set run_plot = $curplot
    setplot $store
    let clip2[code] = {$run_plot}.into2
    let clip3[code] = {$run_plot}.into3
    destroy $run_plot

    if clip2[code] <= 0
      echo "bias: no S2 clip current at code $&code"
      quit 1
    end
    if clip3[code] <= 0
      echo "bias: no S3 clip current at code $&code"
      quit 1
    end
    let code = code + 1
  end

  * ==============================================================================
  * Figures
  * ==============================================================================

  let worst2 = 0
  let worst3 = 0
  let code = 0
  while code < 8
    set code_name = "$&code"
    let ic2_ua = 1e6*clip2[code]
    let ic3_ua = 1e6*clip3[code]
    echo "ic_s2_code{$code_name}{$tag}_ua = $&ic2_ua"
    echo "ic_s3_code{$code_name}{$tag}_ua = $&ic3_ua"
    if code > 0
      let step2 = clip2[code]/clip2[code - 1]
      let step3 = clip3[code]/clip3[code - 1]
      echo "s2_step{$code_name}{$tag} = $&step2"
      echo "s3_step{$code_name}{$tag} = $&step3"
    end
    let error2 = abs(clip2[code]/clip2[4]/table[code] - 1)
    let error3 = abs(clip3[code]/clip3[4]/table[code] - 1)
    if error2 > worst2
      let worst2 = error2
    end
    if error3 > worst3
      let worst3 = error3
    end
    let code = code + 1
  end

  let low2  = clip2[0]/clip2[4]
  let high2 = clip2[7]/clip2[4]
  let low3  = clip3[0]/clip3[4]
  let high3 = clip3[7]/clip3[4]
  let match = clip3[4]/clip2[4]
  let table2_pct = 100*worst2
  let table3_pct = 100*worst3
  echo "s2_span_low{$tag} = $&low2"
  echo "s2_span_high{$tag} = $&high2"
  echo "s3_span_low{$tag} = $&low3"
  echo "s3_span_high{$tag} = $&high3"
  echo "s2_table_error{$tag}_pct = $&table2_pct"
  echo "s3_table_error{$tag}_pct = $&table3_pct"
  echo "s3_over_s2{$tag} = $&match"

  if worst2 > table_worst
    let table_worst = worst2
  end
  if worst3 > table_worst
    let table_worst = worst3
  end
  let nominal2[pass] = clip2[4]
  let nominal3[pass] = clip3[4]

  * integrator tail reference at 0 C and 70 C, for its temperature law
  if pass > 0
    op
    let reference_now = 1e6*i(vsensei)
    echo "tail_reference{$tag}_ua = $&reference_now"
    set run_plot = $curplot
    setplot $store
    destroy $run_plot
  end
  let pass = pass + 1
end

* 0 C and 70 C must differ, or the option did not reach the models
if abs(nominal2[2]/nominal2[1] - 1) < 1e-6
  echo "bias: the temperature option left the S2 clip current unchanged"
  quit 1
end
if abs(nominal3[2]/nominal3[1] - 1) < 1e-6
  echo "bias: the temperature option left the S3 clip current unchanged"
  quit 1
end

* worst of both sections and all three temperatures
let table_error_pct = 100*table_worst
echo "table_error_pct = $&table_error_pct"
.endc

.end
