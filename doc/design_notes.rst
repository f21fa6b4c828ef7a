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
to VDD. A 7 kOhm res_high_po in series with it adds a zero near the crossover.
The capacitor is 19 um square in the ccii leaf, set on the extracted core
(section 17). The midrail leaf has 12 um with a 20 kOhm zero resistor and a
snubber on VM (section 36).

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
raised to 15 uA to keep its input pair balanced. hold then gave
-5.55 mV (tt), -5.64 mV (slow) and -5.61 mV (fast) on the schematic, before
the later changes of sections 8 to 12.

5. A/E of 2.92 with the first section resistors
================================================

RN1 and Rc were first set to the ratios of the plan (R/0.46 and R/0.36). The
sections' current gains and the excess phase of the loop moved both slopes,
and the first state ran at 2.92 times the breakpoint. RN1 and both Rc were
then set from the slopes measured in place, to 26 units against 10 units of
R, which gave A/E of 2.46 at tt in osc. With the matched mirrors of section 8
and the integrator current of section 12, RN1 went to 30 units and back to 26,
each time set from sigma/omega and A/E in osc.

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

8. Amplitude spread under mismatch
==================================

With the kit's mismatch on, the trim bench at tt found 4 of 10 fixed-seed
samples with an amplitude at ATRIM 4 between 91 and 180 mV, outside the ATRIM
range, and every sample lay below nominal. Runs with one device group's
mismatch removed at a time (by a huge mult on that group, which in these
models scales only the mismatch term, used for diagnosis and never in the
design) showed the cause. The X driver and Z copy of the S3 leaf, ccii_nx,
were W=1 L=0.5 NMOS in weak inversion, so the S3 current gain moved by about
20 %. A weak S3 loses inner negative conductance and shrinks the cycle, and a
strong one drove the loop into a rail, which is why no sample lay above
nominal. The V1 equilibrium offset moved the amplitude by only a few percent.
The S3 driver and copy are now W=1 L=16, with a W=4 L=4 diode, a wider input
pair and long reference and X source devices, and the ccii X driver and Z copy
are W=24 L=3 with W=6 L=6 sinks. The 10 samples at FTRIM 32 and ATRIM 4 then
lay between 0.86 and 1.14 times the nominal amplitude.

One step on the way used X drivers of W=32 L=4, whose 1.4 pF of gate load
made the whole macro oscillate near 7 MHz on VM and the section X nodes and
then latch, while ccii_loop still showed 49 degrees. ccii_loop returns every
section and integrator resistor to an ideal midrail, so it cannot see two
followers interacting through VM. Only osc showed the fault, and the gap
stands in signoff/pending.

9. Slow midrail followers
=========================

The larger X driver gates of section 8 slowed every ccii follower, including
the two midrail followers, whose Z output is unused. VM then swung 11 mV peak
to peak with sharp steps at the section breakpoints, and the buffer gain rose
to 2.62 at tt and 2.81 at fast, because VMB no longer held at 1 MHz. The
midrail followers are now their own leaf, midrail, with the short X driver of
the first ccii and no Z copy. VM swings 3.6 mV peak to peak and the buffer
gain is 2.50 at every corner.

10. Trim range at the slow corner
=================================

The slower integrators raised the X resistance seen in series with R1 and R2,
and the frequency at FTRIM 32 fell from 0.909 to 0.870 MHz at tt. The slow
corner then needed code 0 and reached only 0.989 MHz. The resistor unit was
shortened from L = 9.6 um to 9.1 um, which moves every frequency up by about
5 % and keeps every conductance ratio.

11. A/E with section offsets
============================

osc first added each clipping section's X-Y offset, read at the far extreme of
V1, to its clip level. With the long S3 driver of section 8 that offset grows
to 5 to 8 mV at the sinking extreme, where the section carries about twice Ic,
so it no longer stands for the offset at the breakpoint, where the section
carries Ic the other way. osc now divides by the clip levels across Rc2 and
Rc3 alone, which is E = Ic Rc as the conductor is designed.

12. Outside start latched at the fast corner
============================================

After the changes of sections 8 and 10, the outside start of osc at the fast
corner ran integrator 2's X current past its 5 uA class-A range on the first
swing, and the loop latched with V1 near VDD and V2 near VSS. The X sink and
Z copy of both integrators now carry 7.5 uA. Their tails stay at 10 uA,
because a 15 uA tail cut the integrator loops to 31 degrees at slow. The
unequal densities of the X driver and the load mirror cost about 1.2 mV of
X-Y offset, and limit_cycle at fast is 0.61 %.

13. Frequency moved by the amplitude code
=========================================

At the fast corner the trim found FTRIM 53 at 1.0078 MHz, then ATRIM 5 for the
amplitude, which moved the frequency to 1.0104 MHz, outside the 1 % window.
The amplitude code changes the clipping depth of S2 and S3 and with it the
loop's excess phase. The trim now verifies the frequency again at the final
ATRIM and moves FTRIM one code toward the target where it lies more than half
a step away.

