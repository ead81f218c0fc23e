# powkeel_bias on SKY130

powkeel_bias is a self-biased beta-multiplier bias cell. An NMOS pair of ratio 1:4 with the source resistor R under the larger device, a 1:1 PMOS mirror and a start-up branch set the current, and four PMOS copies source 20 uA each into the diode-connected NMOS of a receiving mirror.

This datasheet was written by datasheet/datasheet.tcl from runs of CACE 2.13.0. It was made by `make datasheet KIT=sky130` on commit a417ea9. Every figure below comes from that run, on the simulation netlist that xschem writes from the schematic and on the extracted netlists that `signoff extract` writes.

## Ports

| Port | Type | Direction | Description |
|---|---|---|---|
| VDD | power | inout | Supply |
| VSS | ground | inout | Ground |
| IOUT1 | signal | output | Copy output 1, 20 uA sourced into a diode-connected NMOS |
| IOUT2 | signal | output | Copy output 2 |
| IOUT3 | signal | output | Copy output 3 |
| IOUT4 | signal | output | Copy output 4 |

The cell runs from a nominal 1.8 V supply, from 1.62 to 1.98 V, at -40 to 125 C. The core, powkeel_bias_core, adds the ports VPD, VP, VN and VSSSU, which the loop, start-up and kick benches reach. The top cell ties VPD to VP and VSSSU to VSS.

## Results

Each figure is the worst over the runs of its parameter, with the corner, temperature, supply and copy where it was read. A limit is that of the specification in signoff/bias_sky130.limits.toml, and a row without one is characterisation.

| Parameter | Unit | Limit | Schematic | Where | Extracted | Where |
|---|---|---|---|---|---|---|
| Iout of each copy, least | uA | at least 10 | 13.3 | ff_rhigh, -40 C, 1.62 V, copy 1 | 13.35 | ff_rhigh, -40 C, 1.62 V, copy 1 |
| Iout of each copy, greatest | uA | at most 40 | 31.81 | ss_rlow, 125 C, 1.98 V, copy 1 | 32.08 | ss_rlow, 125 C, 1.98 V, copy 4 |
| Iout at the typical point | uA | 18 to 22 | 19.83 | every copy alike at tt, 27 C, 1.8 V | 19.93 to 19.95 | copies 1 and 4 at tt, 27 C, 1.8 V |
| Line regulation | % | at most 3 | 2.063 | sf, -40 C, 1.8 V, copy 1 | 2.069 | sf, -40 C, 1.8 V, copy 4 |
| Copy mismatch sigma | % | at most 1 (stretch goal) | 0.7531 | sigma of 30 samples at tt, 27 C, 1.8 V | 0.6299 | sigma of 30 samples at tt, 27 C, 1.8 V |
| Output resistance | Mohm | at least 5 (stretch goal) | 3.004 | ss_rlow, 27 C, 1.8 V, copy 1 | 3.027 | ss_rlow, 27 C, 1.8 V, copy 4 |
| gm R of N1 |  | 0.6748 to 0.9354 by hand | 0.8768 to 0.9307 | least at ss_rlow, 125 C, 1.8 V, greatest at ff_rhigh, -40 C, 1.8 V | not read |  |
| Supply rejection at 1 kHz | %/V | none | 10.81 | ss_rhigh, -40 C, 1.8 V, copy 1 | 10.82 | ss_rhigh, -40 C, 1.8 V, copy 4 |
| Supply rejection at 1 MHz | %/V | none | 20.68 | ss_rhigh, -40 C, 1.8 V, copy 1 | 26.67 | ss_rhigh, -40 C, 1.8 V, copy 4 |
| Supply rejection at 100 MHz | %/V | none | 145.9 | ss_rhigh, -40 C, 1.8 V, copy 1 | 144.5 | ss_rhigh, -40 C, 1.8 V, copy 4 |
| Phase margin | deg | at least 60 | 107.6 | ss_rhigh, -40 C, 1.98 V | 108.1 | ff_rhigh, -40 C, 1.98 V |
| Unity-gain frequency | MHz | none | 4.147 to 5.294 | least at ss_rhigh, 27 C, 1.62 V, greatest at ff_rlow, -40 C, 1.98 V | 3.95 to 5.021 | least at ss_rhigh, 27 C, 1.62 V, greatest at ff_rlow, -40 C, 1.98 V |
| Settle time, 1 us ramp | us | at most 10 | 0.1375 | sf, -40 C, 1.62 V, copy 1 | 0.1825 | sf, -40 C, 1.62 V, copy 1 |
| Settle time, 100 us ramp | us | at most 10 | 0 | every run alike | 0 | every run alike |
| Start-up branch current | uA | at most 1 | 0.6341 | ff_rlow, -40 C, 1.98 V | 0.635 | ff_rhigh, -40 C, 1.98 V |
| Iout after a DC supply sweep from 0 V | uA | 10 to 40 | 13.22 to 31.72 | least at ff_rhigh, -40 C, 1.62 V, copy 1, greatest at ss_rlow, 125 C, 1.98 V, copy 1 | 13.27 to 31.98 | least at ff_rhigh, -40 C, 1.62 V, copy 1, greatest at ss_rlow, 125 C, 1.98 V, copy 4 |
| Start-up kick | uA | at least 1 | 143.6 | ss_rhigh, 125 C, 1.62 V | 134 | ss_rhigh, 125 C, 1.62 V |

