# Start-up without the branch on sky130

This report is written by sizing/startup.tcl from benches/startup.sp, the simulation netlist of the schematic of powkeel_bias_core and signoff/bias_sky130.limits.toml. The start-up branch (every device on SU, PU, VSSSU) is taken out of the netlist.

## Leakage resistor

With VN held and swept from 0 to 0.6 V, the core drives a current I into VN. A leakage resistor R from VN to VSS holds a zero state wherever V / R exceeds I, so the first peak of V / I is the largest R that can hold one. At the fast corners and 125 C it is 13.2 Mohm at the least. The benches take 10 Mohm.

| Corner | Largest R (Mohm) | At VN (mV) |
|---|---|---|
| ff_rlow, 125 C, 1.62 V | 13.6 | 68 |
| ff_rlow, 125 C, 1.8 V | 13.4 | 68 |
| ff_rlow, 125 C, 1.98 V | 13.2 | 68 |
| ff_rhigh, 125 C, 1.62 V | 13.6 | 68 |
| ff_rhigh, 125 C, 1.8 V | 13.4 | 68 |
| ff_rhigh, 125 C, 1.98 V | 13.2 | 68 |

## Every corner with 10 Mohm

Each row gives, over every temperature and supply, the least bound on R, the least live current of a copy at the bench's reference point, and the greatest current of a copy at the end of the bench's supply sweep and of each ramp.

| Corner | Least bound (Mohm) | Live (uA) | After the sweep (uA) | After 1 us (uA) | After 100 us (uA) |
|---|---|---|---|---|---|
| tt | 16.5 | 15.9 | 25 | 0.000591 | 0.000599 |
| ss_rhigh | 20.5 | 13.6 | 21.2 | 0.000593 | 0.000597 |
| ff_rlow | 13.2 | 19.5 | 31 | 0.000588 | 0.000604 |
| ss_rlow | 20.5 | 19.9 | 31.7 | 0.000593 | 0.000597 |
| ff_rhigh | 13.2 | 13.3 | 20.7 | 0.000588 | 0.000604 |
| sf | 11 | 15.9 | 25 | 0.000588 | 0.000593 |
| fs | 24 | 16 | 25 | 0.000595 | 0.000609 |

The least bound of all is 11 Mohm at sf, 125 C, 1.98 V.

The zero state is held at 63 of 63 conditions, and both ramps end with every copy under 1 % of its live current at 63 of 63.

The supply sweep ends above 1 % of the live current at 63 of 63 conditions, although the zero state is a solution at the full supply wherever the bound exceeds the resistor. The quasi-static row therefore cannot show a missing branch, and the kick and ramp rows must.
