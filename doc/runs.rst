=================================
titratedsine runs outside CI
=================================

1. Transient time
=================

One 40 us transient of the whole macro at tt, from .ic near the cycle with
the 5 ns step of the measuring decks, was timed on the design before the
matched mirrors and the midrail leaf (design failures 8 and 9) with
``PYTHONPATH=python python3 -m titratedsine.main --stop 40e-6``. It took 93 s
of wall time on one thread, with three other ngspice runs on the 8-core
machine, for 8016 time points. A 10 us run of the same deck took 36 s with
and without KLU. The plan allows 60 s for such a run, so the transient is
about 1.5 times over its budget. The measuring runs of the trim are 16 us
long for that reason. On the present design, with up to 22 runs sharing the
machine, each 16 us run of the trim took 60 to 130 s. The whole CI time is
recorded in section 3.

2. Crossings
============

Each block's shortest bench was run once on the schematic at the crossings
that the specification's ranges allow, outside CI, on the design as it
stands. The fast and hot crossing at low supply was run with ``signoff sim
signoff/titratedsine.toml BENCH --corner fast --at vdd=1.62``. The passives
against the transistors were run from the decks that signoff wrote, with the
resistor and capacitor corners swapped, by ngspice directly. ff with res and
cap high used the fast decks at 70 C (1.62 V for hold, ccii_loop and
buffer_loop, 1.98 V for osc). ss with res and cap low used the slow decks at
1.62 V and 0 C. The table below gives the figures.

+-------------+-----------------------+------------------+--------------------+--------------------+
| Bench       | Figure                | ff, 1.62 V, 70 C | ff, res and cap    | ss, res and cap    |
|             |                       |                  | high               | low                |
+=============+=======================+==================+====================+====================+
| hold        | offset_mv             | -5.84            | -5.45              | -5.96              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| ccii_loop   | phase_margin_deg      | 61.3             | 53.1               | 55.7               |
+-------------+-----------------------+------------------+--------------------+--------------------+
| buffer_loop | phase_margin_deg      | 73.5             | 70.4               | 68.6               |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | period_spread_pct     | 0.0012           | 0.0021             | 0.0012             |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | cycle_spread_pct      | 0.52             | 0.75               | 0.0008             |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | freq_mhz at FTRIM 32  | 1.179            | 0.693              | 1.219              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | sigma_omega           | 0.084            | 0.066              | 0.091              |
+-------------+-----------------------+------------------+--------------------+--------------------+
| osc         | a_over_e              | 3.14             | 2.86               | 2.40               |
+-------------+-----------------------+------------------+--------------------+--------------------+

Every locked row held at every crossing. The hold offset at ss with res and
cap low lies 0.04 mV inside its limit, which leaves no room for the layout.
The project rows sigma_omega and a_over_e miss at the ff crossings as they do
at the fast corner, and stand in signoff/pending. ff with res and cap high
runs at 0.693 MHz at FTRIM 32, so the period law asks for code 1 there, at the
low end of the trim range.

3. CI time
==========

.ci/run prints the wall time of the test command on its last line. On a
clean clone with an empty HOME, on the 8-core machine, the test command
(netlists, pytest and ``signoff run`` with its 17 rows, mismatch samples and
the planted fault) took 999 s, of which the spec group took 986 s. The whole
of .ci/run, with the apt and pip installs, took 16 min 55 s and ended with
SIGNOFF OPEN.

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

The stretch row asks for -40 dBc at OUT after trim. Three states of the design
were measured with ``signoff sim signoff/titratedsine.toml held --corner
fast``, the corner with the highest THD. None of them held sigma/omega near
0.07 at every corner, which the stretch needs, so none was a targeted attempt
at it. The table below gives the figures at the four supply and temperature
points of the fast corner.

+---+---------------------------------------------+------------------+-----------------+
| # | Design                                      | THD (dBc)        | H2 at OUT (dBc) |
+===+=============================================+==================+=================+
| 1 | clipping sections at 4 Ic, schematic        | -37.6 to -39.4   | not measured    |
+---+---------------------------------------------+------------------+-----------------+
| 2 | first extracted int_pair, 22 um compensation| -35.3 to -39.3   | -35.9 to -42.0  |
+---+---------------------------------------------+------------------+-----------------+
| 3 | short X wiring, 19 um compensation, RN1 27  | -36.8 to -38.7   | -38.0 to -41.3  |
+---+---------------------------------------------+------------------+-----------------+

The second harmonic leads at 70 C in every state, so the stretch waits for the
clip levels and outer slopes of S2 and S3 to match within 2 %.
