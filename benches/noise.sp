noise: buffer and integrator noise by .noise, with a phase-noise estimate
* ------------------------------------------------------------------------------
* noise.sp   noise densities and phase-noise estimate
* ------------------------------------------------------------------------------

* ==============================================================================
* Sources
* ==============================================================================

vdd      vdd      0        {vdd}

* VMID's 10 kOhm is kept quiet, because the noise of whatever drives VMID
* belongs to the system and the figures are to be the macro's own.
vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid     10k      noisy=0

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* EN high, FTRIM 32, ATRIM 4
ven      ensrc    0        {vdd}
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
* Bias and midrail followers
* ==============================================================================

xbias    vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2
+        i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

xvm      vdd 0 vmid vm  vm  i_vm  t_vm  vcn vcp midrail
xvmb     vdd 0 vmid vmb vmb i_vmb t_vmb vcn vcp midrail_buffer

* conductor references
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
* Poly resistor unit
* ==============================================================================

* one unit of the int_pair array, fed by a quiet current
ipoly    0        poly     dc 1u    ac 0
xpoly    poly     0        0        sky130_fd_pr__res_high_po_1p41 L=12.94 mult=1

* ==============================================================================
* Output buffer on the second state
* ==============================================================================

* V2 is a Z output loaded by its bank, so the buffer sees about 5 pF. The DC
* path is quiet and slow, because the state's own noise is the integrators'
* and is counted on the pair below.
vstate   state    0        dc {vmid} ac 0
rstate   state    inp      1g       noisy=0
cstate   inp      0        5p

xbuf     vdd 0 inp fb fb out vmb i_buf out_buffer

* electrode driver input
rload    out      vret     10k
vret     vret     0        0.9
cload    out      0        20p

* ==============================================================================
* Integrator pair with both states held
* ==============================================================================

vstate1  v1src    0        dc {vmid} ac 0
vsense1  v1src    v1       0
vstate2  v2src    0        dc {vmid} ac 0
vsense2  v2src    v2       0

* rn1, rc2 and rc3 are left on their resistors to VM, as no section drives them
xint     vdd 0 vm v1 v2 en f5 f4 f3 f2 f1 f0 i_int1 t_int1 i_int2 t_int2 vcn vcp
+        rn1 rc2 rc3 x1 x1 x2 x2 int_pair

* .noise takes a voltage output, so each held state's current is read by a
* noiseless current-controlled source of 1 V per A.
hsense1  zout1    0        vsense1  1
hsense2  zout2    0        vsense2  1

.control
set num_threads=1
save v(poly) i(vstate1) i(vstate2) onoise_spectrum onoise_total

setplot new
set store = $curplot
let poly_ratio  = -1
let buffer_1mhz = -1
let buffer_band = -1
let buffer_sum  = -1
let int1_1mhz   = -1
let int2_1mhz   = -1
let int2_10k    = -1
let state_cap   = -1
let conductance = -1

* ==============================================================================
* Poly resistor against 4kTR
* ==============================================================================

op
let absolute = @r.xpoly.x0.rbody[temp] + 273.15
let res      = v(poly)/1u
set run_plot = $curplot
setplot $store
let absolute = {$run_plot}.absolute
let res      = {$run_plot}.res
if absolute <= 0
  echo "noise: no temperature of the poly unit"
  quit 1
end
if res <= 0
  echo "noise: no resistance of the poly unit"
  quit 1
end

* 10 kHz, 100 kHz and 1 MHz
noise v(poly) ipoly dec 1 10k 1meg
setplot previous
let density = onoise_spectrum[2]
set run_plot = $curplot
setplot $store
let poly_ratio = {$run_plot}.density^2/(4*const.boltz*absolute*res)
if poly_ratio <= 0
  echo "noise: no noise from the poly unit"
  quit 1
end

* ==============================================================================
* Output buffer
* ==============================================================================

noise v(out) vstate dec 20 1k 100meg
setplot previous

* 1 MHz point, and 10 kHz to 10 MHz by trapezoids
let power   = onoise_spectrum^2
let at_1mhz = -1
let last    = length(frequency) - 1
let point   = 0
let band    = 0
while point <= last
  if abs(frequency[point]/1e6 - 1) < 1e-3
    let at_1mhz = onoise_spectrum[point]
  end
  if point > 0
    if frequency[point - 1] >= 10k*(1 - 1e-6) & frequency[point] <= 10meg*(1 + 1e-6)
      let step = frequency[point] - frequency[point - 1]
      let band = band + 0.5*(power[point] + power[point - 1])*step
    end
  end
  let point = point + 1
end
set run_plot = $curplot
setplot $store
let buffer_1mhz = {$run_plot}.at_1mhz
let buffer_sum  = sqrt({$run_plot}.band)

* ngspice's own integral over the same band
noise v(out) vstate dec 20 10k 10meg
let total = onoise_total
set run_plot = $curplot
setplot $store
let buffer_band = {$run_plot}.total

if buffer_1mhz <= 0
  echo "noise: no buffer density at 1 MHz"
  quit 1