14. Follower loops in place
===========================

The first ccii_loop rebuilt every follower with its own resistor strings and
an ideal midrail. Rebuilt in place on int_pair, with each X sense on its own
pin, the real VM and EN low, it showed the core midrail follower at 34 and 25
degrees (tt and fast) and the buffer midrail follower at 35, 44 and 28 degrees.
While held, the hold gate of V2 hangs its 5 pF bank straight on VM, and the
buffer follower drives only the gain network. The V2 gate now reaches VM
through ten divider units (about 10.6 kOhm), and the buffer follower is its own
leaf, midrail_buffer, with a 24 um compensation capacitor. Every loop then held
49.5 degrees or more at every corner. A try with the larger capacitor in both
followers slowed VM, and the oscillator latched at the fast corner. Narrower
hold gates (0.42 and 1 um) also lifted VM's margin, but their Ron times the
states' error currents moved the hold to -6.04 mV at fast, outside its
limit, so the gates kept 4 um and the isolation became a resistor string.

The first version of the in-place bench left every unmeasured break on its AC
ground, which ran those followers open loop into VM and gave VM a loop gain of
-16 dB at 1 kHz. Each pass now closes every break but the measured one.

15. Clipping sections with the X stage at N Ic
===============================================

S2 and S3 were rebuilt as two matched leaves, clip_sink and clip_source, both
with the nfet_01v8_lvt pair, an X stage at 4 Ic into Rc/4, a 1:4 Z copy and
drivers near moderate inversion. Drawn first as single wide devices, the
sections' gains came out 6 % high and 15 % low, because a wide device is not
four units (narrow-width effect). Built from fingers of the unit width, they
matched within 0.1 % at tt, and the conductor bench gave a real conductance at
1 MHz of 0.986 to 0.998 of DC, with 2 to 8 degrees of lag instead of 11 to 19.
The X stage at 4 Ic costs each clipping section about 3 Ic more, near 1.3 uA,
and returns up to 4 Ic (1.8 uA) a section through VM at the clip, inside the
15 uA that the core midrail follower can sink. The supply bench gives 519 uA at
tt against 650 uA.

A first try also raised the midrail capacitor to 24 um, and the running macro
then gave A/E of 3.27 at tt. With the midrail as before, and with an ideal VM
in a scratch run for comparison, A/E at tt is 2.77 and 2.71, so VM's own
ripple is not what moves A/E. A second try at N = 2, which halves the section
current through VM, gave no better A/E. The conductor bench, with V2 held on
VM, matches the piecewise-linear law at 150 mV within 0.007 G0. The running
macro adds about 0.058, 0.076 and 0.103 G0 of negative conductance (slow, tt,
fast), most of it the integrators' own phase at 1 MHz, which grows from 1.2 to
3.2 degrees from slow to fast. That spread alone moves A/E from 2.33 to 3.53,
more than the window allows, so a_over_e at fast stays open until the
integrators' excess phase is held within the slope budget.

The first osc bench took sigma/omega from the time between radii of 8 and
25 mV. The release now jumps V1 by several mV at once, so that time no longer
measured growth. osc now takes it from the swings of two whole cycles after
release.

16. Hold offset centred with the follower counted
=================================================

VM sits 0.4 to 0.6 mV below VMID, on top of the divider's share. The divider
is now one unit over 203 units, so VH lies VM/204 below VM and the hold gave
-4.85, -4.90 and -4.90 mV (tt, slow, fast) on the schematic.

17. Follower margins and frequency after extraction
===================================================

The first extracted int_pair carried about 620 fF of wiring on each state and
80 to 134 fF on the integrators' X nodes, against estimates of 150 and 20 fF.
Every frequency fell by 9 to 11 %, so slow trimmed at code 2, and the in-place
loops fell to 41 degrees (integrator 2, slow) and 43 degrees (S1, tt). A larger
zero resistor in the CCII+ made the integrators worse (31 degrees at slow),
because the lower zero pushed the crossover up. The CCII+ compensation
capacitor went from 17 to 22 um, which held every loop at 49 degrees or more
(19 um once the X wiring was shortened),
and the resistor unit went from L = 13.85 to 12.72 um to centre the trim
again. The larger capacitor doubles the integrators' phase at 1 MHz, which
raises A/E most at the fast corner.

18. Clip current from units of one size
=======================================

The Ic divider's outputs were units 5.5 times longer than the diode side's.
They are now the diode side's own unit, and the divider is fed by a series
stack of input units. Six units in series gave 0.36 uA instead of a sixth of
2.5 uA, because the upper units' sources sit above the bulk, so Ic at code 4
fell by 19 % and the amplitude trim would have run to its end. Five units give
0.43 uA, and Ic at code 4 is 0.44 uA. The bias bench shows the law
(23 + k)/(30 - k) within 0.14 % at tt and within 0.6 % at fast and 70 C, where
the off switches leak 3 to 4 % of a 14 nA unit. The trim's step table is that
law.

