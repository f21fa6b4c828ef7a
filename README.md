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
| titratedsine_model | model/titratedsine.va | Verilog-A model of the state equations, compiled by OpenVAF (`make model`) |
| titratedsine | spice/titratedsine.spice | top level with both midrail followers, bias, int_pair, conductor and buffer |

int_pair is drawn by one Magic script with the kit's device generators (`make
layout`). Both banks share one common-centroid array of 4.8 um MIM units in a
ring of dummies, R1, R2, RN1, Rc2 and Rc3 share one interdigitated array of
res_high_po_1p41 units with dummies, and the two integrators are drawn alike.
Every bench of the macro simulates int_pair from its extracted layout.

![int_pair layout](doc/int_pair_layout.png)

## 2. Results

The titratedsine datasheet in doc/ gives every row of the specification and
of the project at each corner with the run that made it, the pins, the trim
procedure, the model, the noise estimate, the current of each block, the area
and the plots. Its rows, model and noise figures come from the `signoff
run` of one clean-clone .ci/run of this design, with int_pair from its
extracted layout and the other blocks from their schematics with estimated
wire loads, and the currents, area and plots from the targets of section 3.

int_pair's own configuration ends SIGNOFF PASS (DRC, LVS, the bank rows,
and both planted faults caught). titratedsine's ends SIGNOFF OPEN: every
locked row of the specification is met at every corner, the model within 2 %
of the transistors and its trim sweep monotonic, and the rows not met stand
in signoff/pending with their reasons, which CI prints.

The macro holds no clocked logic. EN, FTRIM[5:0] and ATRIM[2:0] are static
inputs that drive transistor inverters and switches inside int_pair and the
bias block, so the sign-off's logic, Liberty and timing items stand N/A with
that reason.

The start-up and spectrum plots below are a transistor run at tt with the
extracted int_pair, FTRIM 26 and ATRIM 4, and the trim plot is the Verilog-A
model's sweep at each corner from the model bench (`make plots`).

![start-up at tt](doc/startup_tt.png)

![output spectrum at tt](doc/spectrum_tt.png)

![frequency against the trim code](doc/trim_codes.png)

## 3. Use

On a machine with the tools of section 4, two commands do all the set-up.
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

## 4. Tools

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
