ccii_loop: CCII+ follower loop gains in place in the macro
* ------------------------------------------------------------------------------
* ccii_loop.sp   follower stability, 1 MHz response and offsets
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

* EN starts low and is raised for the running passes. FTRIM 32, ATRIM 4.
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

* ==============================================================================
* Macro with each X sense on its own node
* ==============================================================================

xvm      vdd 0 vmid vm xs_vm i_vm t_vm vcn vcp midrail
xvmb     vdd 0 vmid vmb xs_vmb i_vmb t_vmb vcn vcp midrail_buffer
xbias    vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+ i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xint     vdd 0 vm v1 v2 en f5 f4 f3 f2 f1 f0 i_int1 t_int1 i_int2 t_int2
+ vcn vcp rn1 rc2 rc3 x1 xs_int1 x2 xs_int2 int_pair
xcond    vdd 0 v1 v1 v1 v1 rn1 rc2 rc3 xs_s1 xs_s2 xs_s3 i_s1 t_s1 i_s2 t_s2 i_s3 t_s3
+ vcn vcp conductor
xbuf     vdd 0 v2 fb fb out vmb i_buf out_buffer

* electrode driver input
rload    out      vret     10k
vret     vret     0        0.9
cload    out      0        20p

* States held for the running passes
* The sources stand for the 4 to 5 pF banks, which are near AC ground at the
* followers' crossovers, and keep the oscillator's own loop out of the
* conveyors'. Their resistors are open while EN is low.
vst1     st1      0        {vmid}
rst1     st1      v1       1e12
vst2     st2      0        {vmid}
rst2     st2      v2       1e12

* wire load estimates of the top level
cwvm     vm       0        100f
cwvmb    vmb      0        30f
cwvcn    vcn      0        50f
cwvcp    vcp      0        50f
cwout    out      0        30f

* ==============================================================================
* Loop breaks
* ==============================================================================

* Each break injects a voltage in series from X to its sense gate and a
* current into the gate, so the loop gain counts the gate's own load on X.
vinjint1 x1       xs_int1  dc 0 ac 0
iinjint1 0        xs_int1  dc 0 ac 0
vinjint2 x2       xs_int2  dc 0 ac 0
iinjint2 0        xs_int2  dc 0 ac 0
vinjs1   rn1      xs_s1    dc 0 ac 0
iinjs1   0        xs_s1    dc 0 ac 0
vinjs2   rc2      xs_s2    dc 0 ac 0
iinjs2   0        xs_s2    dc 0 ac 0
vinjs3   rc3      xs_s3    dc 0 ac 0
iinjs3   0        xs_s3    dc 0 ac 0
vinjvm   vm       xs_vm    dc 0 ac 0
iinjvm   0        xs_vm    dc 0 ac 0
vinjvmb  vmb      xs_vmb   dc 0 ac 0
iinjvmb  0        xs_vmb   dc 0 ac 0

.control
set num_threads=1

save v(x1) v(x2) v(rn1) v(rc2) v(rc3) v(vm) v(vmb) v(v1) v(v2) v(vmid) v(vdd) v(vmidsrc)
+ v(xs_int1) v(xs_int2) v(xs_s1) v(xs_s2) v(xs_s3) v(xs_vm) v(xs_vmb)
+ vinjint1#branch vinjint2#branch vinjs1#branch vinjs2#branch vinjs3#branch
+ vinjvm#branch vinjvmb#branch

* ==============================================================================
* X-Y offsets, EN low
* ==============================================================================

op
let offset_int1 = 1e3*(v(x1)  - v(v2))
let offset_int2 = 1e3*(v(x2)  - v(vm))
let offset_s1   = 1e3*(v(rn1) - v(v1))
let offset_s2   = 1e3*(v(rc2) - v(v1))
let offset_s3   = 1e3*(v(rc3) - v(v1))
let offset_vm   = 1e3*(v(vm)  - v(vmid))
let offset_vmb  = 1e3*(v(vmb) - v(vmid))
foreach name int1 int2 s1 s2 s3 vm vmb
  let offset = offset_{$name}
  echo "offset_{$name}_mv = $&offset"
end
let supply   = v(vdd)
let midpoint = v(vmidsrc)
set supply   = $&supply
set midpoint = $&midpoint

* ==============================================================================
* Loop gains
* ==============================================================================