19. Clip levels of the two clipping sections
============================================

The conductor bench first placed each breakpoint where a section's
conductance had fallen to half, which measured how softly each driver turns
off and gave clip-level ratios of 0.97 to 1.06. It now reads the X swing
across each Rc at the ends of the sweep, as osc does. The reference cascode of
clip_sink was one W = 2 um device against sink fingers of 0.5 um, so reference
and sink saw different Vds; it is now 0.5 um. The clip levels then match within
0.2 % at tt, but S3 still clips 5 % higher than S2 at fast, which stands open
in signoff/pending.

20. Enable edge coupled into the held states
============================================

On the first extracted int_pair, the release step was -3.6 mV on V1 and
+2.1 mV on V2, against 0.5 mV. The gate line of the hold PMOS ran beside the
divider tap VH for the height of the cell (16.5 fF), and the EN input ran
beside V2 (3.6 fF), so the enable edge itself stepped both states. The gate
lines are now short local wires off the state and tap tracks, and EN runs
between static trim lines. Every coupling from en, en_n and en_p into v1, v2,
vh and v2h is now 0.16 fF or less, and the release step is -0.22 and -0.32 mV
at tt and -0.34 and -0.36 mV at fast.

21. Floating plates on the extracted bank
=========================================

The retrim bench preset the off units' bottom plates by name. The units of a
bit are interchangeable, so the extracted netlist keeps no such names. The
bench now ramps the supplies with EN low at code 31, so the plates are coupled
up with V1 as in a part, runs the macro, and only then changes the code with
EN low.

22. Equilibrium spread under mismatch
=====================================

startup_mismatch gives an equilibrium sigma of V1 of 3.3 to 8.5 mV over the
ten fixed-seed samples at tt, against 1 mV, as the netlist changes the order
of the devices and with it the draws (4.9 mV before the integrator tail
reference of section 25, 3.2 mV after it). Every
sample still starts within 11.6 us. ccii_loop over the same samples (``signoff
sim signoff/titratedsine.toml ccii_loop --corner tt --samples 10``) shows the
followers' own X-Y offsets spreading from -9.4 to +6.6 mV for integrator 2,
-13.1 to +8.5 mV for S1 and -6.4 to +7.3 mV for the core midrail follower. The
CCII+ pairs (nfet_01v8_lvt W=8 L=1) and load mirrors are sized for speed.

At the equilibrium, integrator 2's Z current must be zero, so V1 - VM is that
integrator's X-Y offset plus its Z error current times R2 (IB R2 is about
0.24 V). S1, S2, S3 and integrator 1 act only on V2's equilibrium, and the
midrail follower's offset does not enter V1 - VM. Runs with one device
group's mismatch removed at a time (a huge mult, for diagnosis only) left
0.05 mV of the 4.9 mV with integrator 2's mismatch removed, and every other
group together under 0.2 mV. Gate-shift sensitivities of integrator 2's
devices, weighted by the kit's matching constants, give an expected sigma of
5.9 mV: about 4.2 mV from the pair and load mirror (X-Y offset) and 4.2 mV
from the X driver against its Z copy (epsilon about 1.7 %).

By Pelgrom scaling, 1 mV needs about 26 times today's gate area in
integrator 2 with the best split between groups, about 6,800 um2 an
integrator. That lowers the mirror pole from about 94 MHz to near 1.4 MHz
and the gain node's crossover from about 24 MHz to near 1.6 MHz, which would
move the integrators' phase at 1 MHz by tens of degrees. Three sizing
attempts were made on the extracted netlist with the integrator devices
resized in place (table below). The third put S1 at 36 degrees, and none
comes near 1 mV. The row needs an offset trim of integrator 2 or a slow servo
that nulls V1 - VM, and stays open.

The following table gives the attempts, each over the ten samples at tt.

+---+------------------------------------------------+-----------+------------------------+
| # | Change                                         | Sigma, mV | Worst margin, degrees  |
+===+================================================+===========+========================+
| 0 | as built at the time                           | 4.88      | 51.9, 52.9, 50.1       |
+---+------------------------------------------------+-----------+------------------------+
| 1 | X and Z sinks W=12 L=12, their cascodes W=4    | 4.62      | 51.4, 52.5, 50.0       |
+---+------------------------------------------------+-----------+------------------------+
| 2 | as 1, load mirror at the X driver's density,   | 4.57      | 51.3, 52.3, 51.3       |
|   | 20 um compensation, 16 um in the midrail leaf  |           |                        |
+---+------------------------------------------------+-----------+------------------------+
| 3 | as 2, X driver and Z copy at twice the area,   | 3.83      | 37.8, 36.0, 43.1       |
|   | 16 um compensation                             |           |                        |
+---+------------------------------------------------+-----------+------------------------+

