conductor: piecewise-linear conductor with the load of R2 at V1
* ------------------------------------------------------------------------------
* conductor.sp   conductor slopes, breakpoints and 1 MHz admittance
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN high. FTRIM 63 closes every bank switch, so no bottom plate floats at
* DC. ATRIM is the nominal code here, and the model bench sets the trimmed one.
.param atrim=4
ven      ensrc    0        {vdd}
ren      ensrc    en       1k
vf5      f5src    0        {vdd}
rf5      f5src    f5       1k
vf4      f4src    0        {vdd}
rf4      f4src    f4       1k
vf3      f3src    0        {vdd}
rf3      f3src    f3       1k
vf2      f2src    0        {vdd}
rf2      f2src    f2       1k
vf1      f1src    0        {vdd}
rf1      f1src    f1       1k
vf0      f0src    0        {vdd}
rf0      f0src    f0       1k
va2      a2src    0        {vdd*floor(atrim/4)}
ra2      a2src    a2       1k
va1      a1src    0        {vdd*(floor(atrim/2) - 2*floor(atrim/4))}
ra1      a1src    a1       1k
va0      a0src    0        {vdd*(atrim - 2*floor(atrim/2))}
ra0      a0src    a0       1k

* ==============================================================================
* Macro core with V1 driven and V2 on VM
* ==============================================================================

xvm      vdd 0 vmid vm vm i_vm t_vm vcn vcp midrail
xvmb     vdd 0 vmid vmb vmb i_vmb t_vmb vcn vcp midrail_buffer
xbias    vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+ i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xint     vdd 0 vm v1 v2 en f5 f4 f3 f2 f1 f0 i_int1 t_int1 i_int2 t_int2
+ vcn vcp rn1 rc2 rc3 x1 x1 x2 x2 int_pair
xcond    vdd 0 v1 z1 z2 z3 rn1 rc2 rc3 rn1 rc2 rc3 i_s1 t_s1 i_s2 t_s2 i_s3 t_s3
+ vcn vcp conductor

* Each section's Z current is read in its own sense source.
vz1      z1       v1       0
vz2      z2       v1       0
vz3      z3       v1       0

* the output buffer on V2, idle with V2 on VM, into the electrode driver input
xbuf     vdd 0 v2 fb fb out vmb i_buf out_buffer
rload    out      vret     10k
vret     vret     0        0.9
cload    out      0        20p

* V1 from a source through which its current is read
vv1      v1drv    0        dc {vmid} ac 1 sin({vmid} 0.15 1meg)
vsense   v1drv    v1       0
* V2 sits on VM for the sweeps, and on its own source for the admittances of
* the states in place, by swapping these two resistors
rtie     v2       vm       1m
rhold    v2       v2src    1t
vhold2   v2src    0        dc {vmid} ac 0

* AC probe current into VM, for the midrail's output impedance in place
iprobe   0        vm       dc 0 ac 0

* wire load estimates of the top level
cwvm     vm       0        100f
cwvmb    vmb      0        30f
cwvcn    vcn      0        50f
cwvcp    vcp      0        50f
cwout    out      0        30f

.control
set num_threads=1

* ==============================================================================
* DC sweep of V1 about VM
* ==============================================================================

* In the sign-off's simulator mode many points of this sweep restart with
* gmin stepping, about 1.4 s each, so the sweep takes 10 mV steps. Against
* 4 mV steps no slope moved by more than 0.4 % and the clip levels not at all.
save v(v1) v(vm) i(vsense) i(vz1) i(vz2) i(vz3) v(rc2) v(rc3)
dc vv1 0.68 1.12 10m

let state   = v(v1) - v(vm)
let total   = i(vsense)
let g_total = deriv(total)
let g_s1    = -deriv(i(vz1))
let g_s2    = -deriv(i(vz2))
let g_s3    = -deriv(i(vz3))
let g_load  = g_total - g_s1 - g_s2 - g_s3

* The load of R2 stands for G0, measured at the same point.
let at_zero = -1
let g0      = -1
let inner   = -999
let g1_dc   = -999
let g2_dc   = -999
let g3_dc   = -999
meas dc at_zero when state=0
meas dc g0    find g_load  at=at_zero
meas dc inner find g_total at=at_zero
meas dc g1_dc find g_s1    at=at_zero
meas dc g2_dc find g_s2    at=at_zero
meas dc g3_dc find g_s3    at=at_zero
if at_zero < 0
  echo "conductor: V1 never crosses VM"
  quit 1
end
if g0 <= 0
  echo "conductor: no load conductance"
  quit 1
