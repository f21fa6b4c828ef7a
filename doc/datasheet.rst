======================
titratedsine datasheet
======================

1. Description
==============

titratedsine is a trimmed 1.000 MHz sine source for the electrode current
driver of a wearable bioimpedance chip, on SKY130 at 1.8 V. It solves the
state equations of a parallel LC tank with two CCII+ integrators, and a
piecewise-linear negative conductor of three CCII+ sections on the first state
V1 sets a limit cycle whose amplitude follows the conductor's breakpoints.
The second state V2 is buffered with a gain of 2.5 into 10 kOhm and 20 pF
about the 0.9 V midrail. A 6-bit code trims the frequency by switching both
integrators' capacitor banks alike, and a 3-bit code trims the amplitude by
scaling the clip current of the conductor.

The macro holds no clocked logic. EN, FTRIM[5:0] and ATRIM[2:0] are static
CMOS levels that drive transistor inverters and switches inside int_pair (the
hold gates and the bank switches) and the bias block (the clip-current
divider). The sign-off's logic, Liberty and timing items therefore stand N/A
with that reason.

2. Pins
=======

The macro has the pins in the following table. Every digital input is a
static 1.8 V CMOS level.

+------------+-----------+-----------------------------------------------------------+
| Pin        | Direction | Function                                                  |
+============+===========+===========================================================+
| VDD, VSS   | supply    | 1.62 to 1.98 V                                            |
+------------+-----------+-----------------------------------------------------------+
| VMID       | input     | 0.9 V midrail from the chip, about 10 kOhm source         |
+------------+-----------+-----------------------------------------------------------+
| IBIAS      | input     | 10 uA into the pin from the chip's reference              |
+------------+-----------+-----------------------------------------------------------+
| EN         | input     | high runs, low holds both states                          |
+------------+-----------+-----------------------------------------------------------+
| FTRIM[5:0] | input     | frequency code, binary, a higher code gives a lower       |
|            |           | frequency                                                 |
+------------+-----------+-----------------------------------------------------------+
| ATRIM[2:0] | input     | amplitude code, binary, code 4 nominal                    |
+------------+-----------+-----------------------------------------------------------+
| OUT        | output    | sine about VMID, 250 mV peak, into 10 kOhm and 20 pF      |
+------------+-----------+-----------------------------------------------------------+

3. Operation
============

3.1 Enable and start-up
-----------------------

While EN is low, V1 is held 5 mV below the midrail and V2 on it, and every
bias stays on. Raising EN releases both states, and the 5 mV step is the only
start-up kick. OUT reaches 90 % of its final amplitude within 20 us at every
corner. EN must be low while VDD ramps. A ramp with EN high starts from
outside the limit cycle, and the loop still converges.

3.2 Trim procedure
------------------

The codes may change only while EN is low. The off units of a bank keep their
bottom plates floating, so a code change while running steps both states by up
to 0.27 V. The production trim runs at 1.8 V and 27 C.

1. Apply FTRIM 32 and ATRIM 4 with EN low, raise EN, and measure the
   frequency f32 at OUT.
2. Compute the code k = 32 + N (f32/1 MHz - 1), where N = 103 is C(32)/dC of
   the banks in the loop (the period is linear in the code). A k outside 0 to
   63 means the part lies outside the trim range.
3. Apply k with EN low, release, and measure again. If the frequency is more
   than half a step from 1 MHz, retry once at the neighbouring code toward the
   target and keep the closer of the two.
4. Measure the peak at OUT at ATRIM 4 and the chosen FTRIM, and pick the code
   in 0 to 7 whose predicted peak lies closest to 250 mV, from Ic(k)/Ic(4) =
   (18 + k)(21)/((25 - k)(22)). The codes span -31 to +33 % about code 4 in
   steps of 9.5 to 9.9 %.
5. Apply the ATRIM code with EN low, release, and verify the frequency once
   more, since the amplitude code moves the loop's excess phase. Retry once at
   the neighbouring FTRIM code if it is more than half a step off.
