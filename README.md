# Powkeel

Powkeel is a Magic Tcl library of matched layout primitives: unit-MOS arrays
with common-centroid placement, end dummies tied to a rail, and guard rings.
We prove it with a self-biased beta-multiplier bias cell that gives four
copies of a 20 uA reference, on SKY130 at 1.8 V and later on SG13G2 at 1.2 V.

The library paints every shape from layers with the rules of the current kit.
It uses none of Magic's device generators and no kit cell.

## Commands

Two commands do all the set-up.

```sh
make          # sizes, netlists and layouts for KIT=sky130, then signoff run
make test     # the own tests, then the build and sign-off of SKY130
```

`make test` prints a line of counts of the own tests before the sign-off run.
`.ci/run` installs what is missing, calls `make test`, prints the open items
and repeats that line last.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic 8.3 | drawing the layouts, extraction in the tests |
| xschem | schematics and LVS netlists |
| ngspice | the sizing fit, and the benches that `signoff` runs |
| Netgen and KLayout | LVS and DRC, both run by `signoff` |
| tclsh 8.6 with tcltest | the sizing code and the tests |

The process kits are read from `$PDK_ROOT` (sky130A for now).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today
the run ends `SIGNOFF OPEN`, and every item that fails stands in
`signoff/pending` with its reason.

## Cells

| Cell | Holds | Ports |
|---|---|---|
| `powkeel_nmos_array` | N1 and the four N2 units as `D B B A B B D`, in a p+ ring to VSS | VN, VPD, VRES, VSENSE, VSS |
| `powkeel_pmos_array` | P1 to P6 with two units each, P1 and P2 at the centre, in an n+ ring to VDD | VDD, VP, VPD, VN, IOUT1 to IOUT4 |
| `powkeel_bias_core` | not drawn yet | |
| `powkeel_bias` | not drawn yet | |

VRES is the top of the source resistor under N2, and VSENSE is the Kelvin
sense line at its ground end, which joins the source of N1. Every unit has
two fingers with the drain in the middle, so neighbours whose sources share
a net share that diffusion. Drain nets and the gate net run on metal2 tracks
above each row, sources and the rail below it. The ports are labelled on
those tracks at the left edge of each cell.

## Sizing

`sizing/beta.tcl` writes `build/KIT/sizes.tcl`, which both the xschem
netlister and the layout read, so no size is typed twice. The design choices
are in `sizing/choices.tcl`. The effective un Cox and slope factor come from
`sizing/KIT.fit.tcl`, which `make fit` writes from a short ngspice run on one
NMOS unit at the target inversion level. This first pass takes R from the
square-law equation alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lib/powkeel/` | the Tcl package and one kit table per kit |
| `layout/` | one Tcl file per cell, and `build.tcl`, which Magic runs |
| `xschem/KIT/` | schematics with the kit's own device symbols |
| `sizing/` | sizing code, design choices and the committed fit |
| `signoff/` | the locked limits, the sign-off configuration and the open items |
| `tests/` | tcltest suites, and in `tests/cases/` the layouts they draw |
| `doc/` | the design review table |

`make pictures` writes PNG views of the array layouts into `build/KIT/`.

## CI figures

`.ci/run` on a clean clone of commit c449742, with an empty HOME and
`CI=true`, took 15 s of wall time on the 8-core machine of this session, of
which `make test` took 14 s. That run drew the two array cells, ran 66 own
tests and ended `signoff run` with SIGNOFF OPEN. It did not yet simulate any bench, so the figure will
grow with the benches and the planted faults.
