=====================================
titratedsine design review
=====================================

1. Review of the plan
=====================

The plan was reviewed once before design work, by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by
hand and checked against the kit's models, and the plan was changed as stated.
No limit was eased. The last column names the run or test that covers the
finding in this project, or says that it is not built yet. A run that is not
built yet also stands in signoff/pending.

The following table gives the findings and their coverage.

+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| #  | Failing case                | Severity               | Fix                            | Covered by                                  |
+====+=============================+========================+================================+=============================================+
| 1  | With S1 at -1.12 G0 the     | blocks osc, amplitude, | S1 linear. S2 and S3 clipped,  | osc rows oscillation_typical and            |
|    | clipped sections limit      | THD and start-up       | one below -E and one above +E. | limit_cycle, and the project rows           |
|    | instead of opening a dead   |                        |                                | sigma_omega, a_over_e and s3_breakpoint,    |
|    | zone, so there is no limit  |                        |                                | all from osc at every corner                |
|    | cycle.                      |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 2  | A loop lag of 0.025 rad     | risks amplitude and    | Slopes held within 0.02 G0.    | held.amplitude_mv at every corner, and the  |
|    | lowers both slopes and      | start-up               | Frequency is trimmed before    | project rows sigma_omega and a_over_e.      |
|    | raises A by 27 %.           |                        | amplitude.                     | RN1 and Rc are set from the in-place slopes.|
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 3  | A code from a linear        | blocks freq_trimmed at | The period law, one code of    | tests/test_trim.py on the bank law at both  |
|    | frequency slope misses at   | slow and fast          | retry.                         | ends, and the freq_trimmed rows             |
|    | slow and fast.              |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 4  | A hold step of a current    | risks hold_offset      | VH is the 1/180 tap of a       | hold_offset at every corner, and the        |
|    | times a resistor leaves     |                        | divider from VM.               | planted fault hold_to_vm                    |
|    | 0.37 mV of window.          |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 5  | The outside start of osc    | limit_cycle proves     | Both states start at the       | limit_cycle at every corner                 |
|    | lies on or inside the       | nothing                | amplitude of the inside start. |                                             |
|    | cycle.                      |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 6  | The off-unit residual       | risks freq_trimmed at  | A switch at each unit, rho     | freq_trimmed at slow and fast. The bank     |
|    | shrinks the trim margin to  | slow                   | below 3 %.                     | rows bank_rho and bank_rho_equal of the     |
|    | 0.9 %.                      |                        |                                | bank bench on the drawn int_pair, and the   |
|    |                             |                        |                                | model's 64-code sweep at every corner.      |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 7  | Unequal residuals reverse   | risks trim_monotonic   | Equal rho for every bit, a     | bank_msb_step and bank_steps on the drawn   |
|    | the MSB step.               |                        | switch at each unit.           | int_pair, trim_monotonic on the model, and  |
|    |                             |                        |                                | the planted fault msb_31_units.             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 8  | nfet_01v8 hold switches are | blocks hold_offset at  | lvt transmission gates.        | hold_offset at slow                         |
|    | too weak at slow, 1.62 V.   | slow                   |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 9  | A code change while running | breaks the single-kick | Codes change only while EN is  | Every trim and held run applies its codes   |
|    | steps both states by        | invariant              | low.                           | before EN rises, and the retrim rows (code  |
|    | 0.27 V.                     |                        |                                | change from preset plates with EN low)      |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 10 | sigma/omega of 0.045 is too | risks start-up         | sigma/omega within 0.07 and    | The project row sigma_omega, and            |
|    | slow to start from a small  |                        | 0.11.                          | held.startup_us                             |
|    | kick.                       |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 11 | Z error currents move the   | risks start-up and     | Mirror mismatch below 0.65 %.  | equilibrium_sigma and startup_samples of    |
|    | equilibrium by 3.3 mV sigma.| hold_offset            |                                | startup_mismatch at tt. The sigma is 4.9 mV |
|    |                             |                        |                                | and stands in signoff/pending.              |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 12 | A driver per unit makes a   | risks the 30-minute CI | One driver per bit, measuring  | The timing note in this folder              |
|    | 40 us transient cost up to  |                        | runs start from .ic.           |                                             |
|    | 90 s.                       |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+

The project rows sigma_omega and a_over_e miss at the fast corner (0.063
and 3.20 in osc on the schematic) and stand in signoff/pending, so findings 1,
2 and 10 are covered there but not met.

2. Second review
================

