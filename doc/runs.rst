=================================
titratedsine runs outside CI
=================================

1. Transient time
=================

One 40 us transient of the whole macro at tt, from .ic near the cycle with
the 5 ns step of the measuring decks, was timed on the design before the
midrail snubber with
``PYTHONPATH=python python3 -m titratedsine.main --stop 40e-6``, with int_pair
from its extracted layout. It took 26 s of wall time on one thread on a
machine with little else running, inside the 60 s that the plan allows. The
measuring runs of the trim are 16 us long, and took 11 to 16 s each alone and
30 to 80 s with a whole signoff run sharing the machine. The first-cut
schematic had taken 93 s for the same run with three other ngspice runs on the
machine, so the two times were not taken under the same load. On the slower
day of section 3, the same 40 us run took 93 s on the design with the midrail
snubber of design failures, section 36, and 98 s on commit 581d919 before it,
the two run side by side with nothing else on the machine. The whole CI time
is recorded in section 3.

2. Crossings
============

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, on this design with int_pair from
its extracted layout. The fast and hot crossing at low supply was run with
``signoff sim signoff/titratedsine.toml BENCH --corner fast --at vdd=1.62``.
The passives against the transistors were run by ngspice on copies of the
decks that signoff wrote for the fast and slow corners, with the resistor and
capacitor parameter files swapped: ff at 1.98 V and 70 C with res and cap
high, and ss at 1.62 V and 0 C with res and cap low. The table below gives the
figures. FTRIM 32 frequency and code are those of osc at the crossing's supply
and temperature. hold, ccii_loop and osc were run again after the midrail
snubber of design failures, section 36, and ccii_loop then opened its loops
held and running. The buffer_loop figures are from the bench's double
injection (design failures, section 30), on the design before the snubber,
and were not run again, since the buffer's midrail follower did not change
and buffer_loop gives the same figures at the three corners in both runs of
section 3.

+-------------+-----------------------+------------------+--------------------+--------------------+
| Bench       | Figure                | ff, 1.62 V, 70 C | ff, res and cap    | ss, res and cap    |
|             |                       |                  | high               | low                |
+=============+=======================+==================+====================+====================+
| hold        | offset_mv             | -5.03            | -4.72              | -5.11              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| ccii_loop   | phase_margin_deg      | 50.4             | 46.9               | 50.3               |
+-------------+-----------------------+------------------+--------------------+--------------------+
| buffer_loop | phase_margin_deg      | 64.5             | 76.4               | 65.9               |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | period_spread_pct     | 0.0012           | 0.0007             | 0.0013             |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | cycle_spread_pct      | 0.40             | 0.60               | 0.011              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | freq_mhz at FTRIM 32  | 1.192            | 0.711              | 1.263              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | trim code of the law  | 52               | 2                  | 59                 |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | sigma_omega           | 0.076            | 0.087              | 0.078              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | a_over_e              | 2.52             | 2.70               | 2.40               |
+-------------+-----------------------+------------------+--------------------+--------------------+

Every locked row held at every crossing, and so did sigma_omega and
a_over_e. The hold offset keeps at least 0.72 mV to both limits of -6 and
-4 mV, and both passive crossings trim inside the range, ff with res and cap
high at code 2. The worst follower loop at ff with res and cap high is
integrator 1 at the V2 peak, 46.9 degrees.

3. CI time
==========

.ci/run prints the wall time and the CPU time (user plus sys, every process
that the test command waits for) of the test command on its last line. On a
clean clone of commit c502d88 with an empty HOME and a copy of the shared
folder beside it, on the 8-core machine with nothing else running, the test
command took 2153 s of wall time and 14860 s of CPU time (248 core-minutes).
It builds the netlists, the model, the int_pair layout and its LVS netlist,
runs pytest (224 tests) and runs ``signoff run`` on both configurations.
int_pair's spec group took 126 s and its two planted faults 124 s, and it
ended with SIGNOFF PASS. titratedsine's spec group took 1503 s, with its 37
rows, the mismatch samples and the model bench at each corner, and its two
planted faults 391 s. It ended with SIGNOFF OPEN, with 33 of 37 rows met and
the other four (outer_slope_match, equilibrium_sigma, which is out of reach on
its three records, midrail_impedance and peak_nominal_spread) in
signoff/pending. The README's table and the datasheet's figures are those of
this run. The clean-clone run of commit 0ecb425 before it, whose ccii_loop
left S2 and S3 out of the swing-peak passes, took 2027 s of wall time and
13992 s of CPU time (233 core-minutes) and gave the same table to the last
digit.

