osc: untrimmed oscillator from enable and from outside the cycle
* ------------------------------------------------------------------------------
* osc.sp   periodicity, limit cycle, growth and breakpoints
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"
.include "$ROOT/spice/titratedsine.spice"

* Runs 1 and 3 start from hold, run 2 from both states at run 1's amplitude.
.param en_low=1 start=0
.param f5_code=1 f4_code=0 f3_code=0 f2_code=0 f1_code=0 f0_code=0

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN released at 1 us
ven      ensrc    0        pwl(0 {vdd*(1-en_low)} 1u {vdd*(1-en_low)} 1.002u {vdd})
ren      ensrc    en       1k

* FTRIM 32 until run 3, ATRIM 4
vf5      f5src    0        {vdd*f5_code}
rf5      f5src    f5       1k
vf4      f4src    0        {vdd*f4_code}
rf4      f4src    f4       1k
vf3      f3src    0        {vdd*f3_code}
rf3      f3src    f3       1k
vf2      f2src    0        {vdd*f2_code}
rf2      f2src    f2       1k
vf1      f1src    0        {vdd*f1_code}
rf1      f1src    f1       1k
vf0      f0src    0        {vdd*f0_code}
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

xdut vdd 0 vmid ibias en f5 f4 f3 f2 f1 f0 a2 a1 a0 out titratedsine

.ic v(xdut.v1)={vmid+start} v(xdut.v2)={vmid+start}

.control
set num_threads=1
let stop = 40e-6

* ==============================================================================
* Run 1, untrimmed, from enable
* ==============================================================================

save v(out) v(xdut.v1) v(xdut.vm)
tran 5n 40u 0 5n

* level and a first period near the end
let level   = -999
let early   = -1
let late    = -1
meas tran level avg v(out) from=30u to=40u
let td_rough = stop - 6e-6
meas tran early when v(out)=$&level rise=1 td=$&td_rough
meas tran late  when v(out)=$&level rise=2 td=$&td_rough
if level < -900
  echo "osc: no output level"
  quit 1
end
if late <= early
  echo "osc: no oscillation near the end of run 1"
  quit 1
end
let rough = late - early

* nine rising crossings, eight periods, ending before the stop time
let td_last = stop - 9.2*rough
let crossing = vector(9)
let index = 0
while index < 9
  let count = index + 1
  let found = -1
  meas tran found when v(out)=$&level rise=$&count td=$&td_last
  if found < td_last
    echo "osc: missing crossing $&count of the last eight periods"
    quit 1
  end
  let crossing[index] = found
  let index = index + 1
end
let periods = crossing[1,8] - crossing[0,7]
let period  = mean(periods)
let spread  = (vecmax(periods) - vecmin(periods))/period
let window_from = crossing[0]
let window_to   = crossing[8]

let out_pp = -1
let v1_pp  = -1
let state1 = v(xdut.v1) - v(xdut.vm)
meas tran out_pp pp v(out) from=$&window_from to=$&window_to
meas tran v1_pp  pp state1 from=$&window_from to=$&window_to
if out_pp < 0
  echo "osc: no output swing"
  quit 1
end
if v1_pp < 0
  echo "osc: no first state swing"
  quit 1
end

let freq_mhz          = 1e-6/period
let period_spread_pct = 100*spread
let amplitude_mv      = 1e3*out_pp/2
echo "freq_mhz = $&freq_mhz"
echo "period_spread_pct = $&period_spread_pct"
echo "amplitude_mv = $&amplitude_mv"

