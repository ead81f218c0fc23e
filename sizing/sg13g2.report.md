# Sizing of the bias cell on sg13g2

This report is written by sizing/beta.tcl from sizing/choices.tcl, sizing/sg13g2.fit.tcl and signoff/bias_sg13g2.limits.toml. Every figure comes from ngspice runs of benches/dc.sp on a flat schematic netlist of powkeel_bias, without layout parasitics. A current is the mean of the four copies, and an extreme is that of any copy.

## Chosen sizes

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| N1 | 1 | 16 | 4 |
| N2 | 4 | 16 | 4 |
| cascode row | 1 over N1, 4 over N2, 4 fingers each | 40 | 1 |
| P1 to P6 | 2 each | 40 | 2 |
| R | 2 strips | 2 | 17.70 |
| bias resistor of the cascode gates | 2 strips | 2 | 15.21 |
| pull-up | 2 in series | 0.3 | 12 |
| sense, inject | 1 each | 4 | 1 |

R is 4645 ohm by the strip fit. The hand equation gave 5034 ohm.

## NMOS length

Each length keeps W/L at 4, with R iterated to 20.00 uA. The shortest length that holds line regulation at 2.25 % or less at every corner and temperature is chosen.

| L (um) | W (um) | R (ohm) | Worst line regulation (%) | Where |
|---|---|---|---|---|
| 4 | 16 | 4628 | 1.616 | ss_rbcs, -40 C, 1.2 V |

## Iteration of R

Each step is a secant in log Iout against log R, with the exponent of the last two steps. Steps 1 to 2 aim at 20.00 uA and later steps at the target.

| Step | R (ohm) | Strip length (um) | Iout (uA) | Exponent |
|---|---|---|---|---|
| 1 | 5034 | 19.208 | 17.63 |  |
| 2 | 4628 | 17.634 | 19.98 | 1.486 |
| 3 | 4644 | 17.698 | 19.87 | 1.496 |
| quantised | 4645 | 17.70 | 19.87 | |

## Target

At 19.98 uA typical the sweep of all corners, temperatures and supplies gave 12.58 uA at ff_rwcs, -40 C, 1.08 V and 36.45 uA at ss_rbcs, 125 C, 1.32 V.

Over 30 mismatch samples at the typical corner, with the seeds of a sign-off run, the least copy read 96.40 % and the greatest 103.24 % of the typical current as mean minus and plus 3 sigma. These shares are taken as the same at the extremes.

With both extremes scaled with the typical current, 19.87 uA gives the best smallest margin to the limits of iout_typ, iout_all and the own mismatch rows, 6.4 %.

## Predicted extremes

| Extreme | Iout (uA) | Where |
|---|---|---|
| typical | 19.87 | tt, 27 C, 1.2 V |
| lowest | 12.51 | ff_rwcs, -40 C, 1.08 V |
| highest | 36.24 | ss_rbcs, 125 C, 1.32 V |

## Line regulation

The worst simulated line regulation is 1.616 % at ss_rbcs, -40 C, 1.2 V. There the budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD, with lambda = gds / Id at the nominal supply and dVDD = 0.12 V, gives 1.937 %.

N2's lambda is that of the stack, gds / Id of N2 divided by gm / gds of its cascode unit, which is 36.8 there.

| Device | lambda (1/V) |
|---|---|
| N2 with its cascode | 0.0238 |
| P2 | 0.0456 |
| copy | 0.0464 |

## Headroom at the lowest supply

VDS - VDSAT of each device at 1.08 V, least over every corner and temperature.

| Device | Branch | VDS - VDSAT (V) | Where |
|---|---|---|---|
| P1 | N2 branch | 0.294 | ff_rwcs, 125 C, 1.08 V |
| N2 | N2 branch | -0.001 | ss_rwcs, -40 C, 1.08 V |
| NC2 | N2 branch | -0.070 | ss_rbcs, 125 C, 1.08 V |
| P2 | N1 branch | 0.306 | ss_rbcs, 125 C, 1.08 V |
| N1 | N1 branch | -0.008 | ss_rwcs, -40 C, 1.08 V |
| NC1 | N1 branch | -0.115 | ff_rwcs, 125 C, 1.08 V |
| P3 | copy | 0.359 | ss_rbcs, 125 C, 1.08 V |
| load | copy | 0.118 | ff_rwcs, 125 C, 1.08 V |

## Start-up branch

An operating point of the cell with its diode loads was run at the 63 conditions of startup_branch_current, 7 corners at -40, 27, 125 C and 1.08, 1.2, 1.32 V. The branch current is the sum of the sense and inject currents, which VSSSU carries.

| Corner | Greatest branch current (uA) | Where | SU (mV) | VN (mV) | Inject (pA) |
|---|---|---|---|---|---|
| tt | 0.694 | -40 C, 1.32 V | 7.6 | 336.8 | 37.2 |
| ss_rwcs | 0.633 | -40 C, 1.32 V | 9.9 | 364.5 | 5.68 |
| ff_rbcs | 0.759 | -40 C, 1.32 V | 6.1 | 311.9 | 200 |
| ss_rbcs | 0.633 | -40 C, 1.32 V | 6.7 | 384.3 | 4.94 |
| ff_rwcs | 0.759 | -40 C, 1.32 V | 8.4 | 293.0 | 221 |
| sf | 0.727 | -40 C, 1.32 V | 8.6 | 355.6 | 15 |
| fs | 0.664 | -40 C, 1.32 V | 6.8 | 318.7 | 83.7 |

The greatest branch current of all is 0.759 uA at ff_rwcs, -40 C, 1.32 V, against the limit of 1 uA. At the cold, high-supply crossings, -40 C and 1.32 V, the sense device holds SU at 9.9 mV at most, at ss_rwcs, where the inject device draws 5.68 pA.