The machine ran about 1.9 times slower that day than for the runs below. Just
after the run of commit 0ecb425, ``make signoff`` (the test command less its
build and pytest) on a clean build of commit 581d919, the design before the
midrail snubber of design failures, section 36, took 1872 s of wall time and
12715 s of CPU time (212 core-minutes) on it, against 6594 s for that design's
whole test command recorded below. Side by side on that day, with nothing else
on the machine, osc at tt took 206 s against 178 s, the model bench at tt 692
s of CPU time against 641 s, and the 40 us run of section 1 93 s against 98 s,
while ccii_loop's running passes of that commit add about 110 s at each
corner, before the S2 and S3 passes of c502d88 were added. At that machine
speed both designs exceed the 180 core-minutes that a 2-core CI machine allows
in its 120 minutes. A first clean-clone run of commit 68fc36f, with other runs
on the machine in its first minutes, took 2016 s and 13789 s and missed only
peak_nominal_spread outside the pending list.

The runs below were made on the design before the snubber. On a clean clone of
commit b9181f7 the test command took 1009 s of wall time and 6497 s of CPU
time (108 core-minutes). int_pair's spec group took 92 s and its two planted
faults 92 s, and it ended with SIGNOFF PASS. titratedsine's spec group took
620 s and its two planted faults 200 s, and it ended with SIGNOFF OPEN, with
34 of 37 rows met. An earlier clean-clone run of commit deebbd0, whose only
difference in the configuration was that the three sample rows of the trim ran
the trim bench a second time at each sample, took 1160 s of wall time and 7577 s
of CPU time and gave the same figures to the last digit. A last clean-clone
run of commit 07b92a6, which changed only documents and the default time-out
of the runs module, took 1023 s of wall time and 6594 s of CPU time
(110 core-minutes) and ended with the same verdicts.

4. Schematic netlist comparison
===============================

The six leaves (ccii, ccii_nx, midrail, bias, trim_switch and out_buffer)
are drawn in xschem with wires. Each replaced a schematic that had been
placed from a device list with a net label on every pin. The netlist of each
drawn leaf from ``make netlists``, run on an empty build/xschem, was compared
once with the netlist of the schematic it replaced, device by device. The
comparison checked the subcircuit line with its port order, the device count,
and for each device the model, every size parameter (W, L, nf, mult and the
junction-area expressions, L of the resistors, W, L and MF of the capacitors)
and the net on each pin. The two ends of a resistor or capacitor were allowed
to swap, but none had swapped. The table below gives the result.

+-------------+---------+-------------+
| Leaf        | Devices | Differences |
+=============+=========+=============+
| ccii        | 19      | 0           |
+-------------+---------+-------------+
| ccii_nx     | 24      | 0           |
+-------------+---------+-------------+
| midrail     | 15      | 0           |
+-------------+---------+-------------+
| bias        | 65      | 0           |
+-------------+---------+-------------+
| trim_switch | 1       | 0           |
+-------------+---------+-------------+
| out_buffer  | 16      | 0           |
+-------------+---------+-------------+

On the drawn leaves, ``signoff sim signoff/titratedsine.toml hold --corner
tt``, which uses all six, gave an offset_mv of -5.62.

The two clipping leaves drawn later, clip_sink (19 devices) and clip_source
(26 devices), were compared the same way with the netlists they were drawn
from, with no difference but the junction perimeters of each input pair, where
the source netlist carried a wrong value and the drawn expressions are kept.

5. THD stretch attempts
=======================

