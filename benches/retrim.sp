retrim: frequency code change with EN low, then one clean start
* ------------------------------------------------------------------------------
* retrim.sp   code change while held, release and start-up
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"
.include "$ROOT/spice/titratedsine.spice"

* Supplies ramp with EN low, the macro runs at code 31 from the hold kick,
* then EN falls, the code steps from 31 to 32 and EN rises. The off units'
* bottom plates of bit 5 are coupled up with V1 during the ramp and float at
* code 31, as in a part.
.param t_ramp=1u t_run=2u t_hold=8u t_code=9u t_rise=11u edge=2n

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        pwl(0 0 {t_ramp} {vdd})

vvmid    vmidsrc  0        pwl(0 0 {t_ramp} {vmid})
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    pwl(0 0 {t_ramp} {ibias})
rbias    ibias    0        10meg
cbias    ibias    0        1p

ven      ensrc    0        pwl(0 0 {t_run} 0 {t_run+edge} {vdd} {t_hold} {vdd} {t_hold+edge} 0 {t_rise} 0
+ {t_rise+edge} {vdd})
ren      ensrc    en       1k

* FTRIM 31, then 32 while EN is low
vf5      f5src    0        pwl(0 0 {t_code} 0 {t_code+edge} {vdd})
rf5      f5src    f5       1k
vf4      f4src    0        pwl(0 0 {t_ramp} {vdd} {t_code} {vdd} {t_code+edge} 0)
rf4      f4src    f4       1k
vf3      f3src    0        pwl(0 0 {t_ramp} {vdd} {t_code} {vdd} {t_code+edge} 0)
rf3      f3src    f3       1k
vf2      f2src    0        pwl(0 0 {t_ramp} {vdd} {t_code} {vdd} {t_code+edge} 0)
rf2      f2src    f2       1k
vf1      f1src    0        pwl(0 0 {t_ramp} {vdd} {t_code} {vdd} {t_code+edge} 0)
rf1      f1src    f1       1k
vf0      f0src    0        pwl(0 0 {t_ramp} {vdd} {t_code} {vdd} {t_code+edge} 0)
rf0      f0src    f0       1k

* ATRIM 4
va2      a2src    0        pwl(0 0 {t_ramp} {vdd})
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
tran 5n 35u 0 5n

* the times of the .param line, and the middle of the rising edge
let t_code    = 9e-6
let t_rise    = 11e-6
let t_release = t_rise + 1e-9
let t_end     = 35e-6

* ==============================================================================
* Code change while held
* ==============================================================================

let held1  = -999
let held2  = -999
let after1 = -999
let after2 = -999
let high1  = -999
let low1   = 999
let high2  = -999
let low2   = 999
let before_code = t_code - 200e-9
let before_rise = t_rise - 200e-9
meas tran held1  avg v(xdut.v1) from=$&before_code to=$&t_code
meas tran held2  avg v(xdut.v2) from=$&before_code to=$&t_code
meas tran after1 avg v(xdut.v1) from=$&before_rise to=$&t_rise
meas tran after2 avg v(xdut.v2) from=$&before_rise to=$&t_rise
meas tran high1  max v(xdut.v1) from=$&t_code to=$&t_rise
meas tran low1   min v(xdut.v1) from=$&t_code to=$&t_rise
meas tran high2  max v(xdut.v2) from=$&t_code to=$&t_rise
meas tran low2   min v(xdut.v2) from=$&t_code to=$&t_rise
if held1 < -900
  echo "retrim: no held first state"
  quit 1
end
if held2 < -900
  echo "retrim: no held second state"
  quit 1
end
if after1 < -900
  echo "retrim: no first state before release"
  quit 1
end
if after2 < -900
  echo "retrim: no second state before release"
  quit 1
end
if high1 < -900
  echo "retrim: no first state after the code change"
  quit 1
end
if low1 > 900
  echo "retrim: no first state after the code change"
  quit 1
end
if high2 < -900
  echo "retrim: no second state after the code change"
  quit 1
end
if low2 > 900
  echo "retrim: no second state after the code change"
  quit 1
end

let step1 = high1 - held1
if held1 - low1 > step1
  let step1 = held1 - low1
end
let step2 = high2 - held2
if held2 - low2 > step2
  let step2 = held2 - low2
end

* last time either state lies 0.1 mV from its held value
let held_window = (time gt t_code)*(time lt t_rise)
let away1   = abs(v(xdut.v1) - held1)*held_window
let away2   = abs(v(xdut.v2) - held2)*held_window
let settle1 = -1
let settle2 = -1
meas tran settle1 when away1=1e-4 cross=last
meas tran settle2 when away2=1e-4 cross=last
if settle1 < t_code
  echo "retrim: the first state never leaves its held value"
  quit 1
end
if settle2 < t_code
  echo "retrim: the second state never leaves its held value"
  quit 1
end
let settle = settle1
if settle2 > settle1
  let settle = settle2
end

