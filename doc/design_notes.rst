===============================
titratedsine design failures
===============================

Each section below is a failure met while the first-cut schematic was built,
with its cause and the fix that stands in the design.

1. lvt input pair stopped the simulator
=======================================

An nfet_01v8_lvt input pair at L = 1 um with a narrow finger stopped ngspice
with a fatal model-parameter error (pclm not positive) in the bin that the
finger fell in. The CCII+ and the buffer pairs were widened to fingers of
4 um and 5 um, whose bins hold a valid pclm, and the pair keeps its area for
offset.

2. CCII+ follower loops with Miller compensation
================================================

A Miller capacitor across the X driver did not hold the follower loops at
45 degrees, because the X stage's own gain into the section resistors is only
about 3. The dominant pole was moved to the gate node ng with a MIM capacitor
to VDD. A 7 kOhm res_high_po in series with it adds a zero near the crossover,
which keeps the core midrail follower, with its 100 fF X wire estimate, above
45 degrees at every corner (ccii_loop).

3. Binary amplitude trim
========================

A binary-weighted Ic mirror cannot give steps of at most 8 % over 25 % each
way about code 4, since its steps are equal in current and not in ratio. Ic is
now the output of a ratio divider, (23 + k)/(30 - k) units, whose steps are
near geometric at about 7.8 %.

4. Hold offset at -5.30 mV and drifting
========================================

The first hold divider used a top resistor unlike the units of its string,
so the end resistance of the units did not cancel and the divider alone gave
5.30 mV instead of 5.00 mV. The divider is now 180 identical units. The core
midrail follower also carries the divider's 5 uA, so its tail current was
raised to 15 uA to keep its input pair balanced. hold gives
-5.55 mV (tt), -5.64 mV (slow) and -5.61 mV (fast) on the schematic.

5. A/E of 2.92 with the first section resistors
================================================

RN1 and Rc were first set to the ratios of the plan (R/0.46 and R/0.36). The
sections' current gains and the excess phase of the loop moved both slopes,
and the first state ran at 2.92 times the breakpoint. RN1 and both Rc were
then set from the slopes measured in place, to 26 units against 10 units of
R, which gives A/E of 2.46 at tt in osc.

6. A/E above its window at the fast corner
==========================================

osc first took growth and breakpoints at FTRIM 32, and the fast corner gave
A/E of 2.87 against an upper bound of 2.81, while tt gave 2.46 and slow 2.29.
The untrimmed frequency at fast is 1.19 MHz, and the loop's excess phase grows
with frequency, so both slopes were lower than at the 1 MHz that the part runs
at after trim. A run at FTRIM 63 (0.92 MHz) at fast gave 2.60. osc now takes
these figures in a third run at the code that the period law picks from its
first run, and gives A/E of 2.70 at fast, at FTRIM 51 and 1.006 MHz.

7. Output THD of -31 dBc at the fast corner
===========================================

held at the fast corner gave -31.4 dBc at 1.98 V and 70 C, mostly second
harmonic, while V2 itself was at -45 dBc. The buffer's midrail follower
carried 2.5 uA of class-A current against up to 2.7 uA of signal current in
the gain network at res low, so it clipped and VMB swung 18.7 mV peak to peak
with large harmonics, which the buffer passed to OUT with a gain of 1.5. Its X
current was raised to 5 uA. Raising its tail current too cut its own loop's
phase margin to 47 degrees at slow, so the tail stays at 2.5 uA. A 16 us run
at the fast corner and the trimmed codes then gave -42.6 dBc of second and
-44.3 dBc of third harmonic at OUT.