The stretch row asks for -40 dBc at OUT after trim. Each state below was
measured with ``signoff sim signoff/titratedsine.toml held`` at the corners
named, with int_pair from its extracted layout. The first three states were
measured before the stretch was aimed at and none held sigma/omega near
0.07 at every corner. The attempts that followed were aimed at it. The table
gives THD and H2 at OUT at the corner's own supply and temperature.

+---+-------------------------------------------------+-------------------------+-------------------------+
| # | Design                                          | THD (dBc), tt/slow/fast | H2 (dBc), tt/slow/fast  |
+===+=================================================+=========================+=========================+
| 1 | clipping sections at 4 Ic, schematic            | fast -37.6 to -39.4     | not measured            |
+---+-------------------------------------------------+-------------------------+-------------------------+
| 2 | first extracted int_pair, 22 um compensation    | fast -35.3 to -39.3     | fast -35.9 to -42.0     |
+---+-------------------------------------------------+-------------------------+-------------------------+
| 3 | short X wiring, 19 um compensation, RN1 27      | -38.7, -38.9, -37.2     | fast -38.0 to -41.3     |
+---+-------------------------------------------------+-------------------------+-------------------------+
| A | integrator reference (design failures, section  | -39.1, -39.2, -38.3     | -42.8, not kept, -40.9  |
|   | 25), sigma/omega 0.077 to 0.083                 |                         |                         |
+---+-------------------------------------------------+-------------------------+-------------------------+
| B | A with RB at 120 um, sigma/omega 0.072 to 0.079 | no figure               | no figure               |
+---+-------------------------------------------------+-------------------------+-------------------------+
| C | A with the buffer's gain network doubled and CF | -40.5, not run, -40.3   | -45.4, not run, -43.9   |
|   | (design failures, section 27)                   |                         |                         |
+---+-------------------------------------------------+-------------------------+-------------------------+
| D | C with the clipping leaves as units and only    | -40.6, -40.5, -40.5     | -45.4, -45.9, -43.6     |
|   | the integrator tails on the reference (final)   |                         |                         |
+---+-------------------------------------------------+-------------------------+-------------------------+

In attempt A the second harmonic at OUT at fast (-40.9 dBc) was 4.7 dB above
V2's own (-45.6 dBc), and the buffer's midrail VMB swung 13.6 mV peak to peak
with 0.93 mV of second harmonic, which attempt C removed. Attempt B lowered
the growth rate and A/E together, and at fast the amplitude at ATRIM 4 fell to
192 mV, which no ATRIM code brings within half a step of 250 mV, so held
stopped with an error. State D is from the clean-clone CI run of commit
07b92a6. Its worst of the four supply and temperature points of each corner
is -40.35 dBc (tt), -40.22 dBc (slow) and -40.20 dBc (fast), so the stretch
is met with little margin. With the midrail snubber of design failures,
section 36, the run of section 3 gives -40.66, -40.63 and -40.32 dBc there.

6. Records of the datasheet
===========================

The datasheet's records that CI does not make were run on this design with
int_pair from its extracted layout and the other blocks from their
schematics. ``make currents`` ran the block_current bench at tt, and its sum
of 535.57 uA equals the supply bench's figure. ``make plots_transistor`` ran
the two transistor runs at tt for the start-up, spectrum and phase plots. The
trim plot was drawn by ``tools/plot_datasheet.py --model`` from the
model_sweep.csv of each corner's model bench of the clean-clone run of
section 3, and the kick plot and table by ``tools/kick_startup.py --whole``
on the same model benches, with the equilibrium spread of that run's
startup_mismatch bench given as ``--mean-v1 -0.10 --mean-v2 1.65 --sigma-v1
3.95 --sigma-v2 7.39 --correlation -0.46`` (33 model runs in 4.7 s). ``python3
tools/area_estimate.py`` read the leaf netlists of ``make netlists``. The
noise figures are those of the noise bench in the run of section 3.

7. Model agreement while the model was built
============================================

The model bench was run with ``signoff sim`` at each corner after each change
of the model or its bench. The table below gives freq_error_pct, the largest
error of the four codes compared.