6. Refuse the part if the peak verified at the final codes lies outside 206
   to 290 mV. The window leaves room for the -2.4 and +2.7 % that the held
   amplitude drifts over supply and temperature at tt.

The product code in python/titratedsine/trim.py runs this procedure on the
simulated macro.

3.3 Output level
----------------

OUT swings about a DC level a few mV above VMID, set by V2's own equilibrium
times the buffer's gain of 2.5 and by the buffer's offset. The electrode
current driver takes OUT at DC, so the table below gives OUT's mean level
less VMID at the trimmed codes, from the held bench at each corner's own
supply and temperature and over its four supply and temperature points, and
from the trim bench over the ten fixed-seed mismatch samples at tt. The
figures come from the sign-off run of section 4 (int_pair extracted, the
other blocks schematic).

+-----------------------------------------------+-------------+-------------+-------------+
| OUT less VMID (mV)                            | tt          | slow        | fast        |
+===============================================+=============+=============+=============+
| at the corner's supply and temperature        | 6.8         | 6.8         | 6.9         |
+-----------------------------------------------+-------------+-------------+-------------+
| over 1.62 and 1.98 V, 0 and 70 C              | 5.9 to 7.5  | 6.2 to 7.6  | 5.3 to 6.9  |
+-----------------------------------------------+-------------+-------------+-------------+
| over the 10 mismatch samples, 1.8 V, 27 C     | -33.3 to    |             |             |
|                                               | 67.3, sigma |             |             |
|                                               | 28.4        |             |             |
+-----------------------------------------------+-------------+-------------+-------------+

The spread over the samples is V2's equilibrium spread (7.4 mV sigma in the
same run's startup_mismatch bench) times the buffer's gain, with the
buffer's own offset.

3.4 Start-up against kick radius
--------------------------------

While EN is low, V1 is held 5 mV below VM and V2 on VM. The offsets of each
part move the loop's own equilibrium away from VM in both states, and the kick
at release is the distance in (V1, V2) of the held point from that
equilibrium. A shorter kick takes longer to grow, by ln(5 mV/r)/sigma for a
kick of radius r at the growth rate sigma. The table gives the start-up from
the release of EN to 90 % of the final OUT peak for a kick along V1, from the
Verilog-A model with the parameters of the model bench at each corner and its
trimmed FTRIM code (25, 5 and 57). It was made by tools/kick_startup.py
(``make kick``) on the model benches of the sign-off run of section 4, with
that run's equilibrium spread given on its command line (runs outside CI,
section 6). The model starts up faster than the transistors, 7.3 us at tt from
5 mV against 8.1 us from the hold in the held bench.

+-------------+---------+---------+---------+---------------------+
| Kick radius | tt (us) | slow    | fast    | Parts under the     |
|             |         | (us)    | (us)    | radius              |
+=============+=========+=========+=========+=====================+
| 5 mV        | 7.32    | 7.18    | 7.85    | 0.18                |
+-------------+---------+---------+---------+---------------------+
| 2 mV        | 9.11    | 8.95    | 9.74    | 0.025               |
+-------------+---------+---------+---------+---------------------+
| 1 mV        | 10.44   | 10.26   | 11.17   | 6.1e-3              |
+-------------+---------+---------+---------+---------------------+
| 500 uV      | 11.78   | 11.57   | 12.63   | 1.5e-3              |
+-------------+---------+---------+---------+---------------------+
| 200 uV      | 13.57   | 13.34   | 14.54   | 2.4e-4              |
+-------------+---------+---------+---------+---------------------+
| 100 uV      | 14.91   | 14.65   | 15.97   | 6.0e-5              |
+-------------+---------+---------+---------+---------------------+
| 50 uV       | 16.24   | 15.97   | 17.40   | 1.5e-5              |
+-------------+---------+---------+---------+---------------------+
| 20 uV       | 18.04   | 17.73   | 19.32   | 2.4e-6              |
+-------------+---------+---------+---------+---------------------+
| 10 uV       | 19.37   | 19.04   | 20.77   | 6.0e-7              |
+-------------+---------+---------+---------+---------------------+