The margins are those of ccii_loop at tt, slow and fast. Attempt 3 had nine
valid samples. int_pair's layout script could not draw the wider devices of
attempt 1 without a short between the integrator's local nets, so none of
these states was drawn.

23. Off-unit residual set by the neighbours
===========================================

On the first drawn banks the largest off-unit residual was 3.12 % at fast
against 3 %, and the residual of the bits spread by up to 1.82 % of Cu against
1 %. Every unit already had the same drop to its switch. The spread came from
the 1.2 um gap between bottom plates, which coupled each plate to its
neighbours by about 0.3 fF an edge, so a unit's residual depended on whether
its neighbours were fixed units, dummies, off units or units of the other
bank. The gap is now 3.6 um. The residual is at most 2.16 % and spreads by at
most 0.74 %, and int_pair grew by about 11 % in area. A 2.4 um gap still left a
spread of 1.07 % at fast.

24. Gain-node clamp of the clipping sections
============================================

While a clipping section is clipped, its X driver M5 is off and the load
mirror drives the gain node ng to the rail, 0.26 V above the knee of the
linear range at tt and 0.12 V above it at fast. Each clipping leaf now has a
clamp on ng: MR1, twenty M5 units at about a seventh of Ic, sets ra where M5 is
nearly off, and MCL, a follower matched to the level shift MR2, takes the
load mirror's excess from ng once ng passes ra. The conductor bench gives a
gain-node peak of 1.723 V at tt (1.788 V before) and 1.951 V at fast (1.967 V).

A replica clamp cannot hold ng much closer to the knee, because its follower
turns on exponentially. Variants that held ng 50 to 100 mV lower at tt moved
each section's Z current near the breakpoint by 3 to 4 % of Ic. The one kept
moved it by at most 1.1 % of Ic at tt and 0.5 % at fast, and changed
a_over_e and sigma_omega by less than 1 % in osc at tt and fast, with the
first MI of section 29, which carried about a quarter less current than the
one drawn now. The clamp
does not move the clip levels (the Z current beyond the breakpoints is
unchanged within 0.1 %).

25. Integrator phase spread over corners
========================================

osc gave A/E of 2.34, 2.84 and 3.94 (slow, tt, fast) against 2.21 to 2.81,
and sigma/omega of 0.077 to 0.103. ccii_loop showed the sum of both
integrators' phase at 1 MHz at -1.5, -4.1 and -5.5 degrees, and the loop's
effective conductance falls by that phase times G0, which moves both slopes
by 0.07 G0 from slow to fast against a budget of 0.02 G0. An integrator's X
impedance is inductive above its follower's dominant pole, with L near
CC/(gm1 gm5), so its phase at 1 MHz goes as CC/(gm1 gm5 R). With bias
currents that follow the bench current, gm falls with temperature and
process while R moves with the sheet, and the phase spread follows.

Both integrators' tail currents now come from a constant-gm cell in the
bias leaf, whose current goes as T/RB with RB of the R1 and R2 material, so
the tails' gm times R holds. A scratch run that scaled the integrator
currents by 1.3 at fast and 0.8 at slow had shown the effect first (A/E 2.77
and 2.94). With tails and X currents both on the cell, osc gave A/E of 2.50,
2.55 and 2.52 and sigma/omega of 0.082, 0.083 and 0.077 (slow, tt, fast).
Once the clipping sections' corner gain errors were removed (section 26),
their own X resistance, which rises with temperature at a fixed current,
weakened them at fast against a load whose integrator now tracked R, and
sigma/omega fell to 0.069 at fast. The X currents of both integrators
therefore stay on the IBIAS mirrors, as the sections' do, and only the tails
follow the cell. RB sets the level. Runs at L = 112 um and 120 um gave A/E of
2.49 to 2.57 and 2.56 to 2.66, and sigma/omega of 0.078 to 0.084 and 0.080
to 0.086, and L = 116 um was kept between them.

A leak from the IBIAS reference (MST) keeps the cell from resting at zero
current. It adds 3.9 to 6.5 % to the cell's current over the corners, 0 to
70 C and 1.62 to 1.98 V, and raises the tail current by 2.4 % at fast and
4.0 % at slow, and RB was set with it in place. The bias bench ramps the
supply from zero and shows the tail current settling on its DC value at every
corner (row reference_start). With the cell broken open at pg and MGB's gate
swept at ss and ff, 0, 27 and 70 C and 1.62, 1.8 and 1.98 V, each case had one
operating point, and the cell also settled with a 1 ms supply ramp, a 10 ns
step, and IBIAS arriving 100 us after the supply.

26. Corner threshold shift by device width
==========================================

