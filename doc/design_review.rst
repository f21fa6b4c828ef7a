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
|    | shrinks the trim margin to  | slow                   | below 3 %.                     | bench per bit and the model sweep are not   |
|    | 0.9 %.                      |                        |                                | built yet.                                  |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 7  | Unequal residuals reverse   | risks trim_monotonic   | Equal rho for every bit, a     | Not built yet: trim_monotonic on the model, |
|    | the MSB step.               |                        | switch at each unit.           | the extracted bank and the planted MSB      |
|    |                             |                        |                                | fault.                                      |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 8  | nfet_01v8 hold switches are | blocks hold_offset at  | lvt transmission gates.        | hold_offset at slow                         |
|    | too weak at slow, 1.62 V.   | slow                   |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 9  | A code change while running | breaks the single-kick | Codes change only while EN is  | Every trim and held run applies its codes   |
|    | steps both states by        | invariant              | low.                           | before EN rises. The retrim bench with      |
|    | 0.27 V.                     |                        |                                | preset plates is not built yet.             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 10 | sigma/omega of 0.045 is too | risks start-up         | sigma/omega within 0.07 and    | The project row sigma_omega, and            |
|    | slow to start from a small  |                        | 0.11.                          | held.startup_us                             |
|    | kick.                       |                        |                                |                                             |
+----+-----------------------------+------------------------+--------------------------------+---------------------------------------------+
| 11 | Z error currents move the   | risks start-up and     | Mirror mismatch below 0.65 %.  | Not built yet: the start-up mismatch run at |
|    | equilibrium by 3.3 mV sigma.| hold_offset            |                                | tt.                                         |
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