* held: EN low, both states on the hold, as while the trim codes change.
* run: EN high, both states held at VMID by the sources, so VM carries the
* core's resistors unbootstrapped. v1p to v2n move one state by 100 mV, to a
* swing peak. S3 clips at the V1 peak above VM and S2 at the one below, and a
* clipped section has no loop, so those two passes leave it out.
set worst = 999
set worst_held = 999
set worst_running = 999
set index = 0
foreach pass held run v1p v1n v2p v2n
  let level = $supply
  let state1 = $midpoint
  let state2 = $midpoint
  if $index = 0
    let level = 0
  end
  if $index = 2
    let state1 = $midpoint + 0.1
  end
  if $index = 3
    let state1 = $midpoint - 0.1
  end
  if $index = 4
    let state2 = $midpoint + 0.1
  end
  if $index = 5
    let state2 = $midpoint - 0.1
  end
  alter ven dc = $&level
  alter vst1 dc = $&state1
  alter vst2 dc = $&state2
  set loops = ( int1 int2 s1 s2 s3 vm vmb )
  if $index = 0
    alter rst1 = 1e12
    alter rst2 = 1e12
  else
    alter rst1 = 1e-3
    alter rst2 = 1e-3
  end
  if $index = 2
    set loops = ( int1 int2 s1 s2 vm vmb )
  end
  if $index = 3
    set loops = ( int1 int2 s1 s3 vm vmb )
  end

  foreach name $loops
    alter @vinj{$name}[acmag] = 1
    alter @iinj{$name}[acmag] = 0
    ac dec 50 1k 10g
    let x_int1 = v(x1)
    let x_int2 = v(x2)
    let x_s1   = v(rn1)
    let x_s2   = v(rc2)
    let x_s3   = v(rc3)
    let x_vm   = v(vm)
    let x_vmb  = v(vmb)
    let tv     = -x_{$name}/v(xs_{$name})
    set voltage_plot = $curplot

    alter @vinj{$name}[acmag] = 0
    alter @iinj{$name}[acmag] = 1
    ac dec 50 1k 10g
    let ti = -vinj{$name}#branch/(1 + vinj{$name}#branch)
    let tv = {$voltage_plot}.tv
    alter @iinj{$name}[acmag] = 0
    destroy $voltage_plot

    * Middlebrook's combination of the two injections
    let loop      = (tv*ti - 1)/(tv + ti + 2)
    let loop_db   = db(loop)
    let loop_deg  = 180/pi*cph(loop)

    * The follower's own response, T/(1 + T), at 1 MHz
    let follower  = loop/(1 + loop)
    let follow_db = db(follower)
    let follow_ph = 180/pi*cph(follower)

    * A failed meas keeps the old value, so each starts from one it can't return.
    let crossing  = -1
    let phase_ugf = 999
    let gain_1mhz = -999
    let lag_1mhz  = 999
    meas ac crossing  when loop_db=0 fall=1
    meas ac phase_ugf find loop_deg at=crossing
    meas ac gain_1mhz find follow_db at=1e6
    meas ac lag_1mhz  find follow_ph at=1e6
    if crossing < 0
      echo "ccii_loop: no unity-gain crossing for $name, $pass"
      quit 1
    end
    if phase_ugf > 360
      echo "ccii_loop: no phase at the crossing for $name, $pass"
      quit 1
    end
    if gain_1mhz < -900
      echo "ccii_loop: no 1 MHz response for $name, $pass"
      quit 1
    end
    if lag_1mhz > 900
      echo "ccii_loop: no 1 MHz phase for $name, $pass"
      quit 1
    end

    * cph can start a whole turn away, so the phase counts from its 1 kHz value.
    let turns      = floor((loop_deg[0] + 180)/360)
    let margin     = 180 + phase_ugf - 360*turns
    let unity_mhz  = crossing/1e6
    let error_pct  = 100*(10^(gain_1mhz/20) - 1)
    echo "pm_{$pass}_{$name}_deg = $&margin"
    echo "ugf_{$pass}_{$name}_mhz = $&unity_mhz"
    if $index < 2
      echo "gain_error_{$pass}_{$name}_pct = $&error_pct"
      echo "phase_{$pass}_{$name}_deg = $&lag_1mhz"
    end
    if margin < $worst
      set worst = $&margin
    end
    if $index = 0
      if margin < $worst_held
        set worst_held = $&margin
      end
    else
      if margin < $worst_running
        set worst_running = $&margin
      end
    end
    destroy $curplot
  end
  let next = $index + 1
  set index = $&next
end

echo "phase_margin_held_deg = $worst_held"
echo "phase_margin_running_deg = $worst_running"
echo "phase_margin_deg = $worst"
.endc

.end