At tt the clip levels of S2 and S3 matched within 0.2 %, but the ratio was
1.053 at fast and 0.962 at slow, and S2 carried 0.69 mV of systematic X-Y
offset at fast. The kit shifts each instance's threshold at a corner by an
amount set by its total width (and area), not by its finger width, so a 1:4
mirror drawn as one unit against one nf=4 device does not track away from
tt. At fast, S2's X sink (W=2.4, nf=4) ran 6.2 % below four times its
reference unit and S3's X source 1.3 % below. S2's X driver (1.5 um fingers)
and its load mirror (one 9 um device) had unlike thresholds at one current
density, which left ng 30 to 44 mV above nd. Every ratio device of both
clipping leaves is now drawn as mult copies of its reference unit, and S2's
load mirror as six M5 units. The conductor bench then gave clip-level ratios
of 1.002, 1.000 and 1.010 (tt, slow, fast) and ccii_loop an S2 offset of
0.03, -0.04 and 0.16 mV. S3's load mirror stays one 9 um device, because six
units there moved s3_offset to +0.42 to +0.46 mV. The fingers of section 15
had matched at tt only. The reference cascode MPC of clip_source still sits
in triode at fast (40 mV across it), which leaves S3's source 1 % high there.

The kit scales each instance's mismatch draw by its total area, mult
included, so a group drawn with mult keeps the mismatch of its whole area in
the mismatch runs. A 200-sample run at tt gave a current sigma of 1.32 % for
one nfet instance with mult=8 and 1.25 % for eight separate instances,
against 3.69 % for one unit.

27. Second harmonic from the buffer's midrail
=============================================

After section 25, held gave -38.3 dBc at fast, with H2 of -40.9 dBc at OUT
against -45.6 dBc on V2. The buffer's gain network returns about 2 uA of
signal current to VMB, whose follower then swung 13.6 mV peak to peak with
0.93 mV of second harmonic, and the gain network passes VMB to OUT with a
gain of 1.5. The gain resistors were doubled (Rf about 156 kOhm and Rg about
102 kOhm), which halves that current. The larger resistors, with their own
capacitance and the pair's gate at fb, put buffer_stability at 41 degrees at
slow, so CF (about 65 fF, a 5.5 um MIM) across Rf balances Rg against that
capacitance, and the margin is 65 to 79 degrees. held then gave -40.5 dBc at
tt and -40.3 dBc at fast, with H2 of -45.4 and -43.9 dBc at OUT, before the
changes of section 26, and -40.5, -40.4 and -40.5 dBc (tt, slow, fast) after
them.

28. Outer slopes of the conductor
=================================

The conductor bench gives the outer slope above +E 5 % below the one below
-E, against a window of 2 %. Each outer slope is about 0.25 G0, the load of
R2 (about 1 G0) less S1 and the unclipped section (about 0.37 G0 each), so
the window is about 0.005 G0. At tt the load's own conductance is 0.0092 G0
higher at -120 mV than at +120 mV, S1's 0.0027 G0 and the unclipped
section's 0.0023 G0. A sweep with the internal nodes saved traced 0.0073 G0
of the load's part to integrator 2's X resistance, which rises from about
250 to 490 Ohm as its class-A X current swings from 11.1 to 3.9 uA. The kit's
res_high_po model has no voltage coefficient, and VM's own movement with V1
costs about 0.0004 G0. S1's part has the same cause, its X current swinging
1.35 uA on 2.5 uA.

The following table gives the three attempts, with outer_slope_ratio from
the conductor bench at tt, slow and fast.

+---+----------------------------------------------------+-----------------------+
| # | Change                                             | outer_slope_ratio     |
+===+====================================================+=======================+
| 1 | clipping leaves as units of their references       | 0.947, 0.967, 0.905   |
|   | (section 26), integrators on the IBIAS mirrors     |                       |
+---+----------------------------------------------------+-----------------------+
| 2 | as 1, with S1's X current doubled to 5 uA          | 0.956, 0.975, 0.924   |
+---+----------------------------------------------------+-----------------------+
| 3 | as 1, with the integrator tail reference of        | 0.954, 0.963, 0.934   |
|   | section 25                                         |                       |
+---+----------------------------------------------------+-----------------------+

Attempt 2 put S1's loop at 43.3 to 45.3 degrees and was dropped. Matching
the two outer slopes needs integrator 2's X resistance to move less with its
current, through more X current or more first-stage gain in the integrators,
which are drawn in int_pair. A scratch run that doubled both integrators'
currents from the bias leaf alone took integrator 1's Z output out of its
range (the other load on V1 rose from 0.003 to 0.019 G0). Unbalancing S2
against S3 on purpose cannot follow the spread over corners, which is up to
6 % against the 4 % window. The design as drawn, with the integrators' X
currents back on the IBIAS mirrors (section 25), gives 0.947, 0.967 and 0.902,
and the row stays open.

29. Operating point at zero supply
==================================

The retrim bench ramps every supply from zero, so its transient starts from an
operating point with the whole macro unpowered. With the clamp's current sink
MI drawn as W=0.42 L=20, that operating point failed at the slow corner (gmin
and source stepping both failed) and the bench gave no figures, while tt and
fast ran. Without MI it converged, and so did W=0.5 L=20 and W=0.6 L=20.
MI is now W=0.6 L=20, the width of its reference unit and the longest length
that the kit's nfet_01v8 models bin, about a seventh of ib.

