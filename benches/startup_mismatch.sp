startup_mismatch: equilibrium offset and start-up of one mismatch sample
* ------------------------------------------------------------------------------
* startup_mismatch.sp   loop equilibrium and start-up from the hold
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"
.include "$ROOT/spice/titratedsine.spice"

.param t_rise=0.5u edge=2n

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN low from the transient's start until t_rise
ven      ensrc    0        pwl(0 0 {t_rise} 0 {t_rise+edge} {vdd})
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

xdut vdd 0 vmid ibias en f5 f4 f3 f2 f1 f0 a2 a1 a0 out titratedsine

.control
set num_threads=1
option klu

save v(out) v(xdut.v1) v(xdut.v2) v(xdut.vm)
tran 5n 25u 0 5n

let t_rise    = 0.5e-6
let t_release = t_rise + 1e-9
let t_end     = 25e-6

* ==============================================================================
* Equilibrium
* ==============================================================================

* The swing grows about the loop's own equilibrium by the same factor every half
* cycle, so three extremes in a row give its centre exactly, where an average
* would be biased by the growth. A plain operating point with EN high lands on a
* rail instead. The extremes are taken after the release has settled and well
* inside both breakpoints.
let state1 = v(xdut.v1) - v(xdut.vm)
let state2 = v(xdut.v2) - v(xdut.vm)
let slope1 = deriv(state1)
let slope2 = deriv(state2)
let settled = t_release + 200e-9
let centre  = vector(2)
let index = 0
while index < 2
  let extreme = vector(3)
  let turn = 1
  while turn <= 3
    let when = -1
    let value = -999
    if index = 0
      meas tran when when slope1=0 cross=$&turn td=$&settled
    else
      meas tran when when slope2=0 cross=$&turn td=$&settled
    end
    if when < settled
      echo "startup_mismatch: no extreme $&turn of state $&index after release"
      quit 1
    end
    if index = 0
      meas tran value find state1 at=$&when
    else
      meas tran value find state2 at=$&when
    end
    if value < -900
      echo "startup_mismatch: no value at extreme $&turn of state $&index"
      quit 1
    end
    let extreme[turn - 1] = value
    let turn = turn + 1
  end
  let spread = extreme[0] + extreme[2] - 2*extreme[1]
  if abs(spread) < 1e-4
    echo "startup_mismatch: no growing swing about the equilibrium"
    quit 1
  end
  let centre[index] = (extreme[0]*extreme[2] - extreme[1]^2)/spread
  let index = index + 1
end
let equilibrium_mv  = 1e3*centre[0]
let equilibrium2_mv = 1e3*centre[1]
echo "equilibrium_mv = $&equilibrium_mv"
echo "equilibrium2_mv = $&equilibrium2_mv"

* ==============================================================================
* Start-up from the hold
* ==============================================================================

* the hold against the equilibrium, in both states
let held1 = -999
let held2 = -999
let rail  = -999
meas tran held1 find v(xdut.v1) at=$&t_rise
meas tran held2 find v(xdut.v2) at=$&t_rise
meas tran rail  find v(xdut.vm) at=$&t_rise
if held1 < -900
  echo "startup_mismatch: no held first state"
  quit 1
end
if held2 < -900
  echo "startup_mismatch: no held second state"
  quit 1
end
if rail < -900
  echo "startup_mismatch: no midrail"
  quit 1
end
let kick_mv        = 1e3*(held1 - rail) - equilibrium_mv
let kick2_mv       = 1e3*(held2 - rail) - equilibrium2_mv
let kick_radius_mv = sqrt(kick_mv^2 + kick2_mv^2)
echo "kick_mv = $&kick_mv"
echo "kick2_mv = $&kick2_mv"
echo "kick_radius_mv = $&kick_radius_mv"

* final swing, and its growth over the last 4 us
let late_from = t_end - 4e-6
let mid_from  = t_end - 8e-6
let out_hi = -999
let out_lo = 999
let mid_pp = -1
meas tran out_hi max v(out) from=$&late_from to=$&t_end
meas tran out_lo min v(out) from=$&late_from to=$&t_end
meas tran mid_pp pp  v(out) from=$&mid_from  to=$&late_from
if out_hi < -900
  echo "startup_mismatch: no output near the end"
  quit 1
end
if out_lo > 900
  echo "startup_mismatch: no output near the end"
  quit 1
end
if mid_pp < 0
  echo "startup_mismatch: no output swing before the end"
  quit 1
end
let level = (out_hi + out_lo)/2
let final = (out_hi - out_lo)/2
if final < 0.01
  echo "startup_mismatch: no oscillation near the end"
  quit 1
end
let final_growth_pct = 100*(2*final/mid_pp - 1)
if abs(final_growth_pct) > 1
  echo "startup_mismatch: the swing has not settled by the end"
  quit 1
end
let amplitude_mv = 1e3*final
echo "amplitude_mv = $&amplitude_mv"
echo "final_growth_pct = $&final_growth_pct"

* half-cycle peaks of OUT about its final level, as the held bench takes them
let deviation = abs(v(out) - level)
let goal      = 0.9*final
let from      = t_release
let last_peak = 0
let last_when = t_release
let startup   = -1
let count     = 1
while count <= 80
  let crossing = -1
  meas tran crossing when v(out)=$&level cross=$&count td=$&t_release
  if crossing <= from
    break
  end
  let peak = -1
  let when = -1
  meas tran peak max    deviation from=$&from to=$&crossing
  meas tran when max_at deviation from=$&from to=$&crossing
  if peak < 0
    echo "startup_mismatch: no peak in half cycle $&count"
    quit 1
  end
  if when < 0
    echo "startup_mismatch: no peak time in half cycle $&count"
    quit 1
  end
  if peak >= goal
    if count = 1
      let startup = when - t_release
    else
      let startup = last_when + (goal - last_peak)/(peak - last_peak)*(when - last_when) - t_release
    end
    break
  end
  let last_peak = peak
  let last_when = when
  let from      = crossing
  let count     = count + 1
end
if startup < 0
  echo "startup_mismatch: OUT never reaches 90 % of its final amplitude"
  quit 1
end
let startup_us = 1e6*startup
echo "startup_us = $&startup_us"
.endc

.end
