hold: first state against the midrail input while disabled
* ------------------------------------------------------------------------------
* hold.sp   held state offset with EN low
* ------------------------------------------------------------------------------

.include "$ROOT/spice/conductor.spice"
.include "$ROOT/spice/titratedsine.spice"

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN held low, codes at mid-scale and nominal
ven      ensrc    0        0
ren      ensrc    en       1k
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
save v(xdut.v1) v(xdut.v2) v(vmid) v(xdut.vm)
tran 10n 5u 0 10n

let held1  = v(xdut.v1) - v(vmid)
let held2  = v(xdut.v2) - v(vmid)
let offset = -999
let state2 = -999
meas tran offset avg held1 from=4u to=5u
meas tran state2 avg held2 from=4u to=5u
if offset < -900
  echo "hold: no first state"
  quit 1
end
if state2 < -900
  echo "hold: no second state"
  quit 1
end
let offset_mv = offset*1e3
let state2_mv = state2*1e3
echo "offset_mv = $&offset_mv"
echo "second_state_mv = $&state2_mv"
.endc

.end