+---+--------------------------------------------------+-------+-------+-------+
| # | Model and bench                                  | tt    | slow  | fast  |
+===+==================================================+=======+=======+=======+
| 1 | integrators from int_pair alone (estimate from   | +1.6  |       |       |
|   | the block figures, FTRIM 32 only)                |       |       |       |
+---+--------------------------------------------------+-------+-------+-------+
| 2 | in-place admittances, clip parts lagged,         | +0.55 | +0.87 | -0.31 |
|   | conductor at ATRIM 4                             |       |       |       |
+---+--------------------------------------------------+-------+-------+-------+
| 3 | 2 with the conductor at the trimmed ATRIM and    | +0.55 | +0.74 | +0.53 |
|   | 40 us transistor records (final)                 |       |       |       |
+---+--------------------------------------------------+-------+-------+-------+

In state 2 the slow sweep first stopped at code 61, whose 40 us record had
not settled (design review, finding 37). At fast, state 3 moves the largest
error from FTRIM 32 to FTRIM 0, where the transistors' 16 us record had read
0.12 % high.

8. Clip path over the fixed-seed samples
========================================

The clip current path of design failures, section 34, was judged over CI's
ten fixed-seed samples at tt by the clean-clone sign-off run of commit
07b92a6, before the midrail snubber of design failures, section 36, with
int_pair extracted and the other blocks schematic. The snubber's devices
moved the draws, so CI's samples are now other parts (section 3). The table below gives the spread of
the conductor bench's figures and the trim bench's peak over those samples.

+-----------------------------------------------+----------------+-----------+------------------+
| Figure                                        | Mean           | Sigma (%) | Range            |
+===============================================+================+===========+==================+
| E- across Rc2 (mV)                            | 37.98          | 0.87      | 37.61 to 38.80   |
+-----------------------------------------------+----------------+-----------+------------------+
| E+ across Rc3 (mV)                            | 37.80          | 1.11      | 36.86 to 38.38   |
+-----------------------------------------------+----------------+-----------+------------------+
| clip_level_ratio, E+ over E-                  | 0.995          | 1.10      | 0.979 to 1.013   |
+-----------------------------------------------+----------------+-----------+------------------+
| S1 conductance (G0)                           | -0.370         | 1.32      | -0.378 to -0.364 |
+-----------------------------------------------+----------------+-----------+------------------+
| S2 conductance (G0)                           | -0.371         | 2.98      | -0.389 to -0.353 |
+-----------------------------------------------+----------------+-----------+------------------+
| S3 conductance (G0)                           | -0.372         | 3.02      | -0.393 to -0.350 |
+-----------------------------------------------+----------------+-----------+------------------+
| peak at ATRIM 4 and the trimmed FTRIM (mV)    | 252.2          | 5.6       | 233.7 to 269.2   |
+-----------------------------------------------+----------------+-----------+------------------+
| verified peak after trim (mV)                 | 250.0          | 2.8       | 240.9 to 262.5   |
+-----------------------------------------------+----------------+-----------+------------------+

The sections' own gains set most of the peak's spread (design failures,
section 34). On the same seeds before the change, with the old mirrors, the
trim bench gave a peak spread of 6.6 % over mean (``signoff sim
signoff/titratedsine.toml trim --corner tt --samples 10``). The draws differ
between the two netlists, since a change of devices moves the order of the
draws.

9. Mismatch run on seeds that CI does not use
=============================================

``make mismatch`` ran the production trim at tt, 1.8 V and 27 C on 30
mismatch samples with seeds 101 to 130, four at a time, on the design before
the midrail snubber of design failures, section 36, with int_pair
extracted and the other blocks schematic, in 298 s of wall time. Every part
trimmed, none was refused, and every verified peak lay inside 206 to 290 mV.
The table below gives the spread of the figures over the 30 parts.