let held_step_mv      = 1e3*step1
let held_step2_mv     = 1e3*step2
let held_settle_us    = 1e6*(settle - t_code)
let held_residual_mv  = 1e3*(after1 - held1)
let held_residual2_mv = 1e3*(after2 - held2)
echo "held_step_mv = $&held_step_mv"
echo "held_step2_mv = $&held_step2_mv"
echo "held_settle_us = $&held_settle_us"
echo "held_residual_mv = $&held_residual_mv"
echo "held_residual2_mv = $&held_residual2_mv"

* ==============================================================================
* Release
* ==============================================================================

* Each state is taken back to the edge on a parabola through its values 20, 40
* and 60 ns after it, past the midrail's ringing, because the loop itself
* already moves V2 by about 0.6 mV in the first 20 ns.
let first  = t_release + 20e-9
let second = t_release + 40e-9
let third  = t_release + 60e-9
let first1  = -999
let second1 = -999
let third1  = -999
let first2  = -999
let second2 = -999
let third2  = -999
let rail    = -999
meas tran first1  find v(xdut.v1) at=$&first
meas tran second1 find v(xdut.v1) at=$&second
meas tran third1  find v(xdut.v1) at=$&third
meas tran first2  find v(xdut.v2) at=$&first
meas tran second2 find v(xdut.v2) at=$&second
meas tran third2  find v(xdut.v2) at=$&third
meas tran rail    find v(xdut.vm) at=$&third
if first1 < -900
  echo "retrim: no first state after release"
  quit 1
end
if second1 < -900
  echo "retrim: no first state after release"
  quit 1
end
if third1 < -900
  echo "retrim: no first state after release"
  quit 1
end
if first2 < -900
  echo "retrim: no second state after release"
  quit 1
end
if second2 < -900
  echo "retrim: no second state after release"
  quit 1
end
if third2 < -900
  echo "retrim: no second state after release"
  quit 1
end
if rail < -900
  echo "retrim: no midrail after release"
  quit 1
end
let start1 = 3*first1 - 3*second1 + third1
let start2 = 3*first2 - 3*second2 + third2
let release_step1_mv = 1e3*(start1 - after1)
let release_step2_mv = 1e3*(start2 - after2)
let release_kick_mv  = 1e3*(start1 - rail)
echo "release_step1_mv = $&release_step1_mv"
echo "release_step2_mv = $&release_step2_mv"
echo "release_kick_mv = $&release_kick_mv"

* ==============================================================================
* Final cycle
* ==============================================================================

let window = t_end - 4e-6
let out_hi = -999
let out_lo = 999
let v2_pp  = -1
meas tran out_hi max v(out) from=$&window to=$&t_end
meas tran out_lo min v(out) from=$&window to=$&t_end
meas tran v2_pp  pp  v(xdut.v2) from=$&window to=$&t_end
if out_hi < -900
  echo "retrim: no output near the end"
  quit 1
end
if out_lo > 900
  echo "retrim: no output near the end"
  quit 1
end
if v2_pp < 0
  echo "retrim: no second state swing near the end"
  quit 1
end
let level = (out_hi + out_lo)/2
let final = (out_hi - out_lo)/2
if final < 0.01
  echo "retrim: no oscillation near the end"
  quit 1
end
let amplitude_mv = 1e3*final
echo "amplitude_mv = $&amplitude_mv"

* ==============================================================================
* Start-up
* ==============================================================================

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
    echo "retrim: no peak in half cycle $&count"
    quit 1
  end
  if when < 0
    echo "retrim: no peak time in half cycle $&count"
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
  echo "retrim: OUT never reaches 90 % of its final amplitude"
  quit 1
end
let startup_us = 1e6*startup
echo "startup_us = $&startup_us"

* Whole cycles of V2 about VM must grow, one after the other, up to 90 % of the
* final swing. The first 100 ns are skipped, where V2 leaves VM.
let state2 = v(xdut.v2) - v(xdut.vm)
let skip   = t_release + 100e-9
let cycles = 0
let drops  = 0
let last_pp = 0
let count  = 1
while count <= 40
  let begin  = -1
  let finish = -1
  let next   = count + 1
  meas tran begin  when state2=0 rise=$&count td=$&skip
  meas tran finish when state2=0 rise=$&next td=$&skip
  if finish <= begin
    echo "retrim: V2 stops crossing VM before 90 % of its final swing"
    quit 1
  end
  let cycle_pp = -1
  meas tran cycle_pp pp v(xdut.v2) from=$&begin to=$&finish
  if cycle_pp < 0
    echo "retrim: no swing in cycle $&count"
    quit 1
  end
  let cycles = cycles + 1
  if cycle_pp < last_pp
    let drops = drops + 1
  end
  if cycle_pp >= 0.9*v2_pp
    break
  end
  let last_pp = cycle_pp
  let count   = count + 1
end
if cycles < 2
  echo "retrim: fewer than two growing cycles"
  quit 1
end
echo "growth_cycles = $&cycles"
echo "envelope_drops = $&drops"
.endc

.end