30. Buffer loop measured at a loaded break
==========================================

buffer_loop broke the buffer's loop with a large inductor from fb to the
inverting input and drove that input through a large capacitor. The network
at fb then no longer saw the gate of the buffer's pair, which the doubled
gain network of section 27 drives, and the bench gave 76 to 84 degrees where
the loop has 65 to 79. The bench now injects at the inverting input twice, by
a voltage in series and by a current into the node, and combines the two by
Middlebrook's method, which needs no break. The same combination reproduced
a loaded toy loop to within 1e-12 in a scratch run. buffer_stability is now
70.7, 79.3 and 64.7 degrees (tt, slow, fast), and 41 degrees at slow without
CF.


31. Model frequency from blocks measured apart
==============================================

The first parameter set of the Verilog-A model took each integrator's
transconductance from the bank bench, which holds both states on int_pair
alone, and the capacitance on V1 from the conductor bench. At tt and FTRIM 32
it gave 0.957 MHz against 0.9416 MHz on the transistors. The whole macro's
admittances at 1 MHz, with each state driven and the other held, showed why.
Integrator 2's transconductance is 29.76 uS in place against 30.42 uS on
int_pair alone, and integrator 1's is 30.28 uS against 30.51 uS, because VM
moves by 2 % of V1 (section 32). The clipping sections' lag of 6.5 degrees
also adds about 0.4 pF to V1 while they conduct and nothing while they clip,
so the limit cycle runs 1.8 % faster than the first cycles after release.
The conductor bench now drives each state with the other held in the whole
core and prints both states' capacitance and conductance and each
integrator's transconductance and lag in place. The ccii_loop bench's gain and
phase at 1 MHz describe each X follower alone (integrator 2 lags 1.65 degrees
there against 3.84 degrees in place, with its mirror and VM), so the model
does not take them. The model lags the part of the
conductor that switches off at a breakpoint by the sections' own phase, and
the conductor bench runs at the trimmed ATRIM, since the clip current sets the
sections' speed. The model then lies 0.55, 0.74 and 0.53 % (tt, slow, fast)
from the transistors at the worst of codes 0, 32 and 63 and the trimmed codes
(model bench with ``signoff sim`` at each corner, schematic leaves and
extracted int_pair). The largest part of that is the clipped sections' lag.
It sets how far the model's limit cycle runs above its own small-signal
frequency, about 0.17 % of frequency per degree at slow, and the sections'
phase at 1 MHz, which the model takes, does not carry exactly into clipping.

32. Midrail output impedance above the plan
===========================================

The core midrail follower drives every resistor return of the core and the
sections' X currents. Its output impedance in place, with both states held,
is 199 Ohm at DC (tt, scratch run before the snubber of section 36, which does
not act at DC), and 236 Ohm at 1 MHz and 721 Ohm at 5 MHz (conductor bench,
tt), against the plan's 50 Ohm up to 5 MHz. VM therefore carries about 2 %
of V1, which lowers integrator 2's transconductance in place by 2.2 % (29.75
against 30.42 uS) and feeds V1 back into integrator 1.
Every row that the loop sets is met with it (sigma_omega, a_over_e, the
frequency rows), and the model takes it in through the in-place admittances
of section 31. The follower is not redrawn yet. The row midrail_impedance
holds it to the plan's figure and stands in signoff/pending.

33. Checks of the model bench
=============================

Three faults of the model bench were met while it was built and reviewed.
The 64-code sweep first ran 40 us a code, and at slow the codes above 60 had
not settled (0.29 % between the last two sets of eight periods), so the bench
stopped. Each code now runs 60 us. monotonic first took its steps on the
frequency, which is not linear in the code, so the last step of a healthy bank
read only 0.53 to 0.55 of the mean step and a whole binary bank with C(0)/dC
of 61 failed. The steps are now taken on the period, on which half the mean
step is the bank's own budget at both ends. The transistor runs that the
model is compared with were the trim's 16 us records, which at slow and
FTRIM 63 held only eight periods. They are now 40 us long, and their frequency
must move less than 0.1 % between the last two sets of eight periods.

34. Clip current through minimum-area mirrors
=============================================

Over mismatch, the peak at ATRIM 4 spread far more than the plan's budget,
because Ic reached each breakpoint through mirrors of 1 to 2 um2 units: the
bias block's divider (pfet_01v8 W=0.5 L=2), each section's input diode and
sinks (nfet_01v8 W=0.6 L=3), and in S3 a third mirror to its X source on
pfet_01v8_lvt W=1.5 L=2.4 units, whose matching constant is twice the
standard-Vt one. Every device of that path is now a long unit sized from the
kit's matching constants and its gm/I, with units of one size kept in each
ratio. The divider now runs at 4 Ic and hands each section 4 Ic, which each
section's four-unit input diode copies to its X stage at 1:1 and to its Z at
1:4. The divider's 18 fixed units each side widen the ATRIM span at the same
time (section 35). The following table gives the sigma that each group adds to
its clip level, by Pelgrom scaling of the kit's threshold mismatch.