The last column is the share of parts whose kick is shorter than the radius,
the density of the equilibrium spread integrated over the disc about the held
point. The spread is that of the same run's startup_mismatch bench over the
ten samples at tt: V1's equilibrium -0.1 mV from VM with 3.9 mV sigma, V2's
+1.7 mV with 7.4 mV sigma, and a correlation of -0.46, taken at every corner.
Those samples gave kicks of 1.8 to 15.4 mV and start-up of 6.3 to 10.8 us on
the transistors. On the model, the start-up reaches 20 us at a radius of
7.2, 6.1 and 14.4 uV (tt, slow and fast), under which 3.1e-7, 2.2e-7 and
1.2e-6 of parts fall. Ten samples fix the spread's mean and correlation only
roughly, so these shares are estimates.

.. image:: kick_startup.png

4. Characteristics
==================

The table below gives every row of the specification and of the project,
from the ``signoff run signoff/titratedsine.toml`` of the clean-clone .ci/run
recorded in runs outside CI, section 3, and typed out by ``python3
tools/results_table.py --format rst``. int_pair is simulated from its extracted layout (Magic,
capacitance), and the other blocks from their schematics with estimated wire
loads. The model rows compare the Verilog-A model with those transistors. The
codes are trimmed at 1.8 V and 27 C and held. The corners are tt (1.8 V,
27 C), slow (ss, resistors and capacitors high, 1.62 V, 0 C) and fast (ff,
resistors and capacitors low, 1.98 V, 70 C). A row judged at several supply
and temperature points gives its worst point, and a row over the ten
fixed-seed mismatch samples at tt gives their range or the statistic named.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
   * - freq_trimmed (MHz)
     - 0.99 to 1.01
     - 1.005
     - 1
     - 1
     - int_pair extracted, other blocks schematic
     - trim
   * - freq_trimmed_mismatch (MHz), 10 samples
     - 0.99 to 1.01
     - 0.9991 to 1.004
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - freq_drift (%)
     - -6 to 6
     - -2.802
     - -2.821
     - -2.89
     - int_pair extracted, other blocks schematic
     - held
   * - amplitude (mV)
     - 200 to 300
     - 242.5
     - 243
     - 255.5
     - int_pair extracted, other blocks schematic
     - held
   * - thd (dBc)
     - at most -30
     - -40.88
     - -40.88
     - -40.67
     - int_pair extracted, other blocks schematic
     - held
   * - thd_stretch (dBc), stretch
     - at most -40
     - -40.88
     - -40.88
     - -40.67
     - int_pair extracted, other blocks schematic
     - held
   * - startup (us)
     - at most 20
     - 8.074
     - 7.789
     - 8.796
     - int_pair extracted, other blocks schematic
     - held
   * - supply_current (uA)
     - at most 650
     - 535.6
     - 
     - 
     - int_pair extracted, other blocks schematic
     - supply
   * - oscillation_typical (%)
     - at most 0.1
     - 6.355e-13
     - 
     - 
     - int_pair extracted, other blocks schematic
     - osc
   * - limit_cycle (%)
     - at most 1
     - 0.04277
     - 0.006659
     - 0.3992
     - int_pair extracted, other blocks schematic
     - osc
   * - hold_offset (mV)
     - -6 to -4
     - -4.941
     - -5.156
     - -4.939
     - int_pair extracted, other blocks schematic
     - hold
   * - buffer_stability (deg)
     - at least 45
     - 70.66
     - 79.26
     - 64.74
     - int_pair extracted, other blocks schematic
     - buffer_loop
   * - ccii_stability (deg)
     - at least 45
     - 48.32
     - 45.98
     - 50.36
     - int_pair extracted, other blocks schematic
     - ccii_loop
   * - model_agreement (%)
     - -2 to 2
     - 0.5898
     - 0.8371
     - 0.4309
     - model against transistors (int_pair extracted, other blocks schematic)
     - model
   * - trim_monotonic
     - at least 1
     - 1
     - 1
     - 1
     - model against transistors (int_pair extracted, other blocks schematic)
     - model
   * - trim_step_stretch (%), stretch
     - at most 1.5
     - 1.38
     - 1.432
     - 1.315
     - model against transistors (int_pair extracted, other blocks schematic)
     - model
   * - sigma_omega
     - 0.07 to 0.11
     - 0.08104
     - 0.0827
     - 0.07616
     - int_pair extracted, other blocks schematic
     - osc
   * - a_over_e
     - 2.21 to 2.81
     - 2.495
     - 2.465
     - 2.53
     - int_pair extracted, other blocks schematic
     - osc
   * - s3_breakpoint
     - 0.9 to 1.1
     - 0.9876
     - 0.9861
     - 0.9862
     - int_pair extracted, other blocks schematic
     - osc
   * - section_conductance
     - at least 0.97
     - 0.9911
     - 0.9932
     - 0.9871
     - int_pair extracted, other blocks schematic
     - conductor
   * - outer_slope_match
     - 0.98 to 1.02
     - 0.9461, missed
     - 0.9662, missed
     - 0.9014, missed
     - int_pair extracted, other blocks schematic
     - conductor
   * - midrail_impedance (Ohm)
     - at most 50
     - 720.7, missed
     - 748.4, missed
     - 732.8, missed
     - int_pair extracted, other blocks schematic
     - conductor
   * - clip_level_samples, 10 samples
     - 0.97 to 1.03
     - 0.9808 to 1.01
     - 
     - 
     - int_pair extracted, other blocks schematic
     - conductor
   * - clip_level_match
     - 0.98 to 1.02
     - 0.9994
     - 0.9987
     - 0.9999
     - int_pair extracted, other blocks schematic
     - conductor
   * - s2_offset (mV)
     - -0.5 to 0.5
     - 0.007661
     - -0.07454
     - 0.1364
     - int_pair extracted, other blocks schematic
     - ccii_loop
   * - s3_offset (mV)
     - -0.5 to 0.5
     - 0.002436
     - 0.07506
     - -0.0607
     - int_pair extracted, other blocks schematic
     - ccii_loop
   * - atrim_table (%)
     - 0 to 1
     - 0.05738
     - 0.08742
     - 0.1653
     - int_pair extracted, other blocks schematic
     - bias
   * - reference_start
     - 0.99 to 1.01
     - 1
     - 1
     - 1
     - int_pair extracted, other blocks schematic
     - bias
   * - release_injection_v1 (mV)
     - -0.5 to 0.5
     - -0.2192
     - -0.1696
     - -0.2805
     - int_pair extracted, other blocks schematic
     - retrim
   * - release_injection_v2 (mV)
     - -0.5 to 0.5
     - -0.3018
     - -0.2315
     - -0.3646
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_held_v1 (mV)
     - -0.1 to 0.1
     - 0
     - 0.0001
     - 0.0005
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_held_v2 (mV)
     - -0.1 to 0.1
     - 0.0003
     - -0.0001
     - 0.0021
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_startup (us)
     - at most 20
     - 8.656
     - 11.02
     - 7.201
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_clean_start
     - 0 to 0
     - 0
     - 0
     - 0
     - int_pair extracted, other blocks schematic
     - retrim
   * - equilibrium_sigma (mV), out of reach, 10 samples, sigma
     - at most 1
     - 3.947, missed
     - 
     - 
     - int_pair extracted, other blocks schematic
     - startup_mismatch
   * - peak_nominal_spread, 10 samples, sigma/mean
     - at most 0.07
     - 0.08039, missed
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - amplitude_samples (mV), 10 samples
     - 206 to 290
     - 242.6 to 265.2
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - thd_samples_stretch (dBc), stretch, 10 samples
     - at most -40
     - -42.28 to -37.92, missed
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - startup_samples (us), 10 samples
     - at most 20
     - 6.283 to 10.76
     - 
     - 
     - int_pair extracted, other blocks schematic
     - startup_mismatch
   * - poly_noise
     - 0.9 to 1.1
     - 1
     - 1
     - 1
     - int_pair extracted, other blocks schematic
     - noise