* The period law of the banks, with C(32)/dC of 103 in the loop, gives the code
* for 1 MHz.
let code = floor(32 + 103*(freq_mhz - 1) + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end

* kept as variables, because reset drops the vectors
set window_from = $&window_from
set window_to   = $&window_to
set out_pp      = $&out_pp
set code        = $&code

* ==============================================================================
* Run 2, both states at run 1's amplitude
* ==============================================================================

* The start lies on the diagonal, 1.41 times the cycle's radius.
let start_v = v1_pp/2
alterparam en_low = 0
alterparam start = $&start_v
reset
save v(out)
tran 5n 40u 0 5n

let out_pp2 = -1
meas tran out_pp2 pp v(out) from=$window_from to=$window_to
if out_pp2 < 0
  echo "osc: no output swing from outside"
  quit 1
end
let cycle_spread_pct = 100*abs(out_pp2/$out_pp - 1)
echo "cycle_spread_pct = $&cycle_spread_pct"

* ==============================================================================
* Run 3, near 1 MHz, from enable
* ==============================================================================

* Excess phase grows with frequency, so growth and breakpoints are taken at the
* code that the trim would pick rather than at code 32.
let rest = $code
let level_bit = floor(rest/32)
let rest = rest - 32*level_bit
alterparam f5_code = $&level_bit
let level_bit = floor(rest/16)
let rest = rest - 16*level_bit
alterparam f4_code = $&level_bit
let level_bit = floor(rest/8)
let rest = rest - 8*level_bit
alterparam f3_code = $&level_bit
let level_bit = floor(rest/4)
let rest = rest - 4*level_bit
alterparam f2_code = $&level_bit
let level_bit = floor(rest/2)
let rest = rest - 2*level_bit
alterparam f1_code = $&level_bit
alterparam f0_code = $&rest
alterparam en_low = 1
alterparam start = 0
reset
save v(out) v(xdut.v1) v(xdut.v2) v(xdut.vm) v(xdut.rc2) v(xdut.rc3)
tran 5n 40u 0 5n

let level3 = -999
let first  = -1
let ninth  = -1
meas tran level3 avg v(out) from=30u to=40u
if level3 < -900
  echo "osc: no output level in run 3"
  quit 1
end
let td_end = stop - 12e-6
meas tran first when v(out)=$&level3 rise=1 td=$&td_end
meas tran ninth when v(out)=$&level3 rise=9 td=$&td_end
if ninth <= first
  echo "osc: no eight periods near the end of run 3"
  quit 1
end
if first < td_end
  echo "osc: no eight periods near the end of run 3"
  quit 1
end
let period3 = (ninth - first)/8

* breakpoints over the eight periods
let v1_pp3 = -1
let rc3_hi = -999
let rc2_lo = 999
let state1 = v(xdut.v1) - v(xdut.vm)
let above  = v(xdut.rc3) - v(xdut.vm)
let below  = v(xdut.rc2) - v(xdut.vm)
meas tran v1_pp3 pp  state1 from=$&first to=$&ninth
meas tran rc3_hi max above  from=$&first to=$&ninth
meas tran rc2_lo min below  from=$&first to=$&ninth
if v1_pp3 < 0
  echo "osc: no first state swing in run 3"
  quit 1
end
if rc3_hi < -900
  echo "osc: no S3 breakpoint"
  quit 1
end
if rc2_lo > 900
  echo "osc: no S2 breakpoint"
  quit 1
end

* Growth from the hold kick, from the swings of two whole cycles half a
* microsecond after release. The release itself jumps V1 by several mV, and a
* swing from one extreme to the next cancels the loop's equilibrium offset.
let cross_a = -1
let cross_b = -1
let cross_c = -1
meas tran cross_a when state1=0 rise=1 td=1.5u
meas tran cross_b when state1=0 rise=2 td=1.5u
meas tran cross_c when state1=0 rise=3 td=1.5u
if cross_c <= cross_b
  echo "osc: no two cycles after release"
  quit 1
end
if cross_b <= cross_a
  echo "osc: no two cycles after release"
  quit 1
end
let swing_a = -1
let swing_b = -1
meas tran swing_a pp state1 from=$&cross_a to=$&cross_b
meas tran swing_b pp state1 from=$&cross_b to=$&cross_c
if swing_a <= 0
  echo "osc: no swing in the first cycle after release"
  quit 1
end
if swing_b <= swing_a
  echo "osc: no growth from the hold kick"
  quit 1
end

let trim_code      = $code
let trim_freq_mhz  = 1e-6/period3
let state_mv       = 1e3*v1_pp3/2
let e_plus_mv      = 1e3*rc3_hi
let e_minus_mv     = -1e3*rc2_lo
let e_ratio        = e_plus_mv/e_minus_mv
let a_over_e       = 2*state_mv/(e_plus_mv + e_minus_mv)
let growth_a_mv    = 1e3*swing_a/2
let growth_b_mv    = 1e3*swing_b/2
let sigma_omega    = ln(swing_b/swing_a)/(2*pi)
echo "trim_code = $&trim_code"
echo "trim_freq_mhz = $&trim_freq_mhz"
echo "state_mv = $&state_mv"
echo "e_plus_mv = $&e_plus_mv"
echo "e_minus_mv = $&e_minus_mv"
echo "e_ratio = $&e_ratio"
echo "a_over_e = $&a_over_e"
echo "growth_a_mv = $&growth_a_mv"
echo "growth_b_mv = $&growth_b_mv"
echo "sigma_omega = $&sigma_omega"
.endc

.end
