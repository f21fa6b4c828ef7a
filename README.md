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

## 2. Results

The table below gives every row of the specification and of the project
with its limit and the worst figure at each corner: tt (1.8 V, 27 C), slow
(ss, resistors and capacitors high, 1.62 V, 0 C) and fast (ff, resistors and
capacitors low, 1.98 V, 70 C). A row judged at several supply and temperature
points gives its worst point, and a row over the ten fixed-seed mismatch
samples at tt gives their range or the statistic named. int_pair is
simulated from its extracted layout and every other block from its
schematic with estimated wire loads. The model rows compare the Verilog-A
model with those transistors. Stretch rows are printed and gate nothing. The
rows marked missed stand in signoff/pending with their reasons, and
equilibrium_sigma is out of reach on three recorded attempts.

| Row | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| freq_trimmed (MHz) | 0.99 to 1.01 | 1.005 | 1 | 1 | int_pair extracted, other blocks schematic | trim |
| freq_trimmed_mismatch (MHz), 10 samples | 0.99 to 1.01 | 0.9991 to 1.004 |  |  | int_pair extracted, other blocks schematic | trim |
| freq_drift (%) | -6 to 6 | -2.802 | -2.821 | -2.89 | int_pair extracted, other blocks schematic | held |
| amplitude (mV) | 200 to 300 | 242.5 | 243 | 255.5 | int_pair extracted, other blocks schematic | held |
| thd (dBc) | at most -30 | -40.88 | -40.88 | -40.67 | int_pair extracted, other blocks schematic | held |
| thd_stretch (dBc), stretch | at most -40 | -40.88 | -40.88 | -40.67 | int_pair extracted, other blocks schematic | held |
| startup (us) | at most 20 | 8.074 | 7.789 | 8.796 | int_pair extracted, other blocks schematic | held |
| supply_current (uA) | at most 650 | 535.6 |  |  | int_pair extracted, other blocks schematic | supply |
| oscillation_typical (%) | at most 0.1 | 6.355e-13 |  |  | int_pair extracted, other blocks schematic | osc |
| limit_cycle (%) | at most 1 | 0.04277 | 0.006659 | 0.3992 | int_pair extracted, other blocks schematic | osc |
| hold_offset (mV) | -6 to -4 | -4.941 | -5.156 | -4.939 | int_pair extracted, other blocks schematic | hold |
| buffer_stability (deg) | at least 45 | 70.66 | 79.26 | 64.74 | int_pair extracted, other blocks schematic | buffer_loop |
| ccii_stability (deg) | at least 45 | 48.32 | 45.98 | 50.36 | int_pair extracted, other blocks schematic | ccii_loop |
| model_agreement (%) | -2 to 2 | 0.5898 | 0.8371 | 0.4309 | model against transistors (int_pair extracted, other blocks schematic) | model |
| trim_monotonic | at least 1 | 1 | 1 | 1 | model against transistors (int_pair extracted, other blocks schematic) | model |
| trim_step_stretch (%), stretch | at most 1.5 | 1.38 | 1.432 | 1.315 | model against transistors (int_pair extracted, other blocks schematic) | model |
| sigma_omega | 0.07 to 0.11 | 0.08104 | 0.0827 | 0.07616 | int_pair extracted, other blocks schematic | osc |
| a_over_e | 2.21 to 2.81 | 2.495 | 2.465 | 2.53 | int_pair extracted, other blocks schematic | osc |
| s3_breakpoint | 0.9 to 1.1 | 0.9876 | 0.9861 | 0.9862 | int_pair extracted, other blocks schematic | osc |
| section_conductance | at least 0.97 | 0.9911 | 0.9932 | 0.9871 | int_pair extracted, other blocks schematic | conductor |
| outer_slope_match | 0.98 to 1.02 | 0.9461, missed | 0.9662, missed | 0.9014, missed | int_pair extracted, other blocks schematic | conductor |
| midrail_impedance (Ohm) | at most 50 | 720.7, missed | 748.4, missed | 732.8, missed | int_pair extracted, other blocks schematic | conductor |
| clip_level_samples, 10 samples | 0.97 to 1.03 | 0.9808 to 1.01 |  |  | int_pair extracted, other blocks schematic | conductor |
| clip_level_match | 0.98 to 1.02 | 0.9994 | 0.9987 | 0.9999 | int_pair extracted, other blocks schematic | conductor |
| s2_offset (mV) | -0.5 to 0.5 | 0.007661 | -0.07454 | 0.1364 | int_pair extracted, other blocks schematic | ccii_loop |
| s3_offset (mV) | -0.5 to 0.5 | 0.002436 | 0.07506 | -0.0607 | int_pair extracted, other blocks schematic | ccii_loop |
| atrim_table (%) | 0 to 1 | 0.05738 | 0.08742 | 0.1653 | int_pair extracted, other blocks schematic | bias |
| reference_start | 0.99 to 1.01 | 1 | 1 | 1 | int_pair extracted, other blocks schematic | bias |
| release_injection_v1 (mV) | -0.5 to 0.5 | -0.2192 | -0.1696 | -0.2805 | int_pair extracted, other blocks schematic | retrim |
| release_injection_v2 (mV) | -0.5 to 0.5 | -0.3018 | -0.2315 | -0.3646 | int_pair extracted, other blocks schematic | retrim |
| retrim_held_v1 (mV) | -0.1 to 0.1 | 0 | 0.0001 | 0.0005 | int_pair extracted, other blocks schematic | retrim |
| retrim_held_v2 (mV) | -0.1 to 0.1 | 0.0003 | -0.0001 | 0.0021 | int_pair extracted, other blocks schematic | retrim |
| retrim_startup (us) | at most 20 | 8.656 | 11.02 | 7.201 | int_pair extracted, other blocks schematic | retrim |
| retrim_clean_start | 0 to 0 | 0 | 0 | 0 | int_pair extracted, other blocks schematic | retrim |
| equilibrium_sigma (mV), out of reach, 10 samples, sigma | at most 1 | 3.947, missed |  |  | int_pair extracted, other blocks schematic | startup_mismatch |
| peak_nominal_spread, 10 samples, sigma/mean | at most 0.07 | 0.08039, missed |  |  | int_pair extracted, other blocks schematic | trim |
| amplitude_samples (mV), 10 samples | 206 to 290 | 242.6 to 265.2 |  |  | int_pair extracted, other blocks schematic | trim |
| thd_samples_stretch (dBc), stretch, 10 samples | at most -40 | -42.28 to -37.92, missed |  |  | int_pair extracted, other blocks schematic | trim |
| startup_samples (us), 10 samples | at most 20 | 6.283 to 10.76 |  |  | int_pair extracted, other blocks schematic | startup_mismatch |
| poly_noise | 0.9 to 1.1 | 1 | 1 | 1 | int_pair extracted, other blocks schematic | noise |