A second reading of the plan and the specification worked one case that held.
Nothing was simulated for it before the design was built.

+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| #  | Failing case                | Severity               | Fix                            | Covered by                                  |
+====+=============================+========================+================================+=============================================+
| 1  | The only CCII+ leaf limits  | blocks the amplitude   | A second leaf, ccii_nx, with   | The project row s3_breakpoint (clip levels  |
|    | X sinking alone. Wired as   | and the positive       | an NMOS X driver against a     | above and below within 10 %) from osc at    |
|    | S2, S3 never clips, and     | breakpoint             | PMOS source of Ic, so it clips | every corner, and the S3 loop in ccii_loop  |
|    | wired as integrator 2 it    |                        | X sourcing.                    |                                             |
|    | gives the wrong slope.      |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+

3. Review of the first cut
==========================

The first cut was read again as a design review, from its netlists, benches
and a clean-clone CI run, with three extra runs of the whole macro. The
findings below name the run or row that covers each in this project, with the
figures of the signoff run of the README, on the extracted int_pair. Where a
row is unmet it also stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 13
     - Clipping sections run their X stage at Ic and cross over at 3 to
       8.5 MHz, so their conductance at 1 MHz moves with corner.
     - S2 and S3 are the clipping leaves clip_sink and clip_source, with the
       X stage at 4 Ic into Rc/4 and a 1:4 Z copy (design failures, section
       15). The integrators' phase at 1 MHz, which moved A/E most, is held by
       a constant-gm reference for both integrators (design failures,
       section 25).
     - section_conductance from the conductor bench; the crossover, margin,
       gain error and phase at 1 MHz of every loop in ccii_loop; sigma_omega
       and a_over_e from osc at every corner.
   * - 14
     - S2 and S3 are unlike circuits, so the two halves of the cycle differ.
     - The same lvt pair, tail, units and density in both clipping leaves.
     - clip_level_match from the conductor bench and s2_offset and s3_offset
       from ccii_loop, met once every ratio device was drawn as units of its
       reference (design failures, section 26). outer_slope_match stays open
       after three attempts (design failures, section 28).
   * - 15
     - The plan's HD3 was 5 dB optimistic.
     - thd_stretch after findings 13 and 14.
     - thd_stretch from held, met at every corner once the integrators' phase
       was held and the buffer's midrail carried half the signal current
       (runs outside CI, section 5).
   * - 16
     - The clipped follower's gain node runs to the rail.
     - A replica clamp on each clipping section's gain node (design failures,
       section 24).
     - The conductor bench prints each clipping section's gain-node swing,
       1.723 V at tt against 1.788 V without the clamp.
   * - 17
     - Hold offset centred 0.6 to 1 mV low.
     - The divider is VM/204, which centres the hold with the follower's
       offset counted.
     - hold_offset on the extracted core, -4.92 to -5.11 mV, and -4.72 to
       -5.13 mV at the crossings.
   * - 18
     - The trim range is not centred.
     - 55 fixed units and a resistor unit set on the extracted core.
     - freq_trimmed; slow trims at FTRIM 5 and fast at 58, and both passive
       crossings inside the range (runs outside CI, section 2).
   * - 19
     - Leaf schematics were generated label lists.
     - Every leaf drawn in xschem with wires; the generator and its lists
       removed.
     - The netlist comparison of the runs outside CI, section 4.
   * - 20
     - Ic is scaled by channel length.
     - Units of one size, fed by a stack of input units (design failures,
       section 18).
     - atrim_table from the bias bench, within 0.14 % at tt and 0.51 % at
       fast of the law that the trim uses, at the corner, 0 C and 70 C.
   * - 21
     - The S3 follower had 48.8 degrees at slow.
     - The clipping leaves and the in-place measurement.
     - ccii_stability on the extracted core, held and running, 46.0 degrees
       or more.
   * - 22
     - Resistor widths that the kit does not draw.
     - Every res_high_po at a kit width, named by its width-specific device.
     - LVS of int_pair in its own configuration.
   * - 23
     - ccii_loop measured its own resistor strings on an ideal midrail.
     - int_pair and the conductor bring each X sense out on its own pin, and
       ccii_loop breaks every loop in place, held and running.
     - ccii_stability; the in-place bench found the midrail loops at 25 to 35
       degrees, since mended (design failures, section 14).
   * - 24
     - The trim span shrinks after extraction.
     - Seven fixed units out of each bank (62 to 55), and the resistor unit set
       from the period law on the extracted core.
     - freq_trimmed and the bank bench of int_pair.
   * - 25
     - The MSB fault may pass a sweep that only asks for falling frequency.
     - monotonic counts a step only at half a mean step or more.
     - bank_msb_step of int_pair, 1.007 or more on the extracted banks;
       trim_monotonic from the model's 64-code sweep at every corner; the
       planted fault msb_31_units, which both catch.

