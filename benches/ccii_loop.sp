ccii_loop: CCII+ follower loop gains with their own loads in the macro
* ------------------------------------------------------------------------------
* ccii_loop.sp   CCII+ follower stability and offset
* ------------------------------------------------------------------------------

* ==============================================================================
* Resistor strings
* ==============================================================================

.subckt string_r a b sub
xu0  a   n1  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu1  n1  n2  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu2  n2  n3  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu3  n3  n4  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu4  n4  n5  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu5  n5  n6  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu6  n6  n7  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu7  n7  n8  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu8  n8  n9  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu9  n9  b   sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends string_r

.subckt string_rn1 a b sub
xu0  a   n1  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu1  n1  n2  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu2  n2  n3  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu3  n3  n4  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu4  n4  n5  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu5  n5  n6  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu6  n6  n7  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu7  n7  n8  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu8  n8  n9  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu9  n9  n10 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu10 n10 n11 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu11 n11 n12 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu12 n12 n13 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu13 n13 n14 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu14 n14 n15 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu15 n15 n16 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu16 n16 n17 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu17 n17 n18 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu18 n18 n19 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu19 n19 n20 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu20 n20 n21 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu21 n21 b   sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends string_rn1

.subckt string_rc a b sub
xu0  a   n1  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu1  n1  n2  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu2  n2  n3  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu3  n3  n4  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu4  n4  n5  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu5  n5  n6  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu6  n6  n7  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu7  n7  n8  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu8  n8  n9  sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu9  n9  n10 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu10 n10 n11 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu11 n11 n12 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu12 n12 n13 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu13 n13 n14 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu14 n14 n15 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu15 n15 n16 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu16 n16 n17 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu17 n17 n18 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu18 n18 n19 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu19 n19 n20 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu20 n20 n21 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu21 n21 n22 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu22 n22 n23 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu23 n23 n24 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu24 n24 n25 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu25 n25 n26 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu26 n26 n27 sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
xu27 n27 b   sub sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends string_rc

* hold divider, 1 unit over 179 units
.subckt divider_ten a b sub
xu0  a   n1  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu1  n1  n2  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu2  n2  n3  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu3  n3  n4  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu4  n4  n5  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu5  n5  n6  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu6  n6  n7  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu7  n7  n8  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu8  n8  n9  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu9  n9  b   sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
.ends divider_ten

.subckt divider top tap sub
xtop top tap sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xd0  tap d1  sub divider_ten
xd1  d1  d2  sub divider_ten
xd2  d2  d3  sub divider_ten
xd3  d3  d4  sub divider_ten
xd4  d4  d5  sub divider_ten
xd5  d5  d6  sub divider_ten
xd6  d6  d7  sub divider_ten
xd7  d7  d8  sub divider_ten
xd8  d8  d9  sub divider_ten
xd9  d9  d10 sub divider_ten
xd10 d10 d11 sub divider_ten
xd11 d11 d12 sub divider_ten
xd12 d12 d13 sub divider_ten
xd13 d13 d14 sub divider_ten
xd14 d14 d15 sub divider_ten
xd15 d15 d16 sub divider_ten
xd16 d16 d17 sub divider_ten
xu0  d17 e1  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu1  e1  e2  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu2  e2  e3  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu3  e3  e4  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu4  e4  e5  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu5  e5  e6  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu6  e6  e7  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu7  e7  e8  sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
xu8  e8  sub sub sky130_fd_pr__res_high_po W=2 L=5.3 mult=1 m=1
.ends divider

* state node, bank and wire, held at midrail through 10 kOhm
.subckt state_node node hold sub
rhold node hold 10k
xbank node sub  sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
cwire node sub  150f
.ends state_node

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdd      vdd      0        {vdd}

ibias    0        ibias    {ibias}
rbias    ibias    0        10meg
cbias    ibias    0        1p

* ATRIM code 4
va2      a2src    0        {vdd}
ra2      a2src    a2       1k
va1      a1src    0        0
ra1      a1src    a1       1k
va0      a0src    0        0
ra0      a0src    a0       1k

xbias vdd 0 ibias a2 a1 a0 vcn vcp i_int1 t_int1 i_int2 t_int2 i_s1 t_s1 i_s2 t_s2
+ i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

cwvcn    vcn      0        50f
cwvcp    vcp      0        50f

* output buffer reference
xmbuf    i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ==============================================================================
* Midrail and states
* ==============================================================================

* Every follower except the two midrail ones returns its resistors to an ideal
* midrail, so its loop stays apart from the midrail follower's.
vrail    mid      0        {vmid}

vvmid    vmidsrc  0        {vmid}
rvmid    vmidsrc  vmid_vm  10k
rvmidb   vmidsrc  vmid_vmb 10k

xv2_int1 v2_int1  mid 0    state_node
xv1_int1 v1_int1  mid 0    state_node
xv1_int2 v1_int2  mid 0    state_node
xv2_int2 v2_int2  mid 0    state_node
xv1_s1   v1_s1    mid 0    state_node
xv1_s2   v1_s2    mid 0    state_node
xv1_s3   v1_s3    mid 0    state_node

* ==============================================================================
* Integrators
* ==============================================================================

* integrator 1, R1 to midrail
xi1      vdd 0 v2_int1 x_int1 xs_int1 v1_int1 i_int1 t_int1 vcn vcp ccii
xr1      x_int1   mid  0   string_r
cwx1     x_int1   0        20f

