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

4. Characteristics
==================

The table below gives every row of the specification and of the project,
from the ``signoff run signoff/titratedsine.toml`` of one clean-clone .ci/run
of this design (runs outside CI, section 3). int_pair is simulated from its
extracted layout (Magic, capacitance), and the other blocks from their
schematics with estimated wire loads. The model rows compare the Verilog-A
model with those transistors. The codes are trimmed at 1.8 V and 27 C and
held. The corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors
high, 1.62 V, 0 C) and fast (ff, resistors and capacitors low, 1.98 V, 70 C).

+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| Row                                       | Limit           | tt               | slow             | fast             | Bench            |
+===========================================+=================+==================+==================+==================+==================+
| freq_trimmed (MHz)                        | 0.99 to 1.01    | 0.9989           | 1.0050           | 0.9975           | trim             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| freq_trimmed_mismatch, 10 samples (MHz)   | 0.99 to 1.01    | 0.9962 to 1.0039 |                  |                  | trim             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| freq_drift, worst point (%)               | -6 to 6         | -2.69            | -2.73            | -2.76            | held             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| amplitude (mV)                            | 200 to 300      | 243.1            | 246.6            | 251.1            | held             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| thd (dBc)                                 | at most -30     | -40.56           | -40.53           | -40.48           | held             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| thd_stretch (dBc), stretch                | at most -40     | -40.56           | -40.53           | -40.48           | held             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| startup (us)                              | at most 20      | 8.07             | 7.76             | 8.75             | held             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| supply_current (uA)                       | at most 650     | 532.9            |                  |                  | supply           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| oscillation_typical (%)                   | at most 0.1     | below 0.001      |                  |                  | osc              |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| limit_cycle (%)                           | at most 1       | 0.046            | 0.0064           | 0.45             | osc              |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| hold_offset (mV)                          | -6 to -4        | -4.92            | -5.11            | -4.92            | hold             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| buffer_stability (deg)                    | at least 45     | 70.7             | 79.3             | 64.7             | buffer_loop      |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| ccii_stability (deg)                      | at least 45     | 51.9             | 52.9             | 50.7             | ccii_loop        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| model_agreement (%)                       | -2 to 2         | 0.55             | 0.74             | 0.53             | model            |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| trim_monotonic                            | 1               | 1                | 1                | 1                | model            |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| trim_step_stretch (%), stretch            | at most 1.5     | 1.39             | 1.44             | 1.33             | model            |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| sigma_omega (project)                     | 0.07 to 0.11    | 0.084            | 0.085            | 0.079            | osc              |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| a_over_e (project)                        | 2.21 to 2.81    | 2.56             | 2.53             | 2.62             | osc              |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| s3_breakpoint (project)                   | 0.9 to 1.1      | 0.988            | 0.985            | 0.996            | osc              |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| section_conductance (project)             | at least 0.97   | 0.990            | 0.993            | 0.985            | conductor        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| outer_slope_match (project)               | 0.98 to 1.02    | 0.947, missed    | 0.967, missed    | 0.902, missed    | conductor        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| clip_level_match (project)                | 0.98 to 1.02    | 1.002            | 1.000            | 1.010            | conductor        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| midrail_impedance (project, Ohm)          | at most 50      | 771, missed      | 811, missed      | 776, missed      | conductor        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| s2_offset (project, mV)                   | -0.5 to 0.5     | 0.03             | -0.04            | 0.15             | ccii_loop        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| s3_offset (project, mV)                   | -0.5 to 0.5     | -0.02            | 0.04             | -0.06            | ccii_loop        |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| atrim_table (project, %)                  | at most 1       | 0.14             | 0.15             | 0.51             | bias             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| reference_start (project)                 | 0.99 to 1.01    | 1.000            | 1.000            | 1.000            | bias             |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| release_injection_v1 (project, mV)        | -0.5 to 0.5     | -0.21            | -0.15            | -0.28            | retrim           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| release_injection_v2 (project, mV)        | -0.5 to 0.5     | -0.33            | -0.24            | -0.49            | retrim           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| retrim_held_v1, v2 (project, mV)          | -0.1 to 0.1     | 0.0001, 0.0004   | 0.0003, 0.0005   | 0.0005, 0.0021   | retrim           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| retrim_startup (project, us)              | at most 20      | 8.57             | 10.94            | 7.19             | retrim           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| retrim_clean_start (project)              | 0               | 0                | 0                | 0                | retrim           |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| equilibrium_sigma (project, mV), 10       | at most 1       | 3.2, missed      |                  |                  | startup_mismatch |
| samples                                   |                 |                  |                  |                  |                  |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| startup_samples (project, us), 10 samples | at most 20      | 6.52 to 11.27    |                  |                  | startup_mismatch |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+
| poly_noise (project)                      | 0.9 to 1.1      | 1.000            | 1.000            | 1.000            | noise            |
+-------------------------------------------+-----------------+------------------+------------------+------------------+------------------+