4. Review of the closing changes
================================

The changes made to close the corners were reviewed by a reviewer who had no
part in them, with the specification, the plan and the changed files: the
constant-gm reference of the integrator tails, the clipping leaves' clamp and
unit mirrors, and the buffer's doubled gain network with CF. The reviewer
worked the cases on copies of the decks at ss and ff, 0, 27 and 70 C and
1.62 to 1.98 V. Findings 26 to 30 came from the closing runs themselves and
31 to 34 from that review.

The following table gives the findings and their coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 26
     - The integrators' phase at 1 MHz moved from -1.5 to -5.5 degrees (sum
       of both) from slow to fast, and A/E reached 3.94 at fast.
     - The integrator tails come from a constant-gm cell whose current goes
       as T/R (design failures, section 25).
     - a_over_e and sigma_omega from osc at every corner; reference_start
       from the bias bench.
   * - 27
     - A 1:4 mirror of one unit against one nf=4 device does not track at
       ff and ss, so the clip levels differed by 5 % at fast and S2 carried
       0.69 mV of offset.
     - Every ratio device of the clipping leaves drawn as mult copies of its
       reference unit (design failures, section 26).
     - clip_level_match, s2_offset and s3_offset at every corner.
   * - 28
     - The buffer's midrail swung 13.6 mV with 0.93 mV of second harmonic,
       which OUT carried at a gain of 1.5.
     - The gain network doubled, with CF across Rf (design failures, section
       27).
     - thd_stretch from held at every corner.
   * - 29
     - The retrim bench's operating point at zero supply failed at slow with
       the clamp's sink at W=0.42 L=20.
     - MI drawn at W=0.6 L=20 (design failures, section 29).
     - the retrim rows at slow.
   * - 30
     - buffer_loop broke the loop with an inductor, so fb lost the load of
       the pair's gate, and the bench gave 4.6 to 6.9 degrees too much
       margin.
     - Double injection at the inverting input (design failures, section
       30).
     - buffer_stability at every corner.
   * - 31
     - The start-up leak MST was annotated as 2 % of the cell current. It is
       3.9 to 6.5 %, and moves the tail current by 2.4 to 4.0 %.
     - The annotation and the design note corrected. RB was set with the
       leak in place.
     - reference_start; sigma_omega and a_over_e at every corner.
   * - 32
     - A design note said that mult copies overstate mismatch. The kit
       scales each draw by the instance's whole area, so a mult group keeps
       the mismatch of its area (1.32 % against 1.25 % for eight separate
       instances in 200 samples).
     - The note corrected.
     - No run needed.
   * - 33
     - At fast the start outside the cycle converges slowly, with a time
       constant of about 70 us (0.46 % from the inside start at 30 us). The
       clamp is not the cause, since the figure is the same with MCL off.
       The cause was not traced.
     - None yet.
     - limit_cycle at fast, 0.45 % against 1 %.
   * - 34
     - The reviewer found no second operating point of the constant-gm cell
       in 18 supply and temperature cases, no start-up failure with a slow
       ramp, a step, or IBIAS late, every device of the cell saturated, the
       clamp within 0.14 % of Ic inside the breakpoints, the buffer's gain
       within 0.4 % of 2.5 at 1 MHz and its output noise 49 dB below the
       signal.
     - No fault.
     - reference_start, the conductor bench and buffer_loop.

5. Model and noise
==================

