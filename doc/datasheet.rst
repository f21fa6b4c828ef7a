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
   to 290 mV. The window leaves room for the -2.8 and +3.4 % that the held
   amplitude drifts over supply and temperature.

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
| at the corner's supply and temperature        | 6.0         | 6.0         | 5.9         |
+-----------------------------------------------+-------------+-------------+-------------+
| over 1.62 and 1.98 V, 0 and 70 C              | 5.0 to 6.7  | 5.3 to 6.9  | 4.3 to 6.1  |
+-----------------------------------------------+-------------+-------------+-------------+
| over the 10 mismatch samples, 1.8 V, 27 C     | -33.3 to    |             |             |
|                                               | 12.6, sigma |             |             |
|                                               | 14.0        |             |             |
+-----------------------------------------------+-------------+-------------+-------------+

The spread over the samples is V2's equilibrium spread (4.5 mV sigma in the
same run's startup_mismatch bench) times the buffer's gain, with the
buffer's own offset.

3.4 Start-up against kick radius
--------------------------------

While EN is low, V1 is held 5 mV below VM and V2 on VM. The offsets of each
part move the loop's own equilibrium away from VM in both states, and the
kick at release is the distance in (V1, V2) of the held point from that
equilibrium. A shorter kick takes longer to grow, by ln(5 mV/r)/sigma for a
kick of radius r at the growth rate sigma. The table gives the start-up from
the release of EN to 90 % of the final OUT peak for a kick along V1, from the
Verilog-A model with the parameters of the model bench at each corner and its
trimmed FTRIM code (26, 5 and 58). It was made by ``make kick``
(tools/kick_startup.py) on the model benches of the sign-off run of section
4. The model starts up faster than the transistors, 7.4 us at tt from 5 mV
against 8.1 us from the hold in the held bench.

+-------------+---------+---------+---------+---------------------+
| Kick radius | tt (us) | slow    | fast    | Parts under the     |
|             |         | (us)    | (us)    | radius              |
+=============+=========+=========+=========+=====================+
| 5 mV        | 7.35    | 7.14    | 7.82    | 0.53                |
+-------------+---------+---------+---------+---------------------+
| 2 mV        | 9.09    | 8.85    | 9.67    | 0.12                |
+-------------+---------+---------+---------+---------------------+
| 1 mV        | 10.40   | 10.12   | 11.06   | 0.030               |
+-------------+---------+---------+---------+---------------------+
| 500 uV      | 11.72   | 11.41   | 12.45   | 7.6e-3              |
+-------------+---------+---------+---------+---------------------+
| 200 uV      | 13.46   | 13.09   | 14.28   | 1.2e-3              |
+-------------+---------+---------+---------+---------------------+
| 100 uV      | 14.77   | 14.38   | 15.69   | 3.1e-4              |
+-------------+---------+---------+---------+---------------------+
| 50 uV       | 16.09   | 15.65   | 17.08   | 7.6e-5              |
+-------------+---------+---------+---------+---------------------+
| 20 uV       | 17.82   | 17.35   | 18.92   | 1.2e-5              |
+-------------+---------+---------+---------+---------------------+
| 10 uV       | 19.15   | 18.62   | 20.30   | 3.1e-6              |
+-------------+---------+---------+---------+---------------------+

