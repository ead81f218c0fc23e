# Line regulation of the bias cell

This report is written by sizing/line_study.tcl from sizing/topologies.tcl, sizing/choices.tcl, the kits' fits and the limits in signoff/. Every figure comes from ngspice runs of a flat schematic netlist of powkeel_bias with the kits' MOS and poly-resistor models and their corners. No layout parasitics are included. Each copy feeds a diode-connected NMOS of 4/1 um through an ammeter.

Each design runs at all 21 crossings, the seven corners of the limits at -40, 27 and 125 C. At each crossing an operating point at 0.9 times the nominal supply gives VDS - VDSAT of every device, with the model's own saturation voltage, and a sweep over 0.9, 1.0 and 1.1 times nominal gives each copy's current. Line regulation is the largest step of any copy from its current at the nominal supply, in percent of that current. Iout is judged over all 63 conditions.

## Candidates on SG13G2

R is iterated for each candidate until Iout at tt, 27 C, 1.2 V is within 1.0 % of 20.00 uA. The window is the range of typical currents that keeps every condition inside the iout_all limits when all currents scale with the typical one, within the iout_typ limits. The margin is the best smallest relative margin to those four limits that a target inside the window gives.

| Candidate | Loop | R (ohm) | Worst line regulation (%) | Where | Least Iout (uA) | Greatest Iout (uA) | Window (uA) | Margin (%) |
|---|---|---|---|---|---|---|---|---|
| plain | plain loop | 4869 | 5.495 | ss_rwcs, -40 C | 12.07 | 35.93 | 18.00 to 22.00 | 10.0 |
| plain_wide_nmos | plain loop, NMOS units at the fitted inversion level | 3903 | 14.702 | ss_rwcs, -40 C | 12.67 | 35.09 | 18.00 to 22.00 | 10.0 |
| plain_long_pmos | plain loop, P2 and the copies twice as long | 4785 | 5.403 | ss_rwcs, -40 C | 12.03 | 35.98 | 18.00 to 22.00 | 10.0 |
| plain_longer_pmos | plain loop, P2 and the copies three times as long | 4763 | 5.303 | ss_rwcs, -40 C | 12.04 | 35.94 | 18.00 to 22.00 | 10.0 |
| cascode_n2_only | N2 cascoded, N1 a plain diode, 5 kohm | 4400 | 1.970 | ss_rbcs, 125 C | 11.80 | 38.60 | 18.00 to 20.92 | 7.5 |
| cascode_3k | cascode row 40/1, 3 kohm | 4653 | 1.700 | ss_rbcs, -40 C | 12.56 | 36.42 | 18.00 to 21.93 | 9.8 |
| cascode_4k | cascode row 40/1, 4 kohm | 4628 | 1.615 | ss_rbcs, -40 C | 12.58 | 36.45 | 18.00 to 21.92 | 9.8 |
| cascode_5k | cascode row 40/1, 5 kohm | 4612 | 1.738 | ss_rbcs, 125 C | 12.58 | 36.52 | 18.00 to 21.89 | 9.8 |
| cascode_6k | cascode row 40/1, 6 kohm | 4603 | 2.059 | ss_rbcs, 125 C | 12.58 | 36.64 | 18.00 to 21.83 | 9.6 |
| cascode_narrow_4k | cascode row 20/1, 4 kohm | 4761 | 2.026 | ss_rbcs, -40 C | 12.56 | 36.07 | 18.00 to 22.00 | 10.0 |
| cascode_narrow_5k | cascode row 20/1, 5 kohm | 4701 | 1.771 | ss_rbcs, -40 C | 12.56 | 36.09 | 18.00 to 22.00 | 10.0 |
| cascode_narrow_nmos | cascode row 40/1 over NMOS units 8/4, 5 kohm | 5958 | 4.075 | ss_rbcs, 125 C | 12.22 | 38.00 | 18.00 to 21.05 | 7.8 |
| cascode_long_pmos | cascode row 40/1, P2 and the copies 120/4, 5 kohm | 4570 | 1.895 | ss_rbcs, 125 C | 12.53 | 36.82 | 18.00 to 21.74 | 9.4 |

