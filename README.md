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
| clip_sink | xschem/clip_sink.sch | S2: CCII+ with its X stage at 4 Ic into Rc/4 and a 1:4 Z copy, X sinking clipped |
| clip_source | xschem/clip_source.sch | S3: the same pair and density, NMOS X driver against a 4 Ic source, X sourcing clipped |
| midrail | xschem/midrail.sch | core midrail follower, the CCII+ voltage path with a short X driver and no Z |
| midrail_buffer | xschem/midrail_buffer.sch | the buffer's midrail follower, as midrail with a larger compensation capacitor for its light load |
| bias | xschem/bias.sch | cascoded mirrors from IBIAS, Ic from a divider of units of one size with its ATRIM bits |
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
rows, as simulated on the schematic with estimated wire loads. No layout is
drawn yet, so no figure comes from an extracted netlist or from the model.
Each figure names its bench. The osc, hold, supply, buffer_loop and ccii_loop
figures come from `signoff sim signoff/titratedsine.toml BENCH --corner C`,
and the trim and held figures from the same command, of the product's Python
trim. The CI run of `signoff run signoff/titratedsine.toml` on the same
design gave the same worst-case figures. The frequency after trim is at 1.8 V and 27 C, at the corner's process.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| freq_trimmed (MHz) | 0.99 to 1.01 | 1.0012 | 1.0009 | 1.0026 | trim |
| freq_trimmed_mismatch, 10 samples (MHz) | 0.99 to 1.01 | 0.9955 to 1.0032 | | | trim |
| freq_drift, worst of four points (%) | -6 to 6 | -1.94 | -2.18 | -2.17 | held |
| amplitude (mV) | 200 to 300 | 239.2 | 242.0 | 297.0 | held |
| thd (dBc) | at most -30 | -37.8 | -37.3 | -36.5 | held |
| thd_stretch (dBc), stretch | at most -40 | -37.8, missed | -37.3, missed | -36.5, missed | held |
| startup (us) | at most 20 | 7.42 | 6.41 | 9.02 | held |
| supply_current (uA) | at most 650 | 527.5 | | | supply |
| oscillation_typical (%) | at most 0.1 | below 0.001 | 0.0007 | 0.0012 | osc |
| limit_cycle (%) | at most 1 | 0.084 | 0.0068 | 0.61 | osc |
| hold_offset (mV) | -6 to -4 | -5.62 | -5.75 | -5.70 | hold |
| buffer_stability (deg) | at least 45 | 77.7 | 80.5 | 73.8 | buffer_loop |
| ccii_stability (deg) | at least 45 | 55.7 | 48.8 | 60.7 | ccii_loop |
| model_agreement, trim_monotonic, trim_step_stretch | | not built | not built | not built | model |
| sigma_omega (project) | 0.07 to 0.11 | 0.089 | 0.090 | 0.063, missed | osc |
| a_over_e (project) | 2.21 to 2.81 | 2.59 | 2.26 | 3.20, missed | osc |
| s3_breakpoint (project) | 0.9 to 1.1 | 0.995 | 1.013 | 0.982 | osc |

The frequency rows are at 1.8 V and 27 C at the corner's process. freq_drift
is the worst of 1.62 V and 1.98 V at 0 C and 70 C, with the codes trimmed at
1.8 V and 27 C. The trimmed codes at tt are FTRIM 22 and ATRIM 3. The
untrimmed frequency at FTRIM 32 is 0.911 MHz at tt, 0.720 MHz at slow and
1.185 MHz at fast.

The plots below come from `make plots` (tools/plot_osc.py), two schematic
runs at tt with FTRIM 22 and ATRIM 3. The first shows OUT from enable, the
second the phase portrait of V1 and V2 from the hold kick and from a start
outside the cycle.

![start-up at tt](doc/startup_tt.png)

![phase portrait at tt](doc/phase_tt.png)

Rows not met, and every part not built yet, stand in signoff/pending, which
CI prints.

## 3. Use

On a machine with the tools of section 4, two commands do all the set-up.
The first builds the netlists and runs the whole oscillator at the typical
corner with the production trim, and prints the trim codes, frequency,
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
| Python 3.11 or later, NumPy, pytest | product code and its tests |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending
list, and the macro is not signed off.