end
if buffer_sum <= 0
  echo "noise: no buffer noise in 10 kHz to 10 MHz"
  quit 1
end
if buffer_band <= 0
  echo "noise: no integrated buffer noise from ngspice"
  quit 1
end
if abs(buffer_sum/buffer_band - 1) > 0.02
  echo "noise: integrated buffer noise disagrees with ngspice's own total"
  quit 1
end

* ==============================================================================
* Integrators outside the loop
* ==============================================================================

* 10 kHz, 100 kHz and 1 MHz
noise v(zout2) vstate1 dec 1 10k 1meg
setplot previous
let at_1mhz = onoise_spectrum[2]
let at_10k  = onoise_spectrum[0]
set run_plot = $curplot
setplot $store
let int2_1mhz = {$run_plot}.at_1mhz
let int2_10k  = {$run_plot}.at_10k

noise v(zout1) vstate2 dec 1 10k 1meg
setplot previous
let at_1mhz = onoise_spectrum[2]
set run_plot = $curplot
setplot $store
let int1_1mhz = {$run_plot}.at_1mhz

if int2_1mhz <= 0
  echo "noise: no Z noise of integrator 2"
  quit 1
end
if int2_10k <= 0
  echo "noise: no Z noise of integrator 2 at 10 kHz"
  quit 1
end
if int1_1mhz <= 0
  echo "noise: no Z noise of integrator 1"
  quit 1
end

* ==============================================================================
* State capacitance and load conductance
* ==============================================================================

* C of V2 with V1 held, as the bank bench takes it
alter @vstate2[acmag] = 1
ac lin 1 100k 100k
let cap = -imag(i(vstate2))/(2*pi*real(frequency))
set run_plot = $curplot
setplot $store
let state_cap = {$run_plot}.cap
alter @vstate2[acmag] = 0

* G0 is the real part of V1's admittance with V2 held, which is R2 into X2
alter @vstate1[acmag] = 1
ac lin 1 100k 100k
let load = -real(i(vstate1))
set run_plot = $curplot
setplot $store
let conductance = {$run_plot}.load
alter @vstate1[acmag] = 0

if state_cap <= 0
  echo "noise: no capacitance on the second state"
  quit 1
end
if conductance <= 0
  echo "noise: no load conductance on the first state"
  quit 1
end

* ==============================================================================
* Phase noise
* ==============================================================================

* Leeson's form with the tank's Q = omega0 C/G0, the state's peak A and the
* Z noise current in^2 of both integrators at f0, each into its own state:
*   L(df) = 10 log10((in^2/G0^2)/A^2 (f0/(2 Q df))^2)
*         = 10 log10(in^2/(4 A^2 C^2 (2 pi df)^2))
* The second line is the result of "A General Theory of Phase Noise in
* Electrical Oscillators" (A. Hajimiri and T. H. Lee, IEEE J. Solid-State
* Circuits, 1998) for a sinusoidal impulse sensitivity. A = 0.1 V gives
* 250 mV at OUT through the buffer's gain of 2.5. Only the density at f0 is
* used. The integrators' flicker noise, which folds up to the offsets, and
* the conductor's noise are left out, so both figures are optimistic.
let carrier    = 1e6
let amplitude  = 0.1
let tank_q     = 2*pi*carrier*state_cap/conductance
let current2   = int1_1mhz^2 + int2_1mhz^2
let offset     = 10k
let noise_10k  = 10*log10(current2/conductance^2/amplitude^2*(carrier/(2*tank_q*offset))^2)
let offset     = 100k
let noise_100k = 10*log10(current2/conductance^2/amplitude^2*(carrier/(2*tank_q*offset))^2)

* ==============================================================================
* Figures
* ==============================================================================

let temp_c         = absolute - 273.15
let poly_kohm      = res/1k
let out_1mhz_nv    = 1e9*buffer_1mhz
let out_band_uv    = 1e6*buffer_band
let out_sum_uv     = 1e6*buffer_sum
let int_1mhz_pa    = 1e12*int2_1mhz
let int_10k_pa     = 1e12*int2_10k
let int1_1mhz_pa   = 1e12*int1_1mhz
let state_cap_pf   = 1e12*state_cap
let g0_us          = 1e6*conductance
echo "temperature_c = $&temp_c"
echo "poly_unit_kohm = $&poly_kohm"
echo "resistor_noise_ratio = $&poly_ratio"
echo "out_noise_1mhz_nv = $&out_1mhz_nv"
echo "out_noise_10k_10m_uv = $&out_band_uv"
echo "out_noise_10k_10m_sum_uv = $&out_sum_uv"
echo "int_noise_1mhz_pa = $&int_1mhz_pa"
echo "int_noise_10k_pa = $&int_10k_pa"
echo "int1_noise_1mhz_pa = $&int1_1mhz_pa"
echo "state_cap_pf = $&state_cap_pf"
echo "g0_us = $&g0_us"
echo "q_tank = $&tank_q"
echo "phase_noise_10k_dbc = $&noise_10k"
echo "phase_noise_100k_dbc = $&noise_100k"
.endc

.end