Rows marked "missed" stand in signoff/pending with their reasons and the
attempts made, and equilibrium_sigma is out of reach on the three attempts
recorded in signoff/records. The frequency at FTRIM 32 before trim is 0.938,
0.747 and 1.197 MHz (model bench, at the corner's supply and temperature,
ATRIM at its trimmed code). Over the ten samples the peak at ATRIM 4 and the
trimmed FTRIM lies between 216.5 and 267.9 mV, the trim takes ATRIM 3 to 6,
and THD after trim lies between -42.3 and -37.9 dBc, with H2 at -52.5 to
-39.5 dBc, which the V1 servo is planned to remove.

5. Behavioural model
====================

The Verilog-A model (model/titratedsine.va, compiled by OpenVAF with ``make
model``) is the pair of state equations in ddt form:

    C1(k) dV1/dt = gm1 (V2 - VM) - Ic(V1)
    C2(k) dV2/dt = -gm2 (V1 - VM)

C(k) is each state's capacitance in place with the bits of FTRIM off taken
away, bit by bit, as the bank bench measures them. gm1 and gm2 are the
integrators' transconductances at 1 MHz in place, each with its own lag as a
single pole. Ic is the conductor as a continuous piecewise-linear function of
V1, with the inner slope in place at 1 MHz, the outer slopes and both
breakpoints of the conductor bench, and the part that switches off at a
breakpoint lagged by the clipping sections' phase. OUT is V2 times the
buffer's gain at 1 MHz. The model bench runs the conductor, bank and
buffer_loop decks at the corner, sets the parameters from them, runs the
production trim on the transistors, and compares the model with the
transistors at the corner's supply and temperature at codes 0, 32 and 63 and
at the trimmed codes. It then sweeps all 64 codes and runs 300 us at the
trimmed codes for the spectrum over the last 200 periods.