The figures come from the whole sign-off run of the clean-clone .ci/run
recorded in runs outside CI, section 3, and the table was typed out by
`python3 tools/results_table.py`.

int_pair's own configuration ends SIGNOFF PASS (DRC, LVS, the bank rows,
and both planted faults caught). titratedsine's ends SIGNOFF OPEN, since the
rows not met stand in signoff/pending, which CI prints. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. The datasheet in doc/ gives
the same rows with the pins, the trim procedure, the model, the noise
estimate, the current of each block, the area and the plots.

## 3. Blocks

The blocks below are each one file. Each leaf is drawn in xschem, and its
netlist is made by `make netlists`.

| Block | Source | Contents |
|---|---|---|
| ccii | xschem/ccii.sch | class-A CCII+, nfet_01v8_lvt pair, PMOS X driver, cascoded Z; both integrators and S1 |
| clip_sink | xschem/clip_sink.sch | S2: CCII+ with its X stage at 4 Ic into Rc/4 and a 1:4 Z copy, X sinking clipped, and a gain-node clamp |
| clip_source | xschem/clip_source.sch | S3: the same pair, density and clamp, NMOS X driver against a 4 Ic source, X sourcing clipped |
| midrail | xschem/midrail.sch | core midrail follower, the CCII+ voltage path with a short X driver and no Z, and a 1 kOhm and 11 pF snubber on VM |
| midrail_buffer | xschem/midrail_buffer.sch | the buffer's midrail follower, the same voltage path with a larger compensation capacitor for its light load and no snubber |
| bias | xschem/bias.sch | cascoded mirrors from IBIAS, Ic from a divider of units of one size with its ATRIM bits, and a constant-gm reference for both integrators' tails |
| trim_switch | xschem/trim_switch.sch | switch at one bank unit's bottom plate |
| out_buffer | xschem/out_buffer.sch | two-stage Miller amplifier, gain 2.5 by res_high_po, class-A output |
| int_pair | spice/int_pair.spice, layout/int_pair.tcl | both integrators, both 6-bit banks, hold gates and divider, and the resistor array (netlist typed out by tools/mkintpair.py); the drawn core |
| conductor | spice/conductor.spice | sections S1, S2 and S3, each with its own Z and X sense pins |
| titratedsine_model | model/titratedsine.va | Verilog-A model of the state equations, compiled by OpenVAF (`make model`) |
| titratedsine | spice/titratedsine.spice | top level with both midrail followers, bias, int_pair, conductor and buffer |

