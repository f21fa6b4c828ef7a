buffer_loop: output buffer loop gain into 10 kOhm and 20 pF
* ------------------------------------------------------------------------------
* buffer_loop.sp   output buffer stability and supply current
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================

vdd      vdd      0        {vdd}
vsense   vdd      vddbuf   0

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* amplitude trim at code 4
va2      a2src    0        {vdd}
ra2      a2src    a2       1k
va1      a1src    0        0
ra1      a1src    a1       1k
va0      a0src    0        0
ra0      a0src    a0       1k

* ==============================================================================
* Bias and midrail followers
* ==============================================================================

xbias vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+ i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xvm      vdd 0 vmid vm  vm  i_vm  t_vm  vcn vcp midrail
xvmb     vdd 0 vmid vmb vmb i_vmb t_vmb vcn vcp midrail_buffer

* integrator and conductor references
* Each output sinks into a diode like the reference of its CCII+, so that its
* cascode stays saturated and the shared mirror sees its working bias.
xlint1   i_int1 i_int1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xltint1  t_int1 t_int1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlint2   i_int2 i_int2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xltint2  t_int2 t_int2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls1     i_s1   i_s1   0 0 sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlts1    t_s1   t_s1   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls2     i_s2   i_s2   0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlts2    t_s2   t_s2   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls3     i_s3   i_s3   0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlts3    t_s3   t_s3   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates of the top level
cwvm     vm       0        100f
cwvmb    vmb      0        30f
cwvcn    vcn      0        50f
cwvcp    vcp      0        50f
cwout    out      0        30f

* ==============================================================================
* Buffer with the state node, load and loop break
* ==============================================================================

* state node V2
vstate   state    0        dc {vmid} sin({vmid} 0.1 1meg)
rstate   state    inp      10k
cstate   inp      0        5p

xbuf     vddbuf 0 inp inn fb out vmb i_buf out_buffer

* electrode driver input
rload    out      vret     10k
vret     vret     0        0.9
cload    out      0        20p

* Injection at the inverting input, by voltage in series and by current into
* inn, so that the loop gain counts the load of the pair's gate on the network.
vz       fb       inn      dc 0 ac 0
iinj     0        inn      dc 0 ac 0

.control
set num_threads=1

* ==============================================================================
* Loop gain
* ==============================================================================

save v(fb) v(inn) i(vz)
alter @vz[acmag] = 1
ac dec 50 1k 1g
let tv = -v(fb)/v(inn)
set voltage_plot = $curplot

alter @vz[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let ti = -i(vz)/(1 + i(vz))
let tv = {$voltage_plot}.tv

* Middlebrook's combination of the two injections
let loop      = (tv*ti - 1)/(tv + ti + 2)
let loop_db   = db(loop)
let loop_deg  = 180/pi*cph(loop)

* A failed meas keeps the old value, so each one starts from a value it can
* never return.
let crossing  = -1
let phase_ugf = 999
let gain_1mhz = -999
meas ac crossing  when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=crossing
meas ac gain_1mhz find loop_db at=1e6
if crossing < 0
  echo "buffer_loop: no unity-gain crossing"
  quit 1
end
if phase_ugf > 360
  echo "buffer_loop: no phase at the crossing"
  quit 1
end
if gain_1mhz < -900
  echo "buffer_loop: no loop gain at 1 MHz"
  quit 1
end

let phase_margin = 180 + phase_ugf
let unity_mhz    = crossing/1e6
echo "phase_margin_deg = $&phase_margin"
echo "loop_gain_1mhz_db = $&gain_1mhz"
echo "unity_gain_mhz = $&unity_mhz"

* ==============================================================================
* Closed loop at 1 MHz
* ==============================================================================

* Both injections are zero again, so the loop is closed for the transient.
alter @iinj[acmag] = 0

save v(out) v(inp) i(vsense)
tran 1n 20u 10u 1n

let idd       = -1
let out_pp    = -1
let inp_pp    = -1
meas tran idd    avg i(vsense) from=10u to=20u
meas tran out_pp pp  v(out)    from=10u to=20u
meas tran inp_pp pp  v(inp)    from=10u to=20u
if idd < 0
  echo "buffer_loop: no supply current"
  quit 1
end
if out_pp < 0
  echo "buffer_loop: no output swing"
  quit 1
end
if inp_pp < 0
  echo "buffer_loop: no input swing"
  quit 1
end

let idd_ua = idd*1e6
let gain   = out_pp/inp_pp
echo "idd_ua = $&idd_ua"
echo "closed_loop_gain = $&gain"

* harmonics over ten whole periods
linearize v(out)
let swing  = v(out) - mean(v(out))
let phase  = 2*pi*1e6*time
let cosine = mean(swing*cos(phase))
let sine   = mean(swing*sin(phase))
let fund   = 2*sqrt(cosine*cosine + sine*sine)
let spurs  = 0
let order  = 2
while order <= 7
  let cosine = mean(swing*cos(order*phase))
  let sine   = mean(swing*sin(order*phase))
  let spurs  = spurs + 4*(cosine*cosine + sine*sine)
  let order  = order + 1
end

let thd = db(sqrt(spurs)/fund)
echo "thd_dbc = $&thd"
.endc

.end