The following table gives the model bench's figures from the same sign-off
run. The transistor frequencies are those of the macro at the corner's own
supply and temperature, at the trimmed ATRIM code.

+-------------------------------------------+-------------+-------------+-------------+
| Figure                                    | tt          | slow        | fast        |
+===========================================+=============+=============+=============+
| trimmed codes FTRIM, ATRIM                | 25, 4       | 5, 3        | 57, 6       |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 0 (MHz)              | 1.3515      | 1.0874      | 1.6944      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 0 (MHz)                    | 1.3589      | 1.0965      | 1.7017      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 32 (MHz)             | 0.9377      | 0.7471      | 1.1967      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 32 (MHz)                   | 0.9432      | 0.7522      | 1.1987      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 63 (MHz)             | 0.7250      | 0.5744      | 0.9317      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 63 (MHz)                   | 0.7278      | 0.5769      | 0.9324      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at the trimmed codes (MHz)    | 1.0046      | 1.0152      | 0.9733      |
+-------------------------------------------+-------------+-------------+-------------+
| model at the trimmed codes (MHz)          | 1.0105      | 1.0235      | 0.9741      |
+-------------------------------------------+-------------+-------------+-------------+
| freq_error_pct, the largest of the four   | +0.59       | +0.84       | +0.43       |
+-------------------------------------------+-------------+-------------+-------------+
| monotonic                                 | 1           | 1           | 1           |
+-------------------------------------------+-------------+-------------+-------------+
| max_trim_step_pct (FTRIM 0 to 1)          | 1.38        | 1.43        | 1.32        |
+-------------------------------------------+-------------+-------------+-------------+
| model OUT peak at the trimmed codes (mV)  | 226.4       | 228.4       | 234.2       |
+-------------------------------------------+-------------+-------------+-------------+
| model THD over 200 periods (dBc)          | -45.0       | -44.9       | -45.0       |
+-------------------------------------------+-------------+-------------+-------------+
| model H2 (dBc)                            | -63.1       | -67.6       | -57.6       |
+-------------------------------------------+-------------+-------------+-------------+
| model H3 (dBc)                            | -45.1       | -44.9       | -45.3       |
+-------------------------------------------+-------------+-------------+-------------+
| model H5 (dBc)                            | -66.3       | -66.1       | -66.8       |
+-------------------------------------------+-------------+-------------+-------------+
| model H7 (dBc)                            | -98.6       | -99.3       | -101.0      |
+-------------------------------------------+-------------+-------------+-------------+
| model H9 (dBc)                            | -90.9       | -90.2       | -91.1       |
+-------------------------------------------+-------------+-------------+-------------+
| model H4, H6, H8 (dBc)                    | below -100  | below -103  | below -94   |
+-------------------------------------------+-------------+-------------+-------------+