The Verilog-A model, its bench and the noise estimate were checked against
the transistors at every corner while they were built, and the model and its
bench were then reviewed by a reviewer who had no part in them, with the
specification, the plan and the changed files. The reviewer reran the block
decks and the model at other ATRIM codes and lag values, and the transistors
on longer records, on copies in a scratch folder. Findings 35 to 37 came from
the building runs and 38 to 42 from that review. The following table gives
the faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 35
     - With the integrators' transconductance from int_pair alone, the model
       ran 1.6 % fast at tt and FTRIM 32 (0.957 against 0.9416 MHz).
     - The conductor bench measures both states' admittances in place, and
       the model lags the clipped part of the conductor (design failures,
       section 31).
     - model_agreement at every corner.
   * - 36
     - The core midrail's output impedance in place is 236 Ohm at 1 MHz and
       721 Ohm at 5 MHz at tt, against the plan's 50 Ohm up to 5 MHz. VM
       carries about 2 % of V1.
     - None yet. Every other row is met with it, and the model takes it in
       (design failures, section 32).
     - midrail_impedance from the conductor bench, in signoff/pending.
   * - 37
     - A model sweep of 40 us left the amplitude 0.3 % short of settled at
       slow for codes above 60, so the bench stopped with an error.
     - Each code runs 60 us, and a record counts only when the peak moves
       less than 0.2 % between the last two sets of 8 periods.
     - trim_monotonic and trim_step_stretch at slow.
   * - 38
     - The conductor bench ran at ATRIM 4 whatever code the trim chose, so
       the model kept the sections' speed at code 4. At slow with ATRIM 0
       the model ran 1.47 % fast at FTRIM 0.
     - The conductor bench takes ATRIM as a parameter, and the model bench
       runs it at the trimmed code.
     - model_agreement at every corner.
   * - 39
     - The clipping sections' lag decides how far the model's limit cycle
       runs above its own small-signal frequency. At slow and FTRIM 0 the
       model rises 0.84 % and the transistors 0.05 %, about 0.17 % of
       frequency per degree of lag. No single lag fits every corner.
     - None. The lag stays the sections' measured phase at 1 MHz. The
       agreement kept more than 1 % to its limit then, 0.98 % at fast
       after the clip path of section 6, and 1.16 % at slow after the
       midrail snubber (design failures, sections 31, 34 and 36).
     - model_agreement at every corner.
   * - 40
     - monotonic took its steps on the frequency, which is not linear in
       the code, so the last step of a healthy bank reads 0.53 to 0.55 of
       the mean. A whole binary bank with C(0)/dC of 61 read 0.
     - Steps are taken on the period, which is linear in the code, so that
       half the mean step is the bank's own budget at both ends.
     - trim_monotonic; the unit tests of the sweep.
   * - 41
     - The transistor runs that the model is compared with were 16 us long
       and never checked for settling. At slow and FTRIM 63 the record held
       only eight periods, and the frequency moved 0.07 % by 40 us.
     - Each such run is 40 us long, and its frequency must move less than
       0.1 % between the last two sets of eight periods.
     - model_agreement at every corner.
   * - 42
     - A design note claimed agreement within 0.6 % at every corner, where
       slow gave 0.87 %.
     - The note corrected from the sign-off run.
     - No run needed.


6. Review of the closed design
==============================

