bank: capacitance of each trim bank at every frequency code
* ------------------------------------------------------------------------------
* bank.sp   trim bank capacitance, residual and steps
* ------------------------------------------------------------------------------

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN high, FTRIM stepped by the loop below, ATRIM 4
ven      ensrc    0        {vdd}
ren      ensrc    en       1k
vf5      f5src    0        0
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
* Bias and core midrail
* ==============================================================================

xbias    vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+        i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xvm      vdd 0 vmid vm vm i_vm t_vm vcn vcp midrail
cwvm     vm       0        100f

* references of the blocks left out
xls1     i_s1   i_s1   0 0 sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlts1    t_s1   t_s1   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls2     i_s2   i_s2   0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlts2    t_s2   t_s2   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls3     i_s3   i_s3   0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlts3    t_s3   t_s3   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvmb    i_vmb  i_vmb  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltvmb   t_vmb  t_vmb  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf    i_buf  i_buf  0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Integrator pair with both states held
* ==============================================================================

* Each state is held at the midrail input by its own source, which carries the
* AC drive of one run and is the AC ground of the other.
vstate1  v1       0        dc {vmid} ac 0
vstate2  v2       0        dc {vmid} ac 0

* rn1, rc2 and rc3 are left on their resistors to VM, as no section drives them
xdut vdd 0 vm v1 v2 en f5 f4 f3 f2 f1 f0 i_int1 t_int1 i_int2 t_int2 vcn vcp
+ rn1 rc2 rc3 x1 x1 x2 x2 int_pair

* lone unit, the same MIM as every bank unit
vunit    unit     0        dc {vmid} ac 0
xunit    unit 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1

.control
set num_threads=1

* Capacitance is Im(I)/(2 pi f V) at 100 kHz with the other state held, so no Z
* current reaches the driven state. On V1, R2's current is taken out as V2's
* source sees it through integrator 2's Z, because the X follower's inductive
* output gives it an imaginary part worth about -170 fF at every frequency.
let freq = 1e5

setplot new
set store = $curplot
let logic = @vdd[dc]
let cap1  = vector(64)*0 - 1
let cap2  = vector(64)*0 - 1
let unit  = -1

* ==============================================================================
* Code sweep
* ==============================================================================

let code = 0
while code < 64
  let rest = code
  let bit = floor(rest/32)
  let rest = rest - 32*bit
  alter @vf5[dc] = $&bit*$&logic
  let bit = floor(rest/16)
  let rest = rest - 16*bit
  alter @vf4[dc] = $&bit*$&logic
  let bit = floor(rest/8)
  let rest = rest - 8*bit
  alter @vf3[dc] = $&bit*$&logic
  let bit = floor(rest/4)
  let rest = rest - 4*bit
  alter @vf2[dc] = $&bit*$&logic
  let bit = floor(rest/2)
  let rest = rest - 2*bit
  alter @vf1[dc] = $&bit*$&logic
  alter @vf0[dc] = $&rest*$&logic

  * first state driven, second held
  alter @vstate1[acmag] = 1
  alter @vstate2[acmag] = 0
  alter @vunit[acmag]   = 1
  ac lin 1 $&freq $&freq
  let drive = -imag(i(vstate1) - i(vstate2))/(2*pi*real(frequency))
  let lone  = -imag(i(vunit))/(2*pi*real(frequency))
  set run_plot = $curplot
  setplot $store
  let cap1[code] = {$run_plot}.drive
  let unit = {$run_plot}.lone
  destroy $run_plot

  * second state driven, first held
  alter @vstate1[acmag] = 0
  alter @vstate2[acmag] = 1
  alter @vunit[acmag]   = 0
  ac lin 1 $&freq $&freq
  let drive = -imag(i(vstate2))/(2*pi*real(frequency))
  set run_plot = $curplot
  setplot $store
  let cap2[code] = {$run_plot}.drive
  destroy $run_plot

  if cap1[code] <= 0
    echo "bank: no capacitance on the first state at code $&code"
    quit 1
  end
  if cap2[code] <= 0
    echo "bank: no capacitance on the second state at code $&code"
    quit 1
  end
  let code = code + 1
end

if unit <= 0
  echo "bank: no capacitance of the lone unit"
  quit 1
end

* ==============================================================================
* Figures
* ==============================================================================

let step1  = (cap1[63] - cap1[0])/63
let step2  = (cap2[63] - cap2[0])/63
if step1 <= 0
  echo "bank: first bank does not grow with the code"
  quit 1
end
if step2 <= 0
  echo "bank: second bank does not grow with the code"
  quit 1