The model carries the frequency and the conductor's odd harmonics. Its THD
lies about 4.1 dB below the transistors' (-40.9 dBc at tt, held bench),
because it holds no second harmonic of the buffer and the sections' offsets
and no distortion of the integrators, and its OUT peak lies 6 to 9 % below
the transistors'. The largest trim step is the one from FTRIM 0 to 1 at every
corner, where the period law puts it.

.. image:: trim_codes.png

6. Noise
========

The noise figures are estimates from ngspice's .noise, which has no periodic
noise analysis. They come from the noise bench of the same sign-off run, with
int_pair from its extracted layout. The output buffer is biased as in the
macro and drives 10 kOhm and 20 pF from a quiet 5 pF node that stands for V2.
Each integrator is simulated outside the loop at FTRIM 32 with EN high and
both states held at VMID, and its Z noise current is read into its own held
state. The 10 kOhm source of VMID is kept quiet, so the figures belong to the
macro alone. The same bench checks that one res_high_po unit makes its
thermal noise in .noise (row poly_noise).

The phase noise is Leeson's form with the tank's Q = 2 pi f0 C / G0, the
state's peak A = 0.1 V and the Z noise of both integrators at f0:

    L(df) = 10 log10( (i_n1^2 + i_n2^2) / G0^2 / A^2 (f0 / (2 Q df))^2 )
          = 10 log10( (i_n1^2 + i_n2^2) / (4 A^2 C^2 (2 pi df)^2) )

The second line is the result of "A General Theory of Phase Noise in
Electrical Oscillators" (A. Hajimiri and T. H. Lee, IEEE J. Solid-State
Circuits, 1998) for a sinusoidal impulse sensitivity. It takes the densities
at 1 MHz alone and leaves out the integrators' flicker noise, which folds up to
the offsets, and the conductor's noise, so it is optimistic. C is taken at
FTRIM 32, and the trimmed code at tt has about 6 % less, which would raise
L(df) by about 0.5 dB.

The following table gives the figures at each corner.

+-------------------------------------------+--------+--------+--------+
| Figure                                    | tt     | slow   | fast   |
+===========================================+========+========+========+
| Output noise at 1 MHz (nV/rtHz)           | 110.9  | 108.2  | 116.5  |
+-------------------------------------------+--------+--------+--------+
| Output noise, 10 kHz to 10 MHz (uV rms)   | 358.7  | 334.3  | 392.3  |
+-------------------------------------------+--------+--------+--------+
| Integrator 1 Z noise at 1 MHz (pA/rtHz)   | 2.76   | 2.67   | 2.92   |
+-------------------------------------------+--------+--------+--------+
| Integrator 2 Z noise at 1 MHz (pA/rtHz)   | 2.62   | 2.54   | 2.76   |
+-------------------------------------------+--------+--------+--------+
| Integrator 2 Z noise at 10 kHz (pA/rtHz)  | 5.92   | 5.73   | 6.35   |
+-------------------------------------------+--------+--------+--------+
| State capacitance C at FTRIM 32 (pF)      | 4.90   | 5.58   | 4.28   |
+-------------------------------------------+--------+--------+--------+
| Load conductance G0 (uS)                  | 30.51  | 27.40  | 34.58  |
+-------------------------------------------+--------+--------+--------+
| Tank quality factor Q                     | 1.01   | 1.28   | 0.78   |
+-------------------------------------------+--------+--------+--------+
| Phase noise at 10 kHz (dBc/Hz)            | -84.2  | -85.6  | -82.5  |
+-------------------------------------------+--------+--------+--------+
| Phase noise at 100 kHz (dBc/Hz)           | -104.2 | -105.6 | -102.5 |
+-------------------------------------------+--------+--------+--------+
| Poly unit noise over 4kTR                 | 1.000  | 1.000  | 1.000  |
+-------------------------------------------+--------+--------+--------+

