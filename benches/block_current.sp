block_current: mean VDD current of each block of the running oscillator
* ------------------------------------------------------------------------------
* block_current.sp   supply current of each block over whole periods
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN high throughout
ven      ensrc    0        {vdd}
ren      ensrc    en       1k

* FTRIM 32, ATRIM 4
vf5      f5src    0        {vdd}
rf5      f5src    f5       1k
vf4      f4src    0        0
rf4      f4src    f4       1k
vf3      f3src    0        0
rf3      f3src    f3       1k
vf2      f2src    0        0
rf2      f2src    f2       1k
vf1      f1src    0        0
rf1      f1src    f1       1k
vf0      f0src    0        0
rf0      f0src    f0       1k
va2      a2src    0        {vdd}
ra2      a2src    a2       1k
va1      a1src    0        0
ra1      a1src    a1       1k
va0      a0src    0        0
ra0      a0src    a0       1k

* electrode driver input
rload    out      vret     10k
vret     vret     0        0.9
cload    out      0        20p

* ==============================================================================
* Supply sense
* ==============================================================================

vsense_bias            vdd  vdd_bias            0
vsense_midrail         vdd  vdd_midrail         0
vsense_midrail_buffer  vdd  vdd_midrail_buffer  0
vsense_int_pair        vdd  vdd_int_pair        0
vsense_conductor       vdd  vdd_conductor       0
vsense_out_buffer      vdd  vdd_out_buffer      0

* ==============================================================================
* Blocks as the macro's top level wires them
* ==============================================================================

xvm   vdd_midrail 0 vmid vm vm i_vm t_vm vcn vcp midrail
xvmb  vdd_midrail_buffer 0 vmid vmb vmb i_vmb t_vmb vcn vcp midrail_buffer

xbias vdd_bias 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+ i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xint  vdd_int_pair 0 vm v1 v2 en f5 f4 f3 f2 f1 f0
+ i_int1 t_int1 i_int2 t_int2 vcn vcp rn1 rc2 rc3 x1 x1 x2 x2 int_pair

xcond vdd_conductor 0 v1 v1 v1 v1 rn1 rc2 rc3 rn1 rc2 rc3 i_s1 t_s1 i_s2 t_s2 i_s3 t_s3
+ vcn vcp conductor

xbuf  vdd_out_buffer 0 v2 fb fb out vmb i_buf out_buffer

* wire load estimates of the top level
cwvm     vm       0        100f
cwvmb    vmb      0        30f
cwvcn    vcn      0        50f
cwvcp    vcp      0        50f
cwout    out      0        30f

* start near the cycle, so the run is short
.ic v(v1)={vmid+0.1} v(v2)={vmid}

.control
set num_threads=1
save v(out) i(vdd) i(vsense_bias) i(vsense_midrail) i(vsense_midrail_buffer)
save i(vsense_int_pair) i(vsense_conductor) i(vsense_out_buffer)
tran 5n 20u 0 5n

* ==============================================================================
* Six whole periods after the start has settled
* ==============================================================================

let level = -999
meas tran level avg v(out) from=10u to=20u
if level < -900
  echo "block_current: no output level"
  quit 1
end
let first = -1
let last  = -1
meas tran first when v(out)=$&level rise=1 td=10u
meas tran last  when v(out)=$&level rise=7 td=10u
if first < 10e-6
  echo "block_current: no first crossing"
  quit 1
end
if last <= first
  echo "block_current: fewer than six periods after 10 us"
  quit 1
end

* ==============================================================================
* Block currents
* ==============================================================================

let supply         = 1
let bias           = -1
let midrail        = -1
let midrail_buffer = -1
let int_pair       = -1
let conductor      = -1
let out_buffer     = -1
meas tran supply         avg i(vdd)                   from=$&first to=$&last
meas tran bias           avg i(vsense_bias)           from=$&first to=$&last
meas tran midrail        avg i(vsense_midrail)        from=$&first to=$&last
meas tran midrail_buffer avg i(vsense_midrail_buffer) from=$&first to=$&last
meas tran int_pair       avg i(vsense_int_pair)       from=$&first to=$&last
meas tran conductor      avg i(vsense_conductor)      from=$&first to=$&last
meas tran out_buffer     avg i(vsense_out_buffer)     from=$&first to=$&last
if supply > 0
  echo "block_current: no supply current"
  quit 1
end
if bias < 0
  echo "block_current: no current of bias"
  quit 1
end
if midrail < 0
  echo "block_current: no current of midrail"
  quit 1
end
if midrail_buffer < 0
  echo "block_current: no current of midrail_buffer"
  quit 1
end
if int_pair < 0
  echo "block_current: no current of int_pair"
  quit 1
end
if conductor < 0
  echo "block_current: no current of conductor"
  quit 1
end
if out_buffer < 0
  echo "block_current: no current of out_buffer"
  quit 1
end

let total = bias + midrail + midrail_buffer + int_pair + conductor + out_buffer

* A block fed from VDD past its sense source would open a gap here.
if abs(total/supply + 1) > 1e-4
  echo "block_current: blocks do not add up to the supply current"
  quit 1
end

let bias_ua           = 1e6*bias
let midrail_ua        = 1e6*midrail
let midrail_buffer_ua = 1e6*midrail_buffer
let int_pair_ua       = 1e6*int_pair
let conductor_ua      = 1e6*conductor
let out_buffer_ua     = 1e6*out_buffer
let total_ua          = 1e6*total
let periods_us        = 1e6*(last - first)
echo "bias_ua = $&bias_ua"
echo "midrail_ua = $&midrail_ua"
echo "midrail_buffer_ua = $&midrail_buffer_ua"
echo "int_pair_ua = $&int_pair_ua"
echo "conductor_ua = $&conductor_ua"
echo "out_buffer_ua = $&out_buffer_ua"
echo "total_ua = $&total_ua"
echo "window_us = $&periods_us"
.endc

.end
