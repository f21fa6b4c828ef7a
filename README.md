# titratedsine

titratedsine is a trimmed 1.000 MHz sine source on SKY130 for the electrode
current driver of a wearable bioimpedance chip. It is a Van der Pol-type
limit-cycle oscillator built by the state-variable method. Two CCII+
integrators stand in for the L and C of a parallel tank, and a piecewise-linear
negative conductor of three CCII+ sections sets the limit cycle on the first
state V1. The breakpoints of that conductor, a clipped current times a
res_high_po resistor, set the amplitude, so neither the rails nor the device
curves do. The second state V2 is buffered with a gain of 2.5 into
10 kOhm and 20 pF about the 0.9 V midrail.

The design follows "High-Frequency Nonlinear Periodic Oscillator Using CCIIs"
(H. de León Hidalgo and A. Díaz Sánchez, title in translation from Spanish,
sections 2 and 3). The CCII+ of the core is that of "A Simple CMOS CCII+"
(G. Palmisano and G. Palumbo, IEICE Trans. Fundamentals, 1998).

## 1. Block diagram

The signal path is shown below. Every resistor of the core returns to VM.

```
VMID ---[midrail follower]---> VM               IBIAS ---[bias]---> CCII+ currents, cascode gates
                                                ATRIM[2:0] ---------> Ic of S2 and S3

      +------------ integrator 1 (CCII+, R1, C1 bank) <-------------+
      | Z                                                           | Y
      v                                                             |
     V1 ---> integrator 2 (CCII+, R2, C2 bank) ---> V2 -------------+---[buffer x2.5]---> OUT
      ^                                             ^
      +--- conductor S1 (linear), S2 (clips below -E), S3 (clips above +E)
      +--- hold to VM - 5 mV while EN is low ------ V2 held to VM
FTRIM[5:0] switches both capacitor banks alike.
```

The blocks below are each one file. Each leaf is drawn in xschem, and its
netlist is made by `make netlists`.

| Block | Source | Contents |
|---|---|---|
| ccii | xschem/ccii.sch | class-A CCII+, nfet_01v8_lvt pair, PMOS X driver, cascoded Z; both integrators and S1 |
| clip_sink | xschem/clip_sink.sch | S2: CCII+ with its X stage at 4 Ic into Rc/4 and a 1:4 Z copy, X sinking clipped, and a gain-node clamp |
| clip_source | xschem/clip_source.sch | S3: the same pair, density and clamp, NMOS X driver against a 4 Ic source, X sourcing clipped |
| midrail | xschem/midrail.sch | core midrail follower, the CCII+ voltage path with a short X driver and no Z |
| midrail_buffer | xschem/midrail_buffer.sch | the buffer's midrail follower, as midrail with a larger compensation capacitor for its light load |
| bias | xschem/bias.sch | cascoded mirrors from IBIAS, Ic from a divider of units of one size with its ATRIM bits, and a constant-gm reference for both integrators' tails |
| trim_switch | xschem/trim_switch.sch | switch at one bank unit's bottom plate |
| out_buffer | xschem/out_buffer.sch | two-stage Miller amplifier, gain 2.5 by res_high_po, class-A output |
| int_pair | spice/int_pair.spice, layout/int_pair.tcl | both integrators, both 6-bit banks, hold gates and divider, and the resistor array (netlist typed out by tools/mkintpair.py); the drawn core |
| conductor | spice/conductor.spice | sections S1, S2 and S3, each with its own Z and X sense pins |
| titratedsine | spice/titratedsine.spice | top level with both midrail followers, bias, int_pair, conductor and buffer |