+-----------------------------------------+----------------------------+-------+-----------------+
| Group                                   | Units                      | gm/I  | Sigma added (%) |
+=========================================+============================+=======+=================+
| IBIAS diode against the divider's       | nfet_01v8 W=2 L=4          | 8.5   | 0.67, both      |
| stacks                                  |                            |       | breakpoints     |
+-----------------------------------------+----------------------------+-------+-----------------+
| divider diode against each output       | pfet_01v8 W=1 L=8,         | 12    | 0.8 each,       |
|                                         | 25 - k and 18 + k units    |       | 0.8 between     |
+-----------------------------------------+----------------------------+-------+-----------------+
| S2 input diode against its X sinks      | nfet_01v8 W=2.5 L=20, 4:4  | 10.5  | 0.35            |
+-----------------------------------------+----------------------------+-------+-----------------+
| S3 input diode against its mirror       | nfet_01v8 W=2.5 L=20, 4:4  | 10.5  | 0.35            |
+-----------------------------------------+----------------------------+-------+-----------------+
| S3 PMOS reference against its X sources | pfet_01v8 W=8 L=8, 4:4     | 14    | 0.7             |
+-----------------------------------------+----------------------------+-------+-----------------+

The sum is 1.1 % for E- and E+ and 1.2 % for their ratio, within the plan's
1.5 %. Runs outside CI, section 8, gives the figures over the fixed-seed
samples. S3's PMOS
reference was first W=4 L=16, which matched to 0.4 %, but at slow and
ATRIM 7 its 1.33 V of gate drive left its gate node pr at 0.29 V, and MN's
cascode MNC then sat at 15 mV of Vds against 71 mV of Vdsat. At W/L = 1 the
same area needs less overdrive.

The first sizing ran the divider at Ic with W=2 L=16 units and single-unit
section inputs. It matched as well, but its 75 divider units put about 15 pF
on the divider's gate node, which the 0.43 uA of the divider's stack had to
slew by about a volt after a supply ramp. A scratch transient of the bias
block with the bias bench's loads, the supply and IBIAS ramped over 1 us at
slow, took 20.7 us for Ic to settle within 1 %, against 1.35 us before the
change, and the retrim bench's start-up after a code change at slow rose
from 10.9 to 20.1 us, over its 20 us limit. At 4 Ic and with 8 um2 units the
same transient settles within 3 us, and retrim gives 11.0 us at slow again.

The rest of the peak's spread is the sections' own current gains and
offsets, which the Ic path does not touch. S2's gain is M7 against M5 on its
compensated gain node and S3's is M8 against M6 on its mirror node, and 1 %
needs about nine times their gate area on those fast nodes, which moves S3's
mirror pole from about 30 MHz to near 4 MHz (design review, finding 53). The
plan's fix, S3's Z copy taken from its gain node as in S2, gives the copy the
wrong sign. S3's X driver is an NMOS sink reached through the mirror, so a
PMOS copy from the gain node sources where the Z output must sink, and S3
would become a CCII- section with positive conductance. The gains therefore
stay at their unit sizes, and the peak's spread misses 7 % on CI's present
samples with them (section 36). The item stands in signoff/pending.

The clamp of each clipping section takes its current from a long device
beside the input diode, W=0.6 L=20, which now carries about a quarter of Ic
instead of a seventh and moves the clamp's rest level by about 18 mV. A
first cut kept a seventh with W=0.42 L=20, and at slow every operating point
of the macro failed on that device's body node, so the measuring runs
started from a transient and the trim read 164 mV at ATRIM 3, while the
same length at W=0.42 had already stopped the zero-supply operating point
once (section 29).

With the changed path the model lay 0.51, 0.74 and 1.02 % (tt, slow, fast)
from the transistors in the clean-clone sign-off run of commit 07b92a6
(runs outside CI, section 3), against 0.55, 0.74 and 0.53 % before. The fast
corner's worst code was FTRIM 0, where the model read 1.7176 MHz against
1.7002 MHz on the transistors. The cause was not traced. After the midrail
snubber of section 36 the model lies 0.59, 0.84 and 0.43 % from the
transistors, and the row keeps 1.16 % to its limit.

35. Amplitude trim span
=======================