The last column is the share of parts whose kick is shorter than the radius,
the density of the equilibrium spread integrated over the disc about the held
point. The spread is that of the same run's startup_mismatch bench over the
ten samples at tt: V1's equilibrium -4.0 mV from VM with 3.2 mV sigma, V2's
+1.7 mV with 4.5 mV sigma, and a correlation of -0.25, taken at every corner.
Those samples gave kicks of 2.3 to 10.4 mV and start-up of 7.0 to 9.7 us on
the transistors. On the model, the start-up reaches 20 us at a radius of
6.4, 4.7 and 11.6 uV (tt, slow and fast), under which 1.2e-6, 6.9e-7 and
4.1e-6 of parts fall. Ten samples fix the spread's mean and correlation only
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
     - 0.9996
     - 1.005
     - 0.9986
     - int_pair extracted, other blocks schematic
     - trim
   * - freq_trimmed_mismatch (MHz), 10 samples
     - 0.99 to 1.01
     - 0.9963 to 1.005
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - freq_drift (%)
     - -6 to 6
     - -2.704
     - -2.725
     - -2.795
     - int_pair extracted, other blocks schematic
     - held
   * - amplitude (mV)
     - 200 to 300
     - 246.7
     - 247.6
     - 262.3
     - int_pair extracted, other blocks schematic
     - held
   * - thd (dBc)
     - at most -30
     - -40.59
     - -40.52
     - -40.35
     - int_pair extracted, other blocks schematic
     - held
   * - thd_stretch (dBc), stretch
     - at most -40
     - -40.59
     - -40.52
     - -40.35
     - int_pair extracted, other blocks schematic
     - held
   * - startup (us)
     - at most 20
     - 8.108
     - 7.764
     - 8.784
     - int_pair extracted, other blocks schematic
     - held
   * - supply_current (uA)
     - at most 650
     - 538.4
     - 
     - 
     - int_pair extracted, other blocks schematic
     - supply
   * - oscillation_typical (%)
     - at most 0.1
     - 0.0009423
     - 
     - 
     - int_pair extracted, other blocks schematic
     - osc
   * - limit_cycle (%)
     - at most 1
     - 0.04889
     - 0.007409
     - 0.4575
     - int_pair extracted, other blocks schematic
     - osc
   * - hold_offset (mV)
     - -6 to -4
     - -4.921
     - -5.11
     - -4.917
     - int_pair extracted, other blocks schematic
     - hold
   * - buffer_stability (deg)
     - at least 45
     - 70.66
     - 79.26
     - 64.75
     - int_pair extracted, other blocks schematic
     - buffer_loop
   * - ccii_stability (deg)
     - at least 45
     - 51.87
     - 52.88
     - 50.63
     - int_pair extracted, other blocks schematic
     - ccii_loop
   * - model_agreement (%)
     - -2 to 2
     - 0.5079
     - 0.7442
     - 1.022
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
     - 1.387
     - 1.437
     - 1.326
     - model against transistors (int_pair extracted, other blocks schematic)
     - model
   * - sigma_omega
     - 0.07 to 0.11
     - 0.08376
     - 0.08524
     - 0.07918
     - int_pair extracted, other blocks schematic
     - osc
   * - a_over_e
     - 2.21 to 2.81
     - 2.567
     - 2.53
     - 2.618
     - int_pair extracted, other blocks schematic
     - osc
   * - s3_breakpoint
     - 0.9 to 1.1
     - 0.9862
     - 0.9839
     - 0.9857
     - int_pair extracted, other blocks schematic
     - osc
   * - section_conductance
     - at least 0.97
     - 0.9908
     - 0.993
     - 0.9866
     - int_pair extracted, other blocks schematic
     - conductor
   * - outer_slope_match
     - 0.98 to 1.02
     - 0.9467, missed
     - 0.9668, missed
     - 0.9011, missed
     - int_pair extracted, other blocks schematic
     - conductor
   * - midrail_impedance (Ohm)
     - at most 50
     - 771.2, missed
     - 811.3, missed
     - 775.8, missed
     - int_pair extracted, other blocks schematic
     - conductor
   * - clip_level_samples, 10 samples
     - 0.97 to 1.03
     - 0.9785 to 1.013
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
     - 0.006929
     - -0.07619
     - 0.1354
     - int_pair extracted, other blocks schematic
     - ccii_loop
   * - s3_offset (mV)
     - -0.5 to 0.5
     - 0.0018
     - 0.07358
     - -0.06148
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
     - -0.2153
     - -0.1528
     - -0.2788
     - int_pair extracted, other blocks schematic
     - retrim
   * - release_injection_v2 (mV)
     - -0.5 to 0.5
     - -0.3301
     - -0.2417
     - -0.4856
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_held_v1 (mV)
     - -0.1 to 0.1
     - 0.0001
     - 0.0002
     - 0.0005
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_held_v2 (mV)
     - -0.1 to 0.1
     - 0.0003
     - 0.0001
     - 0.002
     - int_pair extracted, other blocks schematic
     - retrim
   * - retrim_startup (us)
     - at most 20
     - 8.597
     - 10.97
     - 7.204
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
     - 3.219, missed
     - 
     - 
     - int_pair extracted, other blocks schematic
     - startup_mismatch
   * - peak_nominal_spread, 10 samples, sigma/mean
     - at most 0.07
     - 0.05621
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - amplitude_samples (mV), 10 samples
     - 206 to 290
     - 240.9 to 262.5
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - thd_samples_stretch (dBc), stretch, 10 samples
     - at most -40
     - -41.33 to -36.57, missed
     - 
     - 
     - int_pair extracted, other blocks schematic
     - trim
   * - startup_samples (us), 10 samples
     - at most 20
     - 7.046 to 9.744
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
recorded in signoff/records. The frequency at FTRIM 32 before trim is 0.942,
0.749 and 1.207 MHz (model bench, at the corner's supply and temperature,
ATRIM at its trimmed code). Over the ten samples the peak at ATRIM 4 and the
trimmed FTRIM lies between 233.7 and 269.2 mV, the trim takes ATRIM 3 to 5,
and THD after trim lies between -41.3 and -36.6 dBc with H2 leading (-47.1 to
-37.7 dBc), which the V1 servo is planned to remove.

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
| trimmed codes FTRIM, ATRIM                | 26, 4       | 5, 3        | 58, 6       |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 0 (MHz)              | 1.3619      | 1.0927      | 1.7002      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 0 (MHz)                    | 1.3668      | 1.1009      | 1.7176      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 32 (MHz)             | 0.9422      | 0.7494      | 1.2067      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 32 (MHz)                   | 0.9470      | 0.7543      | 1.2066      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 63 (MHz)             | 0.7276      | 0.5757      | 0.9374      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 63 (MHz)                   | 0.7301      | 0.5781      | 0.9373      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at the trimmed codes (MHz)    | 0.9996      | 1.0197      | 0.9723      |
+-------------------------------------------+-------------+-------------+-------------+
| model at the trimmed codes (MHz)          | 1.0046      | 1.0273      | 0.9721      |
+-------------------------------------------+-------------+-------------+-------------+
| freq_error_pct, the largest of the four   | +0.51       | +0.74       | +1.02       |
+-------------------------------------------+-------------+-------------+-------------+
| monotonic                                 | 1           | 1           | 1           |
+-------------------------------------------+-------------+-------------+-------------+
| max_trim_step_pct (FTRIM 0 to 1)          | 1.39        | 1.44        | 1.33        |
+-------------------------------------------+-------------+-------------+-------------+
| model OUT peak at the trimmed codes (mV)  | 231.4       | 234.3       | 240.9       |
+-------------------------------------------+-------------+-------------+-------------+
| model THD over 200 periods (dBc)          | -45.1       | -45.0       | -45.1       |
+-------------------------------------------+-------------+-------------+-------------+
| model H2 (dBc)                            | -63.1       | -67.6       | -57.3       |
+-------------------------------------------+-------------+-------------+-------------+
| model H3 (dBc)                            | -45.2       | -45.0       | -45.4       |
+-------------------------------------------+-------------+-------------+-------------+
| model H5 (dBc)                            | -66.0       | -65.8       | -66.4       |
+-------------------------------------------+-------------+-------------+-------------+
| model H7 (dBc)                            | -94.4       | -95.0       | -95.9       |
+-------------------------------------------+-------------+-------------+-------------+
| model H9 (dBc)                            | -91.9       | -91.3       | -92.2       |
+-------------------------------------------+-------------+-------------+-------------+
| model H4, H6, H8 (dBc)                    | below -100  | below -104  | below -95   |
+-------------------------------------------+-------------+-------------+-------------+

