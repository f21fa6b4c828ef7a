* ------------------------------------------------------------------------------
* titratedsine.spice   top level of the trimmed sine macro
* ------------------------------------------------------------------------------

.subckt titratedsine VDD VSS VMID IBIAS EN FTRIM5 FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ ATRIM2 ATRIM1 ATRIM0 OUT

* ==============================================================================
* Midrail followers
* ==============================================================================

* core midrail, returns every resistor and the hold divider
xvm  VDD VSS VMID vm  vm  i_vm  t_vm  vcn vcp midrail
* buffer midrail, keeps the gain network's signal current off the core
xvmb VDD VSS VMID vmb vmb i_vmb t_vmb vcn vcp midrail_buffer

* ==============================================================================
* Bias
* ==============================================================================

xbias VDD VSS IBIAS ATRIM2 ATRIM1 ATRIM0 vcn vcp i_int1 t_int1 i_int2 t_int2
+ i_s1 t_s1 i_s2 t_s2 i_s3 t_s3 i_vm t_vm i_vmb t_vmb i_buf bias

* ==============================================================================
* Core
* ==============================================================================

* each integrator's X sense joins its X here
xint VDD VSS vm v1 v2 EN FTRIM5 FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ i_int1 t_int1 i_int2 t_int2 vcn vcp rn1 rc2 rc3 x1 x1 x2 x2 int_pair

* each section's Z joins V1 and its X sense joins X here
xcond VDD VSS v1 v1 v1 v1 rn1 rc2 rc3 rn1 rc2 rc3 i_s1 t_s1 i_s2 t_s2 i_s3 t_s3
+ vcn vcp conductor

* ==============================================================================
* Output buffer
* ==============================================================================

* inn is closed onto fb here, so the loop bench can break it
xbuf VDD VSS v2 fb fb OUT vmb i_buf out_buffer

* ==============================================================================
* Wire load estimates
* ==============================================================================

cwvm   vm   VSS 100f
cwvmb  vmb  VSS 30f
cwvcn  vcn  VSS 50f
cwvcp  vcp  VSS 50f
cwout  OUT  VSS 30f

.ends titratedsine
