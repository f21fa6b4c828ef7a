* ------------------------------------------------------------------------------
* conductor.spice   piecewise-linear negative conductor on V1
* ------------------------------------------------------------------------------
* RN1, Rc2 and Rc3 are drawn in int_pair's resistor array and reached on rn1,
* rc2 and rc3, because they must match R2. Each section's Z output and X sense
* have their own pins, joined to V1 and to X above, so that benches can measure
* one section's current and break one section's loop in place.

.subckt conductor vdd vss v1 z1 z2 z3 rn1 rc2 rc3 xs1 xs2 xs3 ib1 it1 ib2 it2 ib3 it3
+ vcn vcp

* ==============================================================================
* Sections
* ==============================================================================

* S1, linear over the whole swing
xs1 vdd vss v1 rn1 xs1 z1 ib1 it1 vcn vcp ccii

* S2, X sinking clipped at 4 Ic into Rc/4 below -E
xs2 vdd vss v1 rc2 xs2 z2 ib2 it2 vcn vcp clip_sink

* S3, X sourcing clipped at 4 Ic into Rc/4 above +E
xs3 vdd vss v1 rc3 xs3 z3 ib3 it3 vcn vcp clip_source

* ==============================================================================
* Wire load estimates
* ==============================================================================

cwrn1 rn1 vss 15f
cwrc2 rc2 vss 15f
cwrc3 rc3 vss 15f

.ends conductor