The model carries the frequency and the conductor's odd harmonics. Its THD
lies about 4.5 dB below the transistors' (-40.6 dBc at tt, held bench),
because it holds no second harmonic of the buffer and the sections' offsets
and no distortion of the integrators, and its OUT peak lies 5 to 9 % below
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
| bias (mirrors, constant-gm reference,  | 105.2     |
| Ic divider)                            |           |
+----------------------------------------+-----------+
| core midrail follower                  | 40.9      |
+----------------------------------------+-----------+
| buffer midrail follower                | 9.7       |
+----------------------------------------+-----------+
| int_pair (both integrators, hold)      | 53.2      |
+----------------------------------------+-----------+
| conductor (S1, S2, S3)                 | 29.6      |
+----------------------------------------+-----------+
| output buffer                          | 299.7     |
+----------------------------------------+-----------+
| total                                  | 538.4     |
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
| core midrail follower                  | 15      | 1,251     |
+----------------------------------------+---------+-----------+
| buffer midrail follower                | 15      | 2,301     |
+----------------------------------------+---------+-----------+
| bias                                   | 77      | 2,606     |
+----------------------------------------+---------+-----------+
| conductor S1 (ccii)                    | 19      | 2,539     |
+----------------------------------------+---------+-----------+
| conductor S2 (clip_sink)               | 23      | 1,471     |
+----------------------------------------+---------+-----------+
| conductor S3 (clip_source)             | 30      | 2,089     |
+----------------------------------------+---------+-----------+
| output buffer                          | 17      | 9,503     |
+----------------------------------------+---------+-----------+
| total of the blocks not drawn          |         | 21,759    |
+----------------------------------------+---------+-----------+

With int_pair, the macro comes to about 120,000 um2 before top-level wiring,
of which the two capacitor banks and their ring of dummies take most.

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