The closed design was read again as a design review: the netlists of the
bias and clipping leaves, the production trim, the pending list and the
figures of a clean-clone CI run. The held bench was also run at the sf and fs
process corners, at 30 mismatch seeds that CI does not use and at six
crossings of process against the passives, supply and temperature. A reviewer
who had no part in the plan then worked the findings by hand and with short
runs of single leaves and mirrors (findings 52 to 57). The following table
gives the findings that this project answers and how each is covered.
Findings 49, 51, 54 and 59 concern the V1 servo and integrator 2's X stage,
which are not built yet. Finding 50, the leaves' inner nodes without estimated
wire loads, is not built yet either and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 43
     - Over 15 held-out seeds the peak at ATRIM 4 spanned 165 to 301 mV
       (14 % sigma over mean), because Ic passed mirrors of 1 to 2 um2 units.
     - Every device of the Ic path is a long unit sized from the kit's
       matching constants, units of one size in each ratio (design failures,
       section 34). Over CI's samples E- spreads 1.17 %, E+ 0.97 % and their
       ratio 0.87 %.
     - clip_level_samples (conductor, every sample) and peak_nominal_spread
       (trim, sigma over mean) over the 10 samples at tt.
   * - 44
     - THD after trim lay above -40 dBc in 9 of CI's 10 samples, with H2
       leading, while CI judged THD at the corners only.
     - The clip path of finding 43. The V1 servo that centres the cycle is
       not built yet, so the row is a stretch row until it is.
     - thd_samples_stretch (trim, every sample), printed and gating nothing.
   * - 45
     - The trim extended its table one step beyond each end and refused a
       part where that missing code was nearest, so parts 4 % from target
       were refused.
     - The code in 0 to 7 whose predicted peak lies closest to 250 mV,
       applied and verified. A part is refused only when its verified peak
       lies outside 206 to 290 mV (design failures, section 35).
     - Unit cases in tests/test_trim.py (a low part accepted at code 7, a
       part near the end, a high part, parts verified at 201 and 291 mV
       refused); amplitude_samples over the 10 samples.
   * - 46
     - equilibrium_sigma stayed at 3.2 mV against 1 mV after three sizing
       attempts, and the budget took the kick along V1 alone.
     - The row is out of reach on its three records and stays printed with
       its figure. The datasheet gives start-up against kick radius from
       the model.
     - equilibrium_sigma with out_of_reach; startup_samples in every
       sample; ``make kick``.
   * - 47
     - The README gave no table of results.
     - The README's second section is that table, each row with its limit,
       the worst figure at each corner, its source and the run.
     - Reading.
   * - 48
     - OUT's DC level against VMID was not stated.
     - The trim and held benches print out_level_mv, and the datasheet gives
       it at each corner and over the samples.
     - out_level_mv of held at every corner and of trim over the samples.
   * - 52
     - The sigma over mean budget of the peak adds to about 6 %, not 5 %.
     - The row is 7 %.
     - peak_nominal_spread.
   * - 53
     - Matching S3's gain to 1 % with larger units moves its mirror pole
       from about 30 MHz to near 4 MHz.
     - Not built. The plan's fix, S3's Z copy from its gain node, has the
       wrong sign in S3, and the gain mirrors stay at unit size, with the
       sections' conductances spread 1.3 to 3.0 % (design failures, section
       34).
     - section_conductance and ccii_stability at every corner;
       section_gain_match and architecture_s3_z_copy in signoff/pending.
   * - 55
     - A part verified at 202 mV reads 196 mV at 1.62 V and 0 C.
     - The trim's window is 206 to 290 mV.
     - Unit cases in tests/test_trim.py; amplitude_samples.
   * - 56
     - Finding 46 took 2.3 us for each factor e of kick radius and the two
       states as uncorrelated.
     - The datasheet's curve uses the model's own start-up law at each
       corner and the correlated two-state spread.
     - ``make kick`` (tools/kick_startup.py).
   * - 57
     - The plan had dropped the frequency check after the ATRIM code.
     - trim.py keeps it.
     - freq_trimmed; test_frequency_verified_again_after_amplitude.
   * - 58
     - E follows the sheet resistance, so the fast corner trimmed at ATRIM 6
       and ss with res and cap low at 7, the last code.
     - The divider law (18 + k)/(25 - k) spans -31 to +33 % in steps under
       10 % (design failures, section 35).
     - atrim_code of trim at every corner; ``make crossings`` (runs outside
       CI).
   * - 65
     - Running, the core midrail follower had 17 to 36 degrees, integrator 1
       27 to 42 and S1 43 at a swing peak.
     - A snubber on VM and half of S1's tail (design failures, section 36).
     - ccii_stability, held and running.

The changed clip path was then reviewed by one reviewer who had no part in
it, with the specification, the plan and the change. The reviewer worked the
path by hand against the kit's matching constants and ran the bias,
conductor and retrim benches and operating-point decks of its own at tt,
slow, fast and the crossings, on a copy of the project. The following table
gives its faults and what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 60
     - The clamp's long device at W=0.42 L=20 falls in a bin whose Pclm is
       negative at ss, so every operating point at slow failed on it and the
       retrim bench gave no figure.
     - W=0.6 L=20 again, a quarter of Ic (design failures, section 34).
     - Every row at slow; the retrim rows.
   * - 61
     - The divider's 75 units of W=2 L=16 put about 20 pF on its gate node,
       which 0.43 uA slewed for about 17 us after a supply ramp, so
       retrim_startup read 20.2 us at slow.
     - The divider runs at 4 Ic with W=1 L=8 units and hands each section
       4 Ic. Ic settles within 3 us of the ramp at slow.
     - retrim_startup at every corner.
   * - 62
     - The conductor bench's comment said that every DC point restarts with
       gmin stepping, while at tt none did in the reviewer's run.
     - The comment says that many points do, as the sign-off run's logs
       show at tt and slow.
     - Reading.
   * - 63
     - S3's PMOS reference at W=4 L=16 left pr at 0.29 V at slow and ATRIM 7,
       and MNC at 15 mV of Vds against 71 mV of Vdsat.
     - The reference and its copies are W=8 L=8, at less overdrive for the
       same area.
     - clip_level_samples; the crossings.
   * - 64
     - The datasheet's trim procedure gave the old ATRIM law.
     - The datasheet gives the law (18 + k)/(25 - k) and the refusal window.
     - Reading.