Rows marked "missed" stand in signoff/pending with their reasons and the
attempts made. The frequency at FTRIM 32 before trim is 0.942, 0.749 and
1.206 MHz (model bench, at the corner's supply and temperature, ATRIM at its
trimmed code).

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
| transistors at FTRIM 0 (MHz)              | 1.3607      | 1.0927      | 1.7068      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 0 (MHz)                    | 1.3664      | 1.1008      | 1.7159      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 32 (MHz)             | 0.9416      | 0.7494      | 1.2058      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 32 (MHz)                   | 0.9468      | 0.7543      | 1.2056      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at FTRIM 63 (MHz)             | 0.7272      | 0.5757      | 0.9367      |
+-------------------------------------------+-------------+-------------+-------------+
| model at FTRIM 63 (MHz)                   | 0.7300      | 0.5781      | 0.9366      |
+-------------------------------------------+-------------+-------------+-------------+
| transistors at the trimmed codes (MHz)    | 0.9989      | 1.0197      | 0.9716      |
+-------------------------------------------+-------------+-------------+-------------+
| model at the trimmed codes (MHz)          | 1.0044      | 1.0272      | 0.9714      |
+-------------------------------------------+-------------+-------------+-------------+
| freq_error_pct, the largest of the four   | +0.55       | +0.74       | +0.53       |
+-------------------------------------------+-------------+-------------+-------------+
| monotonic                                 | 1           | 1           | 1           |
+-------------------------------------------+-------------+-------------+-------------+
| max_trim_step_pct (FTRIM 0 to 1)          | 1.39        | 1.44        | 1.33        |
+-------------------------------------------+-------------+-------------+-------------+
| model OUT peak at the trimmed codes (mV)  | 228.0       | 233.1       | 229.9       |
+-------------------------------------------+-------------+-------------+-------------+
| model THD over 200 periods (dBc)          | -45.1       | -45.0       | -45.1       |
+-------------------------------------------+-------------+-------------+-------------+
| model H2 (dBc)                            | -62.8       | -67.5       | -56.9       |
+-------------------------------------------+-------------+-------------+-------------+
| model H3 (dBc)                            | -45.2       | -45.0       | -45.4       |
+-------------------------------------------+-------------+-------------+-------------+
| model H5 (dBc)                            | -66.0       | -65.8       | -66.6       |
+-------------------------------------------+-------------+-------------+-------------+
| model H7 (dBc)                            | -94.8       | -95.3       | -97.2       |
+-------------------------------------------+-------------+-------------+-------------+
| model H9 (dBc)                            | -91.8       | -91.2       | -92.1       |
+-------------------------------------------+-------------+-------------+-------------+
| model H4, H6, H8 (dBc)                    | below -100  | below -105  | below -95   |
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
| Output noise, 10 kHz to 10 MHz (uV rms)   | 358.9  | 334.5  | 392.5  |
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
| bias (mirrors, constant-gm reference,  | 101.3     |
| Ic divider)                            |           |
+----------------------------------------+-----------+
| core midrail follower                  | 40.9      |
+----------------------------------------+-----------+
| buffer midrail follower                | 9.7       |
+----------------------------------------+-----------+
| int_pair (both integrators, hold)      | 53.2      |
+----------------------------------------+-----------+
| conductor (S1, S2, S3)                 | 28.1      |
+----------------------------------------+-----------+
| output buffer                          | 299.7     |
+----------------------------------------+-----------+
| total                                  | 532.9     |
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
| bias                                   | 77      | 2,288     |
+----------------------------------------+---------+-----------+
| conductor S1 (ccii)                    | 19      | 2,539     |
+----------------------------------------+---------+-----------+
| conductor S2 (clip_sink)               | 23      | 1,029     |
+----------------------------------------+---------+-----------+
| conductor S3 (clip_source)             | 30      | 1,261     |
+----------------------------------------+---------+-----------+
| output buffer                          | 17      | 9,503     |
+----------------------------------------+---------+-----------+
| total of the blocks not drawn          |         | 20,171    |
+----------------------------------------+---------+-----------+

With int_pair, the macro comes to about 118,000 um2 before top-level wiring,
of which the two capacitor banks and their ring of dummies take most.

9. Plots
========

The plots come from ``make plots`` (tools/plot_datasheet.py) and ``make
layout_png`` (tools/plot_layout.py). Start-up, spectrum and phase portrait are
two transistor runs at tt with the extracted int_pair at FTRIM 26 and ATRIM 4.
The spectrum is taken over the last 16 whole periods of a 60 us run. The trim
plot is the model's sweep at each corner from the model bench.

.. image:: startup_tt.png

.. image:: spectrum_tt.png

.. image:: phase_tt.png

.. image:: trim_codes.png

.. image:: int_pair_layout.png