int_pair is drawn by one Magic script with the kit's device generators (`make
layout`). Both banks share one common-centroid array of 4.8 um MIM units in a
ring of dummies, R1, R2, RN1, Rc2 and Rc3 share one interdigitated array of
res_high_po_1p41 units with dummies, and the two integrators are drawn alike.
Every bench of the macro simulates int_pair from its extracted layout.

![int_pair layout](doc/int_pair_layout.png)

## 2. Results

The table below gives each row of the specification and the project's own
rows from the `signoff run signoff/titratedsine.toml` of one clean-clone
.ci/run on this design. int_pair is simulated from its extracted layout
(Magic, capacitance), and the leaves from their schematics with estimated wire
loads. No figure comes from a model. The frequency rows are at 1.8 V and 27 C
at the corner's process. The codes are trimmed at 1.8 V and 27 C and then
held. freq_drift is the worst of 1.62 V and 1.98 V at 0 C and 70 C, and the
other held rows are at the corner's own supply and temperature (1.8 V and
27 C, 1.62 V and 0 C, 1.98 V and 70 C).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| freq_trimmed (MHz) | 0.99 to 1.01 | 0.9989 | 1.0050 | 0.9975 | trim |
| freq_trimmed_mismatch, 10 samples (MHz) | 0.99 to 1.01 | 0.9962 to 1.0039 | | | trim |
| freq_drift, worst point (%) | -6 to 6 | -2.69 | -2.73 | -2.76 | held |
| amplitude (mV) | 200 to 300 | 243.1 | 246.6 | 251.1 | held |
| thd (dBc) | at most -30 | -40.56 | -40.53 | -40.48 | held |
| thd_stretch (dBc), stretch | at most -40 | -40.56 | -40.53 | -40.48 | held |
| startup (us) | at most 20 | 8.07 | 7.76 | 8.75 | held |
| supply_current (uA) | at most 650 | 532.9 | | | supply |
| oscillation_typical (%) | at most 0.1 | below 0.001 | | | osc |
| limit_cycle (%) | at most 1 | 0.046 | 0.0064 | 0.45 | osc |
| hold_offset (mV) | -6 to -4 | -4.92 | -5.11 | -4.92 | hold |
| buffer_stability (deg) | at least 45 | 70.7 | 79.3 | 64.7 | buffer_loop |
| ccii_stability (deg) | at least 45 | 51.9 | 52.9 | 50.7 | ccii_loop |
| model_agreement, trim_monotonic, trim_step_stretch | | not built | not built | not built | model |
| sigma_omega (project) | 0.07 to 0.11 | 0.084 | 0.085 | 0.079 | osc |
| a_over_e (project) | 2.21 to 2.81 | 2.56 | 2.53 | 2.62 | osc |
| s3_breakpoint (project) | 0.9 to 1.1 | 0.988 | 0.985 | 0.996 | osc |
| section_conductance (project) | at least 0.97 | 0.990 | 0.993 | 0.985 | conductor |
| outer_slope_match (project) | 0.98 to 1.02 | 0.947, missed | 0.967, missed | 0.902, missed | conductor |
| clip_level_match (project) | 0.98 to 1.02 | 1.002 | 1.000 | 1.010 | conductor |
| s2_offset, s3_offset (project, mV) | -0.5 to 0.5 | 0.03, -0.02 | -0.04, 0.04 | 0.15, -0.06 | ccii_loop |
| release_injection_v1, v2 (project, mV) | -0.5 to 0.5 | -0.21, -0.33 | -0.15, -0.24 | -0.28, -0.49 | retrim |
| retrim_startup (project, us) | at most 20 | 8.57 | 10.94 | 7.19 | retrim |
| atrim_table (project, %) | at most 1 | 0.14 | 0.15 | 0.51 | bias |
| reference_start (project) | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | bias |
| equilibrium_sigma (project, mV), 10 samples | at most 1 | 3.2, missed | | | startup_mismatch |
| startup_samples (project, us), 10 samples | at most 20 | 6.52 to 11.27 | | | startup_mismatch |

The trimmed codes are FTRIM 26, 5 and 58 with ATRIM 4, 3 and 6 at tt, slow
and fast. The untrimmed frequency at FTRIM 32 is 0.941, 0.750 and 1.203 MHz
(osc, at the corner's supply and temperature). The retrim rows and the held
and cleared states of the retrim bench are all met. The V2 release step at
fast (-0.49 mV) lies close to its limit. int_pair's own configuration ends
SIGNOFF PASS (signoff run signoff/int_pair.toml): DRC and LVS pass, the
planted layout fault fails LVS, and on the extracted banks bank_msb_step is
1.007 or more, the largest off-unit residual 2.16 %, its spread between bits
0.74 % and the smallest step 0.97 of the mean. Its area is 98,065 um2.

The plots below come from `make plots` (tools/plot_osc.py, which needs
matplotlib), two runs at tt of this design with the extracted int_pair, FTRIM
26 and ATRIM 4. The first shows OUT from enable, the second the phase portrait
of V1 and V2 from the hold kick and from a start outside the cycle. The small
ripple where V1 rises through -E is S2 returning from clip. Its gain-node
clamp holds the node about 0.08 V below the rail at tt, short of the knee of
its linear range.

![start-up at tt](doc/startup_tt.png)

![phase portrait at tt](doc/phase_tt.png)

Rows not met, and every part not built yet, stand in signoff/pending, which
CI prints.

## 3. Use

On a machine with the tools of section 4, two commands do all the set-up.
The first builds the netlists, draws and extracts int_pair, and runs the whole
oscillator at the typical corner with the production trim, and prints the trim codes, frequency,
amplitude and THD. The second installs the packages that the project uses,
builds everything, runs the unit tests and `signoff run` on each
configuration in signoff/, and prints signoff/pending.

```
make main
.ci/run
```

`make test` is the test command that .ci/run calls once its packages are in
place.

## 4. Tools

The project needs the following tools.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs every bench at every corner and judges the rows |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Magic, Netgen, KLayout | the int_pair layout, its extraction, DRC and LVS, and the layout picture |
| sky130A in $PDK_ROOT | device models (libs.tech/combined) |
| Python 3.11 or later, NumPy, pytest | product code and its tests (matplotlib for `make plots` only) |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending
list, and the macro is not signed off.