The plain loop at tt, 27 C gives 4.325 % in simulation. The budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD, with lambda = gds / Id at 1.2 V and dVDD = 0.12 V, gives 5.512 %, with lambda 0.3602, 0.0320 and 0.0351 per volt for N2, P2 and the copy. N2 dominates, as the architecture expects.

## Choice

The bar is a worst line regulation of 2.25 % at every crossing, a quarter of the 3 % limit in hand. Of the candidates within the bar and with a window, the one with the least worst line regulation is chosen: cascode_4k (cascode row 40/1, 4 kohm). Its worst line regulation is 1.615 % at ss_rbcs, -40 C, and Iout runs from 12.58 uA at ff_rwcs, -40 C, 1.08 V to 36.45 uA at ss_rbcs, 125 C, 1.32 V.

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| N1, N2 | 1 and 4 | 16 | 4 |
| cascode row | one above each unit of N1 and N2 | 40 | 1 |
| P1 to P6 | 2 each | 40 | 2 |

R is 4628 ohm at this stage, before the sizing sets the target. The bias resistor of the cascode gates is 4000 ohm, in 2 rppd strips of 2/15.21 um.

### Headroom at 1.08 V

| Device | Least VDS - VDSAT (V) | Where | Crossings below saturation |
|---|---|---|---|
| P1 | 0.294 | ff_rwcs, 125 C | 0 of 21 |
| P2 | 0.304 | ss_rbcs, 125 C | 0 of 21 |
| copy | 0.358 | ss_rbcs, 125 C | 0 of 21 |
| N1 | -0.008 | ss_rwcs, -40 C | 6 of 21 |
| N2 | -0.000 | ss_rwcs, -40 C | 1 of 21 |
| NC1 | -0.115 | ff_rwcs, 125 C | 9 of 21 |
| NC2 | -0.072 | ss_rbcs, 125 C | 3 of 21 |
| load | 0.118 | ff_rwcs, 125 C | 0 of 21 |

N1, N2, NC1, NC2 drop below saturation at some crossings, none by more than 115 mV. A fixed bias resistor cannot hold every device in saturation at both ends of the temperature range, since VN and the resistor's drop both move with temperature. We accept this because the bar is the simulated line regulation at every crossing, and it holds at the crossings where these devices are below saturation.

A cascode on P2 and the copies was not simulated. Its diode side would sit in the N2 branch beside P1 and take its drop from NC2, which keeps -0.072 V of VDS - VDSAT at ss_rbcs, 125 C, and each copy keeps 0.358 V above VDSAT at 1.08 V for a second PMOS.

### Crossings

| Corner | Temperature (C) | Iout at 1.08 V (uA) | Iout at 1.2 V (uA) | Iout at 1.32 V (uA) | Line regulation (%) |
|---|---|---|---|---|---|
| tt | -40 | 14.52 | 14.73 | 14.92 | 1.462 |
| tt | 27 | 19.72 | 19.98 | 20.19 | 1.273 |
| tt | 125 | 30.05 | 30.42 | 30.74 | 1.220 |
| ss_rwcs | -40 | 12.71 | 12.91 | 13.08 | 1.569 |
| ss_rwcs | 27 | 17.23 | 17.46 | 17.66 | 1.350 |
| ss_rwcs | 125 | 26.00 | 26.33 | 26.61 | 1.254 |
| ff_rbcs | -40 | 16.81 | 17.04 | 17.25 | 1.388 |
| ff_rbcs | 27 | 22.91 | 23.19 | 23.43 | 1.221 |
| ff_rbcs | 125 | 35.45 | 35.89 | 36.27 | 1.224 |
| ss_rbcs | -40 | 17.03 | 17.31 | 17.54 | 1.615 |
| ss_rbcs | 27 | 23.28 | 23.61 | 23.89 | 1.418 |
| ss_rbcs | 125 | 35.49 | 36.04 | 36.45 | 1.541 |
| ff_rwcs | -40 | 12.58 | 12.75 | 12.90 | 1.342 |
| ff_rwcs | 27 | 17.00 | 17.20 | 17.37 | 1.162 |
| ff_rwcs | 125 | 26.12 | 26.42 | 26.69 | 1.150 |
| sf | -40 | 14.67 | 14.90 | 15.09 | 1.503 |
| sf | 27 | 19.93 | 20.19 | 20.42 | 1.309 |
| sf | 125 | 30.27 | 30.65 | 30.97 | 1.242 |
| fs | -40 | 14.35 | 14.56 | 14.74 | 1.424 |
| fs | 27 | 19.51 | 19.75 | 19.96 | 1.241 |
| fs | 125 | 29.87 | 30.23 | 30.55 | 1.215 |