+-----------------------------------------------+------------------+--------+-------+
| Figure                                        | Range            | Mean   | Sigma |
+===============================================+==================+========+=======+
| frequency after trim (MHz)                    | 0.9954 to 1.0048 | 1.0000 | 0.003 |
+-----------------------------------------------+------------------+--------+-------+
| peak at ATRIM 4 and the trimmed FTRIM (mV)    | 186.2 to 284.5   | 242.9  | 25.2  |
+-----------------------------------------------+------------------+--------+-------+
| verified peak after trim (mV)                 | 234.3 to 273.3   | 252.9  | 9.3   |
+-----------------------------------------------+------------------+--------+-------+
| THD after trim (dBc)                          | -42.3 to -36.8   | -40.3  | 1.7   |
+-----------------------------------------------+------------------+--------+-------+
| H2 after trim (dBc)                           | -52.5 to -38.0   | -45.4  | 4.4   |
+-----------------------------------------------+------------------+--------+-------+
| OUT less VMID (mV)                            | -39.9 to 64.0    | 0.6    | 26.3  |
+-----------------------------------------------+------------------+--------+-------+

The trim took ATRIM 3 on 7 parts, 4 on 13, 5 on 3, 6 on 5 and 7 on 2, and
FTRIM 25 to 27. The peak before the amplitude trim spreads 10.4 % sigma over
mean, against the plan's 7 %, which CI's ten samples met at 5.6 % on the same
design and miss at 8.0 % on their new draws after the snubber. The
sections' current gains and offsets set most of it (design failures,
section 34), and the item stands in signoff/pending. THD after trim lies
above -40 dBc on 11 of the 30 parts, with H2 leading, as the stretch row over
CI's samples shows.

10. Crossings of the trim
=========================

``make crossings`` ran the production trim at 1.8 V and 27 C and then the
held point at four crossings of process against the passives and supply,
two at a time, in 213 s of wall time, on the design before the midrail
snubber of design failures, section 36, with int_pair extracted and the other
blocks schematic. The trim codes depend only on the process and the
passives, so each pair shares its codes. The table below gives the figures.

+----------------------------------+-------+-------+----------------+-----------+-----------+--------+----------+
| Crossing                         | FTRIM | ATRIM | Peak at ATRIM  | Frequency | Amplitude | THD    | Drift    |
|                                  |       |       | 4 (mV)         | (MHz)     | (mV)      | (dBc)  | (%)      |
+==================================+=======+=======+================+===========+===========+========+==========+
| ff, res and cap high, 1.62 V, 0 C| 5     | 2     | 289.5          | 1.0077    | 233.1     | -40.65 | +1.44    |
+----------------------------------+-------+-------+----------------+-----------+-----------+--------+----------+
| ff, res and cap high, 1.98 V,    | 5     | 2     | 289.5          | 0.9689    | 242.9     | -41.21 | -2.46    |
| 70 C                             |       |       |                |           |           |        |          |
+----------------------------------+-------+-------+----------------+-----------+-----------+--------+----------+
| ss, res and cap low, 1.62 V, 0 C | 60    | 6     | 204.3          | 1.0116    | 240.3     | -40.44 | +1.43    |
+----------------------------------+-------+-------+----------------+-----------+-----------+--------+----------+
| ss, res and cap low, 1.98 V,     | 60    | 6     | 204.3          | 0.9714    | 256.6     | -40.22 | -2.60    |
| 70 C                             |       |       |                |           |           |        |          |
+----------------------------------+-------+-------+----------------+-----------+-----------+--------+----------+

The trimmed ATRIM lies at least one code from each end at every corner of
CI (4, 3 and 6 at tt, slow and fast, in the run of commit 07b92a6 and in
that of section 3) and at both crossings (2 and 6). The trimmed FTRIM lies 5
codes from the bottom and 3 from the top. With the 5.6 % spread of CI's
samples before the snubber, a part three sigma low at the ss crossing peaks at
170 mV at ATRIM 4 and trims to about 225 mV at ATRIM 7. With the 10.4 % of
the held-out run of section 9, the same part peaks at 141 mV and ATRIM 7
gives about 187 mV, which the trim refuses. That margin therefore rests on
the spread, which section 9 leaves above the plan.
