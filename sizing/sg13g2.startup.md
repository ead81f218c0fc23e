# Start-up without the branch on sg13g2

This report is written by sizing/startup.tcl from benches/startup.sp, the simulation netlist of the schematic of powkeel_bias_core and signoff/bias_sg13g2.limits.toml. The start-up branch (every device on SU, PU, VSSSU) is taken out of the netlist.

## Leakage resistor

With VN held and swept from 0 to 0.6 V, the core drives a current I into VN. A leakage resistor R from VN to VSS holds a zero state wherever V / R exceeds I, so the first peak of V / I is the largest R that can hold one. At the fast corners and 125 C the core drives current into VN all the way up to its live state, so no resistor holds a zero state there. The benches take the least leakage of 10 Mohm, since a smaller resistor would draw more from VN than junction leakage can.

| Corner | Largest R (Mohm) | At VN (mV) |
|---|---|---|
| ff_rbcs, 125 C, 1.08 V | none |  |
| ff_rbcs, 125 C, 1.2 V | none |  |
| ff_rbcs, 125 C, 1.32 V | none |  |
| ff_rwcs, 125 C, 1.08 V | none |  |
| ff_rwcs, 125 C, 1.2 V | none |  |
| ff_rwcs, 125 C, 1.32 V | none |  |

## Every corner with 10 Mohm

Each row gives, over every temperature and supply, the least bound on R, the least live current of a copy at the bench's reference point, and the greatest current of a copy at the end of the bench's supply sweep and of each ramp.

| Corner | Least bound (Mohm) | Live (uA) | After the sweep (uA) | After 1 us (uA) | After 100 us (uA) |
|---|---|---|---|---|---|
| tt | 0.0399 | 14.4 | 30.4 | 30.4 | 30.4 |
| ss_rwcs | 0.0767 | 12.6 | 26.4 | 26.4 | 26.4 |
| ff_rbcs | none | 16.7 | 35.6 | 35.6 | 35.6 |
| ss_rbcs | 0.075 | 16.9 | 36.1 | 36.1 | 36.1 |
| ff_rwcs | none | 12.5 | 26.1 | 26.1 | 26.1 |
| sf | 0.0536 | 14.6 | 30.6 | 30.6 | 30.6 |
| fs | none | 14.3 | 30.1 | 30.1 | 30.1 |

At 9 of 63 conditions no resistor holds a zero state, since the core drives current into VN from 0 V up to its live state. These read none.

The zero state is held at 12 of 63 conditions, and both ramps end with every copy under 1 % of its live current at 21 of 63.

The ramp rows can show a missing branch only where both ramps end off. These are the conditions.

| Corner | Temperature (C) | Supply (V) |
|---|---|---|
| tt | -40 | 1.08 |
| tt | -40 | 1.2 |
| tt | -40 | 1.32 |
| ss_rwcs | -40 | 1.08 |
| ss_rwcs | -40 | 1.2 |
| ss_rwcs | -40 | 1.32 |
| ff_rbcs | -40 | 1.08 |
| ff_rbcs | -40 | 1.2 |
| ff_rbcs | -40 | 1.32 |
| ss_rbcs | -40 | 1.08 |
| ss_rbcs | -40 | 1.2 |
| ss_rbcs | -40 | 1.32 |
| ff_rwcs | -40 | 1.08 |
| ff_rwcs | -40 | 1.2 |
| ff_rwcs | -40 | 1.32 |
| sf | -40 | 1.08 |
| sf | -40 | 1.2 |
| sf | -40 | 1.32 |
| fs | -40 | 1.08 |
| fs | -40 | 1.2 |
| fs | -40 | 1.32 |

The supply sweep ends above 1 % of the live current at 51 of 63 conditions, although the zero state is a solution at the full supply wherever the bound exceeds the resistor. The quasi-static row therefore cannot show a missing branch, and the kick and ramp rows must.
