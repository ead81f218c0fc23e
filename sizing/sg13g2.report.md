# Sizing of the bias cell on sg13g2

This report is written by sizing/beta.tcl -hand from sizing/choices.tcl, sizing/sg13g2.fit.tcl and signoff/bias_sg13g2.limits.toml. The loop and its unit sizes are those of candidate cascode_4k of sizing/topologies.tcl. R is the square-law value, which is not iterated on the cell. The start-up figures come from ngspice operating points on a flat schematic netlist of powkeel_bias, without layout parasitics.

## Hand sizes

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| N1 | 1 | 16 | 4 |
| N2 | 4 | 16 | 4 |
| cascode row | 1 over N1, 4 over N2, 4 fingers each | 40 | 1 |
| P1 to P6 | 2 each | 40 | 2 |
| R | 2 strips | 2 | 19.21 |
| bias resistor of the cascode gates | 2 strips | 2 | 15.21 |
| pull-up | 2 in series | 0.3 | 12 |
| sense, inject | 1 each | 4 | 1 |

R is 5034 ohm by the hand equation. The bias resistor of the cascode gates is 4000 ohm.

## Start-up branch

An operating point of the cell with its diode loads was run at the 63 conditions of startup_branch_current, 7 corners at -40, 27, 125 C and 1.08, 1.2, 1.32 V. The branch current is the sum of the sense and inject currents, which VSSSU carries.

| Corner | Greatest branch current (uA) | Where | SU (mV) | VN (mV) | Inject (pA) |
|---|---|---|---|---|---|
| tt | 0.694 | -40 C, 1.32 V | 8.7 | 329.5 | 39.1 |
| ss_rwcs | 0.633 | -40 C, 1.32 V | 11.7 | 357.6 | 6.12 |
| ff_rbcs | 0.759 | -40 C, 1.32 V | 6.9 | 304.2 | 207 |
| ss_rbcs | 0.633 | -40 C, 1.32 V | 7.8 | 376.3 | 5.17 |
| ff_rwcs | 0.759 | -40 C, 1.32 V | 9.5 | 286.2 | 232 |
| sf | 0.727 | -40 C, 1.32 V | 10.0 | 348.3 | 15.9 |
| fs | 0.664 | -40 C, 1.32 V | 7.7 | 311.5 | 87.3 |

The greatest branch current of all is 0.759 uA at ff_rwcs, -40 C, 1.32 V, against the limit of 1 uA. At the cold, high-supply crossings, -40 C and 1.32 V, the sense device holds SU at 11.7 mV at most, at ss_rwcs, where the inject device draws 6.12 pA.