## SKY130

SKY130 keeps the plain loop of its dc sizing, read from sizes.tcl: NMOS units 31.8/4 um, PMOS units 40/2 um and R of 3434.6 ohm. Its worst line regulation is 2.063 % at sf, -40 C, and Iout runs from 13.29 uA at ff_rhigh, -40 C, 1.62 V to 31.78 uA at ss_rlow, 125 C, 1.98 V.

### Headroom at 1.62 V

| Device | Least VDS - VDSAT (V) | Where | Crossings below saturation |
|---|---|---|---|
| P1 | 0.814 | fs, 125 C | 0 of 21 |
| P2 | 0.758 | ss_rlow, 125 C | 0 of 21 |
| copy | 0.617 | ss_rlow, 125 C | 0 of 21 |
| N1 | 0.437 | sf, 125 C | 0 of 21 |
| N2 | 0.250 | sf, -40 C | 0 of 21 |
| load | 0.510 | sf, 125 C | 0 of 21 |

### Crossings

| Corner | Temperature (C) | Iout at 1.62 V (uA) | Iout at 1.8 V (uA) | Iout at 1.98 V (uA) | Line regulation (%) |
|---|---|---|---|---|---|
| tt | -40 | 15.90 | 16.23 | 16.53 | 2.021 |
| tt | 27 | 19.49 | 19.81 | 20.11 | 1.648 |
| tt | 125 | 24.42 | 24.76 | 25.06 | 1.352 |
| ss_rhigh | -40 | 13.55 | 13.83 | 14.09 | 2.052 |
| ss_rhigh | 27 | 16.55 | 16.83 | 17.09 | 1.662 |
| ss_rhigh | 125 | 20.70 | 20.98 | 21.24 | 1.347 |
| ff_rlow | -40 | 19.48 | 19.87 | 20.23 | 1.989 |
| ff_rlow | 27 | 24.00 | 24.40 | 24.77 | 1.643 |
| ff_rlow | 125 | 30.21 | 30.63 | 31.01 | 1.372 |
| ss_rlow | -40 | 19.91 | 20.32 | 20.69 | 2.028 |
| ss_rlow | 27 | 24.57 | 24.99 | 25.37 | 1.677 |
| ss_rlow | 125 | 30.95 | 31.39 | 31.78 | 1.408 |
| ff_rhigh | -40 | 13.29 | 13.57 | 13.82 | 2.025 |
| ff_rhigh | 27 | 16.22 | 16.49 | 16.74 | 1.639 |
| ff_rhigh | 125 | 20.28 | 20.55 | 20.80 | 1.326 |
| sf | -40 | 15.84 | 16.18 | 16.48 | 2.063 |
| sf | 27 | 19.44 | 19.77 | 20.06 | 1.672 |
| sf | 125 | 24.38 | 24.71 | 25.02 | 1.362 |
| fs | -40 | 15.95 | 16.28 | 16.58 | 1.990 |
| fs | 27 | 19.54 | 19.86 | 20.16 | 1.633 |
| fs | 125 | 24.47 | 24.80 | 25.11 | 1.347 |
