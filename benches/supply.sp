supply: mean VDD current of the running oscillator
* ------------------------------------------------------------------------------
* supply.sp   supply current over whole periods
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

xdut vdd 0 vmid ibias en f5 f4 f3 f2 f1 f0 a2 a1 a0 out titratedsine

* start near the cycle, so the run is short
.ic v(xdut.v1)={vmid+0.1} v(xdut.v2)={vmid}

.control
set num_threads=1
save v(out) i(vdd)
tran 5n 20u 0 5n

* six whole periods after the start has settled
let level = -999
meas tran level avg v(out) from=10u to=20u
if level < -900
  echo "supply: no output level"
  quit 1
end
let first = -1
let last  = -1
meas tran first when v(out)=$&level rise=1 td=10u
meas tran last  when v(out)=$&level rise=7 td=10u
if first < 10e-6
  echo "supply: no first crossing"
  quit 1
end
if last <= first
  echo "supply: fewer than six periods after 10 us"
  quit 1
end

let idd = 1
meas tran idd avg i(vdd) from=$&first to=$&last
if idd > 0
  echo "supply: no supply current"
  quit 1
end
let idd_ua = -1e6*idd
let periods_us = 1e6*(last - first)
echo "idd_ua = $&idd_ua"
echo "window_us = $&periods_us"
.endc

.end
