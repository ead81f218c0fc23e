# Sizing of the bias cell on sky130

This report is written by sizing/beta.tcl from sizing/choices.tcl, sizing/sky130.fit.tcl and signoff/bias_sky130.limits.toml. Every figure comes from ngspice runs of benches/dc.sp on a flat schematic netlist of powkeel_bias, without layout parasitics. A current is the mean of the four copies, and an extreme is that of any copy.

## Chosen sizes

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| N1 | 1 | 31.8 | 4 |
| N2 | 4 | 31.8 | 4 |
| P1 to P6 | 2 each | 40 | 2 |
| R | 2 strips | 1.41 | 6.25 |
| pull-up | 2 in series | 0.42 | 15 |
| sense, inject | 1 each | 2 | 1 |

R is 3435 ohm by the strip fit. The hand equation gave 3721 ohm.

## NMOS length

Each length keeps W/L at 7.95, with R iterated to 20.00 uA. The shortest length that holds line regulation at 2.25 % or less at every corner and temperature is chosen.

| L (um) | W (um) | R (ohm) | Worst line regulation (%) | Where |
|---|---|---|---|---|
| 2 | 15.9 | 3402 | 2.926 | sf, -40 C, 1.8 V |
| 3 | 23.9 | 3405 | 2.354 | sf, -40 C, 1.8 V |
| 4 | 31.8 | 3411 | 2.063 | sf, -40 C, 1.8 V |

## Iteration of R

Each step is a secant in log Iout against log R, with the exponent of the last two steps. Steps 1 to 3 aim at 20.00 uA and later steps at the target.

| Step | R (ohm) | Strip length (um) | Iout (uA) | Exponent |
|---|---|---|---|---|
| 1 | 3721 | 6.872 | 17.77 |  |
| 2 | 3439 | 6.259 | 19.78 | 1.36 |
| 3 | 3411 | 6.199 | 20.00 | 1.377 |
| 4 | 3435 | 6.251 | 19.81 | 1.377 |
| quantised | 3435 | 6.25 | 19.81 | |

## Target

At 20.00 uA typical the sweep of all corners, temperatures and supplies gave 13.41 uA at ff_rhigh, -40 C, 1.62 V and 32.11 uA at ss_rlow, 125 C, 1.98 V.

Over 30 mismatch samples at the typical corner, with the seeds of a sign-off run, the least copy read 93.33 % and the greatest 108.06 % of the typical current as mean minus and plus 3 sigma. These shares are taken as the same at the extremes.

With both extremes scaled with the typical current, 19.81 uA gives the best smallest margin to the limits of iout_typ, iout_all and the own mismatch rows, 2.7 %.

## Predicted extremes

| Extreme | Iout (uA) | Where |
|---|---|---|
| typical | 19.81 | tt, 27 C, 1.8 V |
| lowest | 13.29 | ff_rhigh, -40 C, 1.62 V |
| highest | 31.78 | ss_rlow, 125 C, 1.98 V |

## Line regulation

The worst simulated line regulation is 2.063 % at sf, -40 C, 1.8 V. There the budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD, with lambda = gds / Id at the nominal supply and dVDD = 0.18 V, gives 2.414 %.

| Device | lambda (1/V) |
|---|---|
| N2 | 0.0938 |
| P2 | 0.0132 |
| copy | 0.0139 |

## Headroom at the lowest supply

VDS - VDSAT of each device at 1.62 V, least over every corner and temperature.

| Device | Branch | VDS - VDSAT (V) | Where |
|---|---|---|---|
| P1 | N2 branch | 0.814 | fs, 125 C, 1.62 V |
| N2 | N2 branch | 0.250 | sf, -40 C, 1.62 V |
| P2 | N1 branch | 0.758 | ss_rlow, 125 C, 1.62 V |
| N1 | N1 branch | 0.437 | sf, 125 C, 1.62 V |
| P3 | copy | 0.617 | ss_rlow, 125 C, 1.62 V |
| load | copy | 0.510 | sf, 125 C, 1.62 V |

## Start-up branch

An operating point of the cell with its diode loads was run at the 63 conditions of startup_branch_current, 7 corners at -40, 27, 125 C and 1.62, 1.8, 1.98 V. The branch current is the sum of the sense and inject currents, which VSSSU carries.

| Corner | Greatest branch current (uA) | Where | SU (mV) | VN (mV) | Inject (pA) |
|---|---|---|---|---|---|
| tt | 0.576 | -40 C, 1.98 V | 18.0 | 694.4 | 0.00037 |
| ss_rhigh | 0.526 | -40 C, 1.98 V | 20.8 | 700.1 | 0.000209 |
| ff_rlow | 0.636 | -40 C, 1.98 V | 15.4 | 691.9 | 0.000657 |
| ss_rlow | 0.526 | -40 C, 1.98 V | 14.0 | 723.4 | 0.000163 |
| ff_rhigh | 0.636 | -40 C, 1.98 V | 22.5 | 669.0 | 0.000857 |
| sf | 0.519 | -40 C, 1.98 V | 14.8 | 667.6 | 0.00104 |
| fs | 0.636 | -40 C, 1.98 V | 22.1 | 721.2 | 0.000135 |

The greatest branch current of all is 0.636 uA at ff_rlow, -40 C, 1.98 V, against the limit of 1 uA. At the cold, high-supply crossings, -40 C and 1.98 V, the sense device holds SU at 22.5 mV at most, at ff_rhigh, where the inject device draws 0.000857 pA.