The peak at ATRIM 4 follows the sheet resistance, because E is a share of
the fixed IBIAS times Rc. With the old divider law (23 + k)/(30 - k), whose
span was -26 to +26 % about code 4, the fast corner trimmed at ATRIM 6 and
the crossing of ss with res and cap low at 7, the last code, with no room
left for mismatch. The divider now holds 18 fixed units each side, and the
law (18 + k)/(25 - k) spans -31 to +33 % in steps of 9.5 to 9.9 %. The step
is just inside the plan's 10 %, and a wider span would need a larger step.
The trim takes the code in 0 to 7 whose predicted peak lies closest to
250 mV, applies it, verifies the frequency again, and refuses a part only
when the verified peak lies outside 206 to 290 mV. The old search extended
its table one step beyond each end and raised an error where that missing
code was nearest, which refused parts that an existing code would have put
inside the limit.

36. Follower loops while the macro runs
=======================================

ccii_loop first opened every follower loop with EN low. The held states then
hang on VM through the hold gates and the divider, so the core's resistors are
bootstrapped and the banks load VM through about 1 kOhm. The bench now breaks
each loop by double injection at its X sense gate, both held and with EN high
and both states held at VMID by sources, and also with either state moved 100
mV to a swing peak. On the design before this change it gave the core midrail
follower 27.2, 36.0 and 17.9 degrees while running (tt, slow, fast), crossing
over near 38 MHz against 14 to 25 MHz while held, integrator 1 32.9, 35.7 and
27.4 degrees at the V2 peak, and S1 43.2, 43.2 and 46.1 degrees at the V1 peak
(``signoff sim`` of ccii_loop at each corner).

While running, the core's resistors load VM directly, and R1 returns
integrator 1's X current to VM, so VM's own loop enters integrator 1's.
Scratch runs of the bench's own deck with an ideal 1 nF on VM gave integrator
1 57.2, 55.0 and 58.6 degrees running and 50.2, 47.6 and 52.5 degrees at the
V2 peak, so VM was its cause. S1 at the V1 peak kept 43.0, 43.4 and 45.5
degrees with the same ideal VM, so its dip is its own. 100 mV across RN1 adds
about 1.4 uA to its 2.5 uA X current, and its crossover rises with it.

The midrail leaf now carries a snubber on VM, about 1 kOhm of res_high_po in
series with about 11 pF of MIM (six 30 um units), so that VM's load is low and
resistive above 15 MHz, where the core's followers cross over. Its
compensation capacitor went from 14 to 12 um and its zero resistor from 6.9 to
20 kOhm, which puts the zero near 27 MHz. S1's tail reference in the bias
block is half a unit's width, 1.25 uA, which brings S1's running crossover
from 13 to 17 MHz down to 9 to 12 MHz. ccii_loop then gives the worst loop
48.3, 46.0 and 50.4 degrees (integrator 1 at the V2 peak), the core midrail
follower 69.1, 80.1 and 57.0 degrees running at about 13 MHz and 60.1, 78.6
and 51.7 degrees held, and S1 51.0, 50.2 and 54.6 degrees at the V1 peak. With
an ideal VM, integrator 1 at the V2 peak reaches only 47.6 degrees at slow
(scratch run), so the rest of its margin lies in its own compensation in the
drawn int_pair. With 1 pF of wire on VM instead of the 100 fF estimate, a
scratch run kept integrator 1, integrator 2 and S1 at 46.1 degrees or more and
the core midrail follower at 49.1.

Three other tries failed in scratch runs. A 28 um compensation capacitor alone
brought the follower to 47 to 65 degrees but left integrator 1 at 38 to 40
degrees at the V2 peak. A 2 pF capacitor on VM without a resistor left the
follower at 10 to 19 degrees. Miller compensation from VM to the gain node
left the follower at 10 degrees or less at every corner.

Against the clean-clone sign-off run before it, ``signoff sim`` at the three
corners shows that the change moved A/E from 2.57, 2.53 and 2.62 to 2.49, 2.47
and 2.53, sigma/omega from 0.084, 0.085 and 0.079 to 0.081, 0.083 and 0.076,
the held THD from -40.6, -40.5 and -40.4 dBc to -40.9, -40.9 and -40.7 dBc,
and the midrail impedance at 5 MHz from 771, 811 and 776 Ohm to 721, 748 and
733 Ohm. The shares of the snubber and of S1's tail in these moves were not
separated. The snubber adds about 16,000 um2 to the area estimate.

The snubber's two devices draw their own mismatch, so every later draw of the
netlist moved and CI's ten fixed-seed samples are now other parts. On them the
peak at ATRIM 4 and the trimmed FTRIM spreads 8.0 % over its mean against the
7 % of peak_nominal_spread, and V1's equilibrium spreads 3.9 mV (clean-clone
sign-off run, runs outside CI, section 3). A scratch copy with the same
snubber placed last in the top level, so that every other device keeps its old
draw, gave 5.5 % on the ten samples (trim bench, ``signoff sim`` with ten
samples at tt), against 5.6 % before the change, so the change does not move
the spread itself. peak_nominal_spread stands in signoff/pending with that
figure, and the 10.4 % of the seeds that CI does not use (runs outside CI,
section 9) remains the better estimate of the design's spread.