* integrator 2, R2 from V1
xi2      vdd 0 mid x_int2 xs_int2 v2_int2 i_int2 t_int2 vcn vcp ccii
xr2      v1_int2  x_int2 0 string_r
cwx2     x_int2   0        20f

* ==============================================================================
* Conductor sections
* ==============================================================================

xs1      vdd 0 v1_s1 x_s1 xs_s1 v1_s1 i_s1 t_s1 vcn vcp ccii
xrn1     x_s1     mid  0   string_rn1
cwrn1    x_s1     0        15f

xs2      vdd 0 v1_s2 x_s2 xs_s2 v1_s2 i_s2 t_s2 vcn vcp ccii
xrc2     x_s2     mid  0   string_rc
cwrc2    x_s2     0        15f

xs3      vdd 0 v1_s3 x_s3 xs_s3 v1_s3 i_s3 t_s3 vcn vcp ccii_nx
xrc3     x_s3     mid  0   string_rc
cwrc3    x_s3     0        15f

* ==============================================================================
* Midrail followers
* ==============================================================================

* core midrail, every resistor return and the hold divider
xvm      vdd 0 vmid_vm x_vm xs_vm i_vm t_vm vcn vcp midrail
xvmr1    mid      x_vm 0   string_r
xvmrn1   mid      x_vm 0   string_rn1
xvmrc2   mid      x_vm 0   string_rc
xvmrc3   mid      x_vm 0   string_rc
xvmhold  x_vm     vh   0   divider
cwvh     vh       0        20f
cwvm     x_vm     0        100f

* buffer midrail, Rg to the buffer's feedback node
xvmb     vdd 0 vmid_vmb x_vmb xs_vmb i_vmb t_vmb vcn vcp midrail
xrg1     mid      g1   0   sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
xrg2     g1       x_vmb 0  sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
cwvmb    x_vmb    0        30f

* ==============================================================================
* Loop breaks
* ==============================================================================

lint1    x_int1   xs_int1  1g
cint1    xs_int1  acint1   1
vacint1  acint1   0        dc 0 ac 1

lint2    x_int2   xs_int2  1g
cint2    xs_int2  acint2   1
vacint2  acint2   0        dc 0 ac 1

ls1      x_s1     xs_s1    1g
cs1      xs_s1    acs1     1
vacs1    acs1     0        dc 0 ac 1

ls2      x_s2     xs_s2    1g
cs2      xs_s2    acs2     1
vacs2    acs2     0        dc 0 ac 1

ls3      x_s3     xs_s3    1g
cs3      xs_s3    acs3     1
vacs3    acs3     0        dc 0 ac 1

lvm      x_vm     xs_vm    1g
cvm      xs_vm    acvm     1
vacvm    acvm     0        dc 0 ac 1

lvmb     x_vmb    xs_vmb   1g
cvmb     xs_vmb   acvmb    1
vacvmb   acvmb    0        dc 0 ac 1

.control
set num_threads=1

save v(x_int1) v(v2_int1) v(x_int2) v(mid) v(x_s1) v(v1_s1) v(x_s2) v(v1_s2)
+ v(x_s3) v(v1_s3) v(x_vm) v(vmid_vm) v(x_vmb) v(vmid_vmb)
+ v(xs_int1) v(xs_int2) v(xs_s1) v(xs_s2) v(xs_s3) v(xs_vm) v(xs_vmb)

* ==============================================================================
* X-Y offsets
* ==============================================================================

op
let offset_int1 = 1e3*(v(x_int1) - v(v2_int1))
let offset_int2 = 1e3*(v(x_int2) - v(mid))
let offset_s1   = 1e3*(v(x_s1)   - v(v1_s1))
let offset_s2   = 1e3*(v(x_s2)   - v(v1_s2))
let offset_s3   = 1e3*(v(x_s3)   - v(v1_s3))
let offset_vm   = 1e3*(v(x_vm)   - v(vmid_vm))
let offset_vmb  = 1e3*(v(x_vmb)  - v(vmid_vmb))
foreach name int1 int2 s1 s2 s3 vm vmb
  let offset = offset_{$name}
  echo "offset_{$name}_mv = $&offset"
end

* ==============================================================================
* Loop gains
* ==============================================================================

* The breaks share the bias and cascode lines, and driving all of them at once
* moves a margin by up to 1 degree, so each break is driven alone.
set worst = 999
foreach name int1 int2 s1 s2 s3 vm vmb
  foreach other int1 int2 s1 s2 s3 vm vmb
    alter vac{$other} acmag=0
  end
  alter vac{$name} acmag=1
  ac dec 50 1k 10g

  let loop      = -v(x_{$name})/v(xs_{$name})
  let loop_db   = db(loop)
  let loop_deg  = 180/pi*cph(loop)

  * A failed meas keeps the old value, so each starts from one it can't return.
  let crossing  = -1
  let phase_ugf = 999
  meas ac crossing  when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=crossing
  if crossing < 0
    echo "ccii_loop: no unity-gain crossing for $name"
    quit 1
  end
  if phase_ugf > 360
    echo "ccii_loop: no phase at the crossing for $name"
    quit 1
  end

  let margin    = 180 + phase_ugf
  let unity_mhz = crossing/1e6
  echo "pm_{$name}_deg = $&margin"
  echo "ugf_{$name}_mhz = $&unity_mhz"
  if margin < $worst
    set worst = $&margin
  end
end

echo "phase_margin_deg = $worst"
.endc

.end
