# Powkeel

Powkeel is a self-biased bias cell for mixed-signal chips, and the Magic
Tcl library of matched layout primitives that draws it. The cell is a beta
multiplier with K = 4, an NMOS source resistor, a 1:1 PMOS mirror and a
start-up branch, and it gives four copies of a 20 uA reference. One source
tree builds it on SKY130 at 1.8 V and on SG13G2 at 1.2 V. Both kits have
the whole cell drawn, clean in DRC and LVS, extracted with wire resistance,
and meeting their specification after extraction.

The library paints every shape from layers with the rules of the current
kit. It draws unit-MOS arrays with common-centroid placement for 1:K
ratios, odd K included, end dummies tied to the rail, guard rings, cascode
rows and poly-resistor strips with dummy strips and Kelvin taps. It uses
none of Magic's device generators and no kit cell.

## Commands

```sh
make          # sizes, netlists and layouts of KIT=sky130, then its sign-off
make test     # the sign-off of both kits and their library cases, then the own tests
```

Every target takes `KIT=sg13g2`. `.ci/run` installs what is missing and
calls `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off.

| Target | Writes |
|---|---|
| `make signoff-cases` | the sign-off of the library cases |
| `make matching` | the own matching check of dummies, rings and centroids |
| `make pictures` | the layout PNG and the schematic SVGs of every cell in `build/KIT/pictures/` |
| `make datasheet` | the CACE datasheet in `doc/datasheet_KIT.md`, and `make datasheet-ngspice` the same tables without CACE |
| `make crossings` | the crossing study in `doc/crossings_KIT.md`, run outside CI |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic 8.3 | the layouts |
| xschem | the schematics, the LVS and simulation netlists and the schematic SVGs |
| ngspice | the sizing and every bench |
| Netgen and KLayout | LVS and DRC under `signoff`, the SG13G2 kit's own LVS and the layout pictures |
| Python 3.11 with KLayout's `klayout` module | the own layout checks, run with `$PYTHON_EXE` |
| tclsh 8.6 with tcllib | the sizing, the studies and the tests |
| CACE 2.13.0 | the datasheets, in `build/cace-venv` with the packages of `cace/requirements.txt` |

The process kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2).

## Cells

`powkeel_bias` is the cell a chip team places. It holds the core with P1's
drain strapped to the gate bus and the start-up return strapped to ground.
The core keeps those nodes apart so that a bench can open the loop or read
the start-up current at a port.

| Port | Cell | Direction | Function |
|---|---|---|---|
| VDD | both | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| VSS | both | supply | ground, the only net that taps the substrate |
| IOUT1 to IOUT4 | both | output | 20 uA sourced into the receiving block, normally an NMOS diode |
| VSSSU | core | supply | sources of the start-up sense and inject devices |
| VPD | core | inout | drain of P1, strapped to VP in the top cell |
| VP | core | inout | PMOS gate bus |
| VN | core | inout | NMOS gate bus |

The core holds the NMOS array (N1 and the four N2 units as `D B B A B B D`,
with a cascode row on SG13G2), the PMOS array (P1 to P6 with two units
each), the resistor strips, on SG13G2 the bias resistor of the cascode
gates, and the start-up branch, each in a guard ring of its own.

| SKY130 core | SG13G2 core |
|---|---|
| ![SKY130 core schematic](doc/pictures/sky130_powkeel_bias_core.svg) | ![SG13G2 core schematic](doc/pictures/sg13g2_powkeel_bias_core.svg) |
| ![powkeel_bias on SKY130](doc/pictures/sky130_powkeel_bias.png) | ![powkeel_bias on SG13G2](doc/pictures/sg13g2_powkeel_bias.png) |

The pictures are generated views, written by `make KIT=... doc-pictures`
as `doc/pictures/README.md` describes.

## Results

Every row is judged on the extracted cells with wire resistance, at the
seven corners of each kit's locked limits. The figures below come from
`signoff run signoff/bias_KIT.toml`, which `make test` ran for each kit in
`taskset -c 0,1 .ci/run` on a clean clone of commit 5e353f0, an earlier
timed run of `doc/ci.md`. They are read from
`build/signoff/bias_KIT/spec/table.md` of that run. The latest timed run
there, of commit 395a833, gave the same figures to the digits shown.

### SKY130

| Row | Limit | Worst | Where |
|---|---|---|---|
| iout_typ | 18 to 22 uA | 19.926 uA | tt, 27 C, 1.8 V |
| iout_all | 10 to 40 uA | 13.351 uA (highest 32.075 uA) | ff_rhigh, -40 C, 1.62 V |
| line_regulation | 3 % at most | 2.069 % | sf, -40 C |
| phase_margin | 60 deg at least | 108.12 deg | ff_rhigh, -40 C, 1.98 V |
| startup_1us | 10 us at most | 0.182 us | sf, -40 C, 1.62 V |
| startup_100us | 10 us at most | 0 us | every condition |
| startup_branch_current | 1 uA at most | 0.635 uA | ff_rhigh, -40 C, 1.98 V |
| startup_quasistatic | 10 to 40 uA | 13.274 uA | ff_rhigh, -40 C, 1.62 V |
| startup_kick | 1 uA at least | 134.0 uA | ss_rhigh, 125 C, 1.62 V |
| copy_mismatch (stretch) | sigma 1 % at most | 0.630 % | tt, 30 samples |
| output_resistance (stretch) | 5 Mohm at least | 3.03 Mohm, missed | ss_rlow, 27 C |
| area (stretch) | 2500 um2 at most | 5202.5 um2, missed | powkeel_bias |

### SG13G2

| Row | Limit | Worst | Where |
|---|---|---|---|
| iout_typ | 18 to 22 uA | 20.416 uA | tt, 27 C, 1.2 V |
| iout_all | 10 to 40 uA | 12.943 uA (highest 36.906 uA) | ff_rwcs, -40 C, 1.08 V |
| line_regulation | 3 % at most | 1.718 % | ss_rbcs, -40 C |
| phase_margin | 60 deg at least | 102.99 deg | ss_rwcs, -40 C, 1.32 V |
| startup_1us | 10 us at most | 0.361 us | ss_rwcs, 125 C, 1.08 V |
| startup_100us | 10 us at most | 0 us | every condition |
| startup_branch_current | 1 uA at most | 0.758 uA | ff_rwcs, -40 C, 1.32 V |
| startup_quasistatic | 10 to 40 uA | 12.903 uA | ff_rwcs, -40 C, 1.08 V |
| startup_kick | 1 uA at least | 223.0 uA | ff_rbcs, 125 C, 1.08 V |
| copy_mismatch (stretch) | sigma 1 % at most | 0.295 % | tt, 30 samples |
| output_resistance (stretch) | 5 Mohm at least | 1.09 Mohm, missed | ss_rbcs, 27 C |
| area (stretch) | 2500 um2 at most | 6562.5 um2, missed | powkeel_bias |

The output resistance and area stretch rows are missed on both kits. The
binding rows set the channel lengths, and the two arrays alone take more
than the area row allows.

### Own rows

Four rows of our own hold each copy's current over 30 mismatch samples,
mean minus or plus 3 sigma, to the limits of iout_typ at the typical
corner and of iout_all at the crossings of the lowest and highest Iout.

| Row | Limit | SKY130 | Where | SG13G2 | Where |
|---|---|---|---|---|---|
| iout_mismatch_typ_low | 18 uA at least | 18.678 uA | tt | 19.702 uA | tt |
| iout_mismatch_typ_high | 22 uA at most | 21.251 uA | tt | 21.023 uA | tt |
| iout_mismatch_extremes_low | 10 uA at least | 12.361 uA | ff_rhigh, -40 C, 1.62 V | 12.361 uA | ff_rwcs, -40 C, 1.08 V |
| iout_mismatch_extremes_high | 40 uA at most | 33.853 uA | ss_rlow, 125 C, 1.98 V | 37.652 uA | ss_rbcs, 125 C, 1.32 V |

### Library cases and faults

Seven library cases per kit (1:1, 1:4, 1:8, six devices, 1:3 and 1:7 in
halves and a cascoded 1:3) are signed off by `signoff/cases_KIT.toml` with
a ratio-error row of 0.5 %. The SG13G2 run ends `SIGNOFF PASS`. The SKY130
run ends `SIGNOFF OPEN`, since its planted `rail_narrow` case is not caught
by the row and stands as a listed miss. Each kit's bias configuration
holds the six fault entries of the specification, and every one was
caught in the same run. The case tables, the fault figures and the
analysis of `rail_narrow` are in the design notes.

## Open items

`signoff/pending` is the one list of what is unmet or not built yet, with
each item's reason, and `.ci/run` prints it. Today it holds the SG13G2
crossing study and datasheets, the gaps in the SG13G2 kit's LU.b rule and
its wide-metal space rules that our own checks stand in for, the listed
`rail_narrow` miss and the rows of the next release.

## Documents

| Document | Contents |
|---|---|
| [`doc/design.md`](doc/design.md) | the design notes: floorplan, routing, strips and taps, start-up branch, sizing, benches, own checks, faults, library cases and kit traps |
| [`doc/datasheet_sky130.md`](doc/datasheet_sky130.md) | the SKY130 datasheet with its plots |
| [`doc/crossings_sky130.md`](doc/crossings_sky130.md) | the SKY130 crossing study |
| [`doc/sg13g2_line_regulation.md`](doc/sg13g2_line_regulation.md) | the study that chose the cascoded SG13G2 loop |
| [`doc/design_review.rst`](doc/design_review.rst) | each finding of the design review and the test or run that covers it |
| [`doc/ci.md`](doc/ci.md) | the timed CI runs on two cores, the latest first |

## Layout of the repository

| Folder or file | Contents |
|---|---|
| `lib/powkeel/powkeel.tcl` | the layout library's package, which loads `centroid.tcl` and a kit table, and inside Magic the drawing files from `paint.tcl` to `strips.tcl` in the order below |
| `lib/powkeel/centroid.tcl` | `centroid_pattern` and `centroid_of`, which run without Magic too |
| `lib/powkeel/paint.tcl` | painting in nm, Magic's box, labels and ports |
| `lib/powkeel/contacts.tcl` | contact columns and the via1 and via2 landings |
| `lib/powkeel/units.tcl` | `mos_unit`, with its shape, its checks and its gate pads |
| `lib/powkeel/rings.tcl` | `guard_ring`, and the tracks and ring frame that the arrays and the strips share |
| `lib/powkeel/rows.tcl` | the array options and the row pieces that both arrays draw |
| `lib/powkeel/arrays.tcl` | `mos_array` and `cascode_array` |
| `lib/powkeel/strips.tcl` | `res_strips` |
| `lib/powkeel/kit/` | one kit table per kit |
| `layout/` | one Tcl file per cell, and `build.tcl`, which Magic runs |
| `xschem/KIT/` | the schematics and symbols, with the kit's own device symbols |
| `sizing/` | the sizing, the start-up and line-regulation studies and their committed reports |
| `benches/` | the ngspice decks that `signoff` runs, and their figure scripts |
| `checks/` | the matching check and the SG13G2 latch-up reach and wide-metal spaces, with a layer table per kit |
| `scripts/` | the layout pictures, the EXTBlock step and the wrapper of the SG13G2 kit's LVS |
| `cace/`, `datasheet/` | the CACE datasheets and their templates, and the datasheet generator |
| `studies/` | the crossing study |
| `signoff/` | the locked limits, the sign-off and study configurations and the open items |
| `tests/` | tcltest suites, the layouts and cases they draw, and the planted faults |
| `doc/` | the documents above and the committed pictures |