A settle time is taken from the moment VDD passes 90 % of its final value, so a copy that is already within 10 % of its current by then reads 0 us.

## Conditions

The parameters are those of cace/powkeel_bias_sky130.yaml and cace/powkeel_bias_core_sky130.yaml, which name the benches in benches/.

| Parameter | Bench | Corners | Temperatures | Supplies | Runs on each netlist |
|---|---|---|---|---|---|
| iout | dc | tt, ss_rlow, ff_rhigh | -40 to 125 C, 12 points | 1.62, 1.8, 1.98 V | 108 |
| iout_typical | dc | tt | 27 C | 1.8 V | 1 |
| line_regulation | dc | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | -40, 27, 125 C | 1.8 V | 21 |
| copy_mismatch | dc | tt | 27 C | 1.8 V | 30 |
| output_resistance | dc | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | 27 C | 1.8 V | 7 |
| gm_r | dc | tt, ss_rlow, ff_rhigh | -40 to 125 C, 12 points | 1.8 V | 36 on the schematic alone |
| supply_rejection | psrr | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | -40, 27, 125 C | 1.8 V | 21 |
| loop_gain | loop | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | -40, 27, 125 C | 1.62, 1.8, 1.98 V | 63 |
| startup | startup | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | -40, 125 C | 1.62, 1.8, 1.98 V | 42 |
| startup_kick | kick | tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs | -40, 27, 125 C | 1.62, 1.8, 1.98 V | 63 |

## gm R of N1

gm R of the diode N1 is the constant-gm property of the beta multiplier. The dc bench reads it from the operating point as gm of N1 times VRES over the current of N2's units. Extraction renumbers the devices, so it is read on the schematic netlist alone.

N2's source sits I R above its bulk, so both hand limits carry the slope factor n = 1.482 of sizing/sky130.fit.tcl. With K = 4, gm R is 2 (1 - 1/sqrt K) / n = 0.6748 in strong inversion and ln K / n = 0.9354 in weak inversion. At the sizing's inversion level of 5, EKV's interpolation gives 0.7551.

At tt, 27 C and 1.8 V the schematic reads 0.9074, 20.2 % above that, so N1 sits nearer weak inversion than the sizing's level.

## Supply rejection

The psrr bench puts 1 V of AC on VDD and reads each copy's change of current in percent of its current per volt. It is characterisation and no row of the specification. At 1 kHz it is the slope of Iout against VDD, so 0.1 times the nominal supply times it should give the line regulation of the dc bench.

At tt, 27 C on the extracted netlist, the greatest copy reads 8.683 %/V at 1 kHz. Over 0.18 V that is 1.563 %, against a line regulation of 1.653 %, a ratio of 0.946.

## Plots

![iout_temperature](plots/sky130/iout_temperature.png)

Iout against temperature at 1.8 V, the mean of the four copies, extracted netlist.

![iout_vdd](plots/sky130/iout_vdd.png)

Iout of each copy against VDD at tt and 27 C, extracted netlist.

![gm_r_temperature](plots/sky130/gm_r_temperature.png)

gm R of N1 against temperature at 1.8 V, schematic netlist, with the hand band and the value that the sizing's inversion level predicts.

![supply_rejection](plots/sky130/supply_rejection.png)

Supply rejection of each copy against frequency at tt, 27 C and 1.8 V, extracted netlist.

![loop_gain](plots/sky130/loop_gain.png)

Loop gain magnitude and phase at tt, 27 C and 1.8 V, extracted netlist.

![startup_slowest](plots/sky130/startup_slowest.png)

Iout and VDD against time after the 1 us ramp at the slowest condition, extracted netlist.

## Netlists

The schematic column is the simulation netlist that xschem writes from xschem/sky130, with the junction areas that the kit's symbols give each device. The extracted column is the netlist of the layout with its wire resistance and capacitance, as the sign-off judges it. `make datasheet KIT=sky130` runs CACE, and the fallback without CACE, `make datasheet-ngspice KIT=sky130`, runs the same benches at the same conditions through `signoff sim` and writes the same tables.