end

let steps1 = cap1[1,63] - cap1[0,62]
let steps2 = cap2[1,63] - cap2[0,62]
let msb1   = (cap1[32] - cap1[31])/step1
let msb2   = (cap2[32] - cap2[31])/step2
let msb    = msb1
if msb2 < msb1
  let msb = msb2
end

let unit_ff          = 1e15*unit
let bank1_c0_ff      = 1e15*cap1[0]
let bank1_c63_ff     = 1e15*cap1[63]
let bank1_step_ff    = 1e15*step1
let bank1_c0_steps   = cap1[0]/step1
let bank1_c32_steps  = cap1[32]/step1
let bank1_msb_step   = msb1
let bank1_least_step = vecmin(steps1)/step1
let bank2_c0_ff      = 1e15*cap2[0]
let bank2_c63_ff     = 1e15*cap2[63]
let bank2_step_ff    = 1e15*step2
let bank2_c0_steps   = cap2[0]/step2
let bank2_c32_steps  = cap2[32]/step2
let bank2_msb_step   = msb2
let bank2_least_step = vecmin(steps2)/step2
echo "unit_ff = $&unit_ff"
echo "bank1_c0_ff = $&bank1_c0_ff"
echo "bank1_c63_ff = $&bank1_c63_ff"
echo "bank1_step_ff = $&bank1_step_ff"
echo "bank1_c0_over_step = $&bank1_c0_steps"
echo "bank1_c32_over_step = $&bank1_c32_steps"
echo "bank1_msb_step_ratio = $&bank1_msb_step"
echo "bank1_least_step_ratio = $&bank1_least_step"
echo "bank2_c0_ff = $&bank2_c0_ff"
echo "bank2_c63_ff = $&bank2_c63_ff"
echo "bank2_step_ff = $&bank2_step_ff"
echo "bank2_c0_over_step = $&bank2_c0_steps"
echo "bank2_c32_over_step = $&bank2_c32_steps"
echo "bank2_msb_step_ratio = $&bank2_msb_step"
echo "bank2_least_step_ratio = $&bank2_least_step"
echo "msb_step_ratio = $&msb"

* residual of an off unit, from each bit alone against code 0
let rho1_hi = -1
let rho1_lo = 1
let rho2_hi = -1
let rho2_lo = 1
let bit = 0
while bit < 6
  let weight = 2^bit
  let rho1 = 1 - (cap1[weight] - cap1[0])/(weight*unit)
  let rho2 = 1 - (cap2[weight] - cap2[0])/(weight*unit)
  let rho1_pct = 100*rho1
  let rho2_pct = 100*rho2
  let bit1_ff  = 1e15*(cap1[weight] - cap1[0])
  let bit2_ff  = 1e15*(cap2[weight] - cap2[0])
  set bit_name = "$&bit"
  echo "bank1_bit{$bit_name}_ff = $&bit1_ff"
  echo "bank2_bit{$bit_name}_ff = $&bit2_ff"
  echo "bank1_rho{$bit_name}_pct = $&rho1_pct"
  echo "bank2_rho{$bit_name}_pct = $&rho2_pct"
  if rho1 > rho1_hi
    let rho1_hi = rho1
  end
  if rho1 < rho1_lo
    let rho1_lo = rho1
  end
  if rho2 > rho2_hi
    let rho2_hi = rho2
  end
  if rho2 < rho2_lo
    let rho2_lo = rho2
  end
  let bit = bit + 1
end
* Equal units leave only solver noise in the spread, so it is rounded to 1e-4 %.
let bank1_rho_spread = floor(1e6*(rho1_hi - rho1_lo) + 0.5)/1e4
let bank2_rho_spread = floor(1e6*(rho2_hi - rho2_lo) + 0.5)/1e4
echo "bank1_rho_spread_pct = $&bank1_rho_spread"
echo "bank2_rho_spread_pct = $&bank2_rho_spread"

* worst of both banks
let rho_max_pct = 100*rho1_hi
if rho2_hi > rho1_hi
  let rho_max_pct = 100*rho2_hi
end
let rho_spread_pct = bank1_rho_spread
if bank2_rho_spread > bank1_rho_spread
  let rho_spread_pct = bank2_rho_spread
end
let least_step_ratio = bank1_least_step
if bank2_least_step < bank1_least_step
  let least_step_ratio = bank2_least_step
end
echo "rho_max_pct = $&rho_max_pct"
echo "rho_spread_pct = $&rho_spread_pct"
echo "least_step_ratio = $&least_step_ratio"
.endc

.end