int_pair is drawn by one Magic script with the kit's device generators (`make
layout`). Both banks share one common-centroid array of 4.8 um MIM units in a
ring of dummies, R1, R2, RN1, Rc2 and Rc3 share one interdigitated array of
res_high_po_1p41 units with dummies, and the two integrators are drawn alike.
Every bench of the macro simulates int_pair from its extracted layout.
spice/int_pair.spice is the LVS source and carries no wiring capacitance, so
the macro simulated with it runs fast and fails to trim into range at the
fast corner. Simulate the macro with the extracted int_pair (`make
extracted`).

![int_pair layout](doc/int_pair_layout.png)

The macro holds no clocked logic. EN, FTRIM[5:0] and ATRIM[2:0] are static
inputs that drive transistor inverters and switches inside int_pair and the
bias block, so the sign-off's logic, Liberty and timing items stand N/A with
that reason.

The start-up and spectrum plots below are a transistor run at tt with the
extracted int_pair, FTRIM 26 and ATRIM 4 (`make plots_transistor`), and the
trim plot is the Verilog-A model's sweep at each corner from the model
benches of the sign-off run of section 2 (tools/plot_datasheet.py --model on
their model_sweep.csv).

![start-up at tt](doc/startup_tt.png)

![output spectrum at tt](doc/spectrum_tt.png)

![frequency against the trim code](doc/trim_codes.png)

## 4. Use

On a machine with the tools of section 5, two commands do all the set-up.
The first builds the netlists, the model, and the int_pair layout with its
extraction, then runs the whole oscillator at the typical corner with the
production trim. It prints each trim run as it ends (10 to 20 s each), then
the trim codes, frequency, amplitude and THD. The second installs the
packages that the project uses, builds everything, runs the unit tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending.

```
make main
.ci/run
```

`make test` is the test command that .ci/run calls once its packages are in
place. The following targets make the datasheet's records outside CI.

| Target | Makes |
|---|---|
| `make plots` | the start-up, spectrum and phase-portrait plots (two transistor runs at tt) and the trim plot (the model bench at each corner); needs matplotlib |
| `make currents` | each block's current at tt, from the block_current bench |
| `make layout_png` | the int_pair layout picture |
| `python3 tools/area_estimate.py` | the area estimate of the blocks not drawn |
| `make mismatch` | the production trim at tt on 30 mismatch samples with seeds 101 to 130, which CI does not use (build/mismatch) |
| `make crossings` | the trim and held point at ff with res and cap high and at ss with res and cap low, each at 1.62 V and 0 C and at 1.98 V and 70 C (build/crossings) |
| `make kick` | start-up against the hold kick radius on the model at each corner, from the model bench of the last whole sign-off run |
| `python3 tools/results_table.py --run "..."` | the table of section 2 from the last whole sign-off run |

## 5. Tools

The project needs the following tools.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs every bench at every corner and judges the rows |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Magic, Netgen, KLayout | the int_pair layout, its extraction, DRC and LVS, and the layout picture |
| sky130A in $PDK_ROOT | device models (libs.tech/combined) |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice |
| Python 3.11 or later, NumPy, pytest | product code and its tests (matplotlib and Pillow for `make plots` only) |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending
list, and the macro is not signed off.