end
if g3_dc < -900
  echo "conductor: no section conductance at VM"
  quit 1
end

* outer slopes three breakpoints beyond VM
let below_at = -1
let above_at = -1
let outer_lo = -999
let outer_hi = -999
meas dc below_at when state=-0.12
meas dc above_at when state=0.12
meas dc outer_lo find g_total at=below_at
meas dc outer_hi find g_total at=above_at
if outer_lo < -900
  echo "conductor: no outer slope below VM"
  quit 1
end
if outer_hi < -900
  echo "conductor: no outer slope above VM"
  quit 1
end

* Each clip level is the X swing across its Rc at the far end of the sweep, as
* the clip levels across Rc2 and Rc3 in osc.
let across2 = v(rc2) - v(vm)
let across3 = v(rc3) - v(vm)
let e_minus = -vecmin(across2)
let e_plus  = vecmax(across3)

* each section beyond both breakpoints
let g1_lo = -999
let g2_lo = -999
let g3_lo = -999
let g1_hi = -999
let g2_hi = -999
let g3_hi = -999
meas dc g1_lo find g_s1 at=below_at
meas dc g2_lo find g_s2 at=below_at
meas dc g3_lo find g_s3 at=below_at
meas dc g1_hi find g_s1 at=above_at
meas dc g2_hi find g_s2 at=above_at
meas dc g3_hi find g_s3 at=above_at
if g3_hi < -900
  echo "conductor: no section conductance beyond the breakpoints"
  quit 1
end

let inner_g0    = inner/g0
let outer_lo_g0 = outer_lo/g0
let outer_hi_g0 = outer_hi/g0
let s1_g0       = g1_dc/g0
let s2_g0       = g2_dc/g0
let s3_g0       = g3_dc/g0
let g0_us       = 1e6*g0
let e_minus_mv  = 1e3*e_minus
let e_plus_mv   = 1e3*e_plus
let s1_low_g0   = g1_lo/g0
let s2_low_g0   = g2_lo/g0
let s3_low_g0   = g3_lo/g0
let s1_high_g0  = g1_hi/g0
let s2_high_g0  = g2_hi/g0
let s3_high_g0  = g3_hi/g0
let outer_match = outer_hi/outer_lo
let clip_match  = e_plus_mv/e_minus_mv
echo "g0_us = $&g0_us"
echo "inner_g0 = $&inner_g0"
echo "outer_low_g0 = $&outer_lo_g0"
echo "outer_high_g0 = $&outer_hi_g0"
echo "s1_g0 = $&s1_g0"
echo "s2_g0 = $&s2_g0"
echo "s3_g0 = $&s3_g0"
echo "s1_low_g0 = $&s1_low_g0"
echo "s2_low_g0 = $&s2_low_g0"
echo "s3_low_g0 = $&s3_low_g0"
echo "s1_high_g0 = $&s1_high_g0"
echo "s2_high_g0 = $&s2_high_g0"
echo "s3_high_g0 = $&s3_high_g0"
echo "e_minus_mv = $&e_minus_mv"
echo "e_plus_mv = $&e_plus_mv"
echo "outer_slope_ratio = $&outer_match"
echo "clip_level_ratio = $&clip_match"

* kept as variables, because the next analysis drops these vectors
set g1_dc = $&g1_dc
set g2_dc = $&g2_dc
set g3_dc = $&g3_dc
set g0    = $&g0

* ==============================================================================
* Admittance at 1 MHz
* ==============================================================================

save i(vsense) i(vz1) i(vz2) i(vz3)
ac lin 1 1meg 1meg

let y_total = i(vsense)
let y_s1    = -i(vz1)
let y_s2    = -i(vz2)
let y_s3    = -i(vz3)
let re_total_g0 = real(y_total)/$g0
let im_total_us = 1e6*imag(y_total)
let ratio_s1 = real(y_s1)/$g1_dc
let ratio_s2 = real(y_s2)/$g2_dc
let ratio_s3 = real(y_s3)/$g3_dc
let phase_s1 = 180/pi*cph(y_s1)
let phase_s2 = 180/pi*cph(y_s2)
let phase_s3 = 180/pi*cph(y_s3)
let worst = ratio_s1
if ratio_s2 < worst
  let worst = ratio_s2
end
if ratio_s3 < worst
  let worst = ratio_s3
end
echo "inner_1mhz_g0 = $&re_total_g0"
echo "susceptance_1mhz_us = $&im_total_us"
echo "s1_1mhz_ratio = $&ratio_s1"
echo "s2_1mhz_ratio = $&ratio_s2"
echo "s3_1mhz_ratio = $&ratio_s3"
echo "s1_1mhz_deg = $&phase_s1"
echo "s2_1mhz_deg = $&phase_s2"
echo "s3_1mhz_deg = $&phase_s3"
echo "section_1mhz_ratio = $&worst"