7. Supply current
=================

The following table gives each block's mean current while oscillating at tt,
1.8 V, 27 C, FTRIM 32 and ATRIM 4, over six whole periods (``make currents``,
block_current bench, int_pair extracted, the other blocks schematic). The sum
equals the supply bench's figure.

+----------------------------------------+-----------+
| Block                                  | uA        |
+========================================+===========+
| bias (mirrors, constant-gm reference,  | 104.3     |
| Ic divider)                            |           |
+----------------------------------------+-----------+
| core midrail follower                  | 40.9      |
+----------------------------------------+-----------+
| buffer midrail follower                | 9.7       |
+----------------------------------------+-----------+
| int_pair (both integrators, hold)      | 53.3      |
+----------------------------------------+-----------+
| conductor (S1, S2, S3)                 | 27.6      |
+----------------------------------------+-----------+
| output buffer                          | 299.8     |
+----------------------------------------+-----------+
| total                                  | 535.6     |
+----------------------------------------+-----------+

8. Area
=======

int_pair, the drawn core, measures 98,065 um2 (``signoff run
signoff/int_pair.toml``, its layout's bounding box). The other blocks are not
drawn yet. ``python3 tools/area_estimate.py`` estimates them from their
schematics, giving each device its footprint with contact and spacing margins
and dividing the sum by a packing density of 0.4. The estimate is given in the
following table, with top-level wiring not counted.

+----------------------------------------+---------+-----------+
| Block                                  | Devices | um2       |
+========================================+=========+===========+
| core midrail follower                  | 17      | 16,892    |
+----------------------------------------+---------+-----------+
| buffer midrail follower                | 15      | 2,301     |
+----------------------------------------+---------+-----------+
| bias                                   | 77      | 2,590     |
+----------------------------------------+---------+-----------+
| conductor S1 (ccii)                    | 19      | 2,539     |
+----------------------------------------+---------+-----------+
| conductor S2 (clip_sink)               | 23      | 1,471     |
+----------------------------------------+---------+-----------+
| conductor S3 (clip_source)             | 30      | 2,089     |
+----------------------------------------+---------+-----------+
| output buffer                          | 17      | 9,503     |
+----------------------------------------+---------+-----------+
| total of the blocks not drawn          |         | 37,384    |
+----------------------------------------+---------+-----------+

With int_pair, the macro comes to about 135,000 um2 before top-level wiring,
of which the two capacitor banks and their ring of dummies take most. The
core midrail follower's snubber capacitor, six 30 um MIM units, takes about
15,000 um2 of the estimate.

9. Plots
========

The plots come from ``make plots`` (tools/plot_datasheet.py) and ``make
layout_png`` (tools/plot_layout.py). Start-up, spectrum and phase portrait are
two transistor runs at tt with the extracted int_pair at FTRIM 26 and ATRIM 4.
The spectrum is taken over the last 16 whole periods of a 60 us run. The trim
plot is the model's sweep at each corner from the model benches of the
sign-off run of section 4. The kick plot of section 3.4 comes from ``make
kick``.

.. image:: startup_tt.png

.. image:: spectrum_tt.png

.. image:: phase_tt.png

.. image:: trim_codes.png

.. image:: int_pair_layout.png