* ==============================================================================
* Gain nodes through both breakpoints
* ==============================================================================

save v(xcond.xs2.ng) v(xcond.xs3.ng) i(vsense) v(vm)
tran 2n 4u 2u 2n

let ng2_min = 999
let ng2_max = -999
let ng3_min = 999
let ng3_max = -999
meas tran ng2_min min v(xcond.xs2.ng)
meas tran ng2_max max v(xcond.xs2.ng)
meas tran ng3_min min v(xcond.xs3.ng)
meas tran ng3_max max v(xcond.xs3.ng)
if ng3_max < -900
  echo "conductor: no gain node swing"
  quit 1
end
echo "ng2_min_v = $&ng2_min"
echo "ng2_max_v = $&ng2_max"
echo "ng3_min_v = $&ng3_min"
echo "ng3_max_v = $&ng3_max"

* Describing-function conductance at 150 mV, the in-phase fundamental of the
* current over two whole periods, against the load of R2 as G0
linearize i(vsense) v(vm)
let phase    = 2*pi*1e6*time
let in_phase = 2*mean(i(vsense)*sin(phase))/0.15
let df_g0    = in_phase/$g0
let vm_pp_mv = 1e3*(vecmax(v(vm)) - vecmin(v(vm)))
echo "df_150mv_g0 = $&df_g0"
echo "vm_ripple_mv = $&vm_pp_mv"

* ==============================================================================
* States in place at 1 MHz
* ==============================================================================

* Each state is driven with the other held, so the midrail's own motion and the
* loading of every block enter the integrators' transconductances.
alter @rtie[resistance]  = 1e12
alter @rhold[resistance] = 1e-3
save i(vsense) i(vhold2)

alter @vv1[acmag]    = 1
alter @vhold2[acmag] = 0
ac lin 1 1meg 1meg
let y11 = i(vsense)
let y21 = -i(vhold2)
let v1_conductance_us = 1e6*real(y11)
let v1_cap_ff         = 1e15*imag(y11)/(2*pi*real(frequency))
let int2_gm_us        = 1e6*mag(y21)
let int2_lag_deg      = -180/pi*cph(y21)
set drive_plot = $curplot

alter @vv1[acmag]    = 0
alter @vhold2[acmag] = 1
ac lin 1 1meg 1meg
let y12 = -i(vsense)
let y22 = -i(vhold2)
let int1_gm_us        = 1e6*mag(y12)
let int1_lag_deg      = -180/pi*cph(y12)
let v2_conductance_us = 1e6*real(y22)
let v2_cap_ff         = 1e15*imag(y22)/(2*pi*real(frequency))

let v1_conductance_us = {$drive_plot}.v1_conductance_us
let v1_cap_ff         = {$drive_plot}.v1_cap_ff
let int2_gm_us        = {$drive_plot}.int2_gm_us
let int2_lag_deg      = {$drive_plot}.int2_lag_deg
if v1_cap_ff <= 0
  echo "conductor: no capacitance on V1 in place"
  quit 1
end
if v2_cap_ff <= 0
  echo "conductor: no capacitance on V2 in place"
  quit 1
end
echo "v1_conductance_us = $&v1_conductance_us"
echo "v1_cap_ff = $&v1_cap_ff"
echo "v2_conductance_us = $&v2_conductance_us"
echo "v2_cap_ff = $&v2_cap_ff"
echo "int1_gm_us = $&int1_gm_us"
echo "int1_lag_deg = $&int1_lag_deg"
echo "int2_gm_us = $&int2_gm_us"
echo "int2_lag_deg = $&int2_lag_deg"

* midrail output impedance with both states held, the worst up to 5 MHz
alter @vhold2[acmag] = 0
alter @iprobe[acmag] = 1
save v(vm)
ac dec 20 1k 5meg
let vm_ohm = mag(v(vm))
let vm_impedance_ohm      = vecmax(vm_ohm)
let vm_impedance_1mhz_ohm = -1
meas ac vm_impedance_1mhz_ohm find vm_ohm at=1meg
if vm_impedance_1mhz_ohm < 0
  echo "conductor: no midrail impedance at 1 MHz"
  quit 1
end
echo "vm_impedance_ohm = $&vm_impedance_ohm"
echo "vm_impedance_1mhz_ohm = $&vm_impedance_1mhz_ohm"
.endc

.end
