# Design notes of the bias cell

The bias cell is a self-biased beta multiplier.
N1 is one diode-connected NMOS unit, and N2 is four units of the same size in parallel, with the source resistor R between N2's source and VSS.
The PMOS pair P1 and P2 is a 1:1 mirror.
P1 is the diode and carries N2's branch, and P2 feeds N1.
The four copies P3 to P6 are PMOS units equal to P1 and P2 on their gate bus VP, and each sources its current into the receiving block, normally the diode of an NMOS mirror.
A start-up branch pulls VP down while the loop sits in the zero state.
On SG13G2 a cascode row sits over N1 and N2, as the section on sizing explains.

The product cell `powkeel_bias` holds the core `powkeel_bias_core` and straps P1's drain VPD to VP and the start-up return VSSSU to VSS.
The core keeps these nodes as ports because the extracted netlist is flat, and a bench can insert a loop probe, an ammeter or a leakage element only at a port.

## Layout library

The layout library is the Tcl package `powkeel` in `lib/powkeel/`, which Magic loads.
It paints every shape from layers with the rules of the current kit, taken from one table per kit (`lib/powkeel/kit/sky130.tcl` and `lib/powkeel/kit/sg13g2.tcl`), so one placer serves both kits.
It uses none of Magic's device generators and no cell of the kit.
Each primitive has a file of its own (`units.tcl`, `rings.tcl`, `arrays.tcl`, `strips.tcl` and `centroid.tcl`), and the helpers that several of them share are in `paint.tcl`, `contacts.tcl` and `rows.tcl`.
Each block and cell has one file in `layout/`, and Magic runs `layout/build.tcl`.

### Blocks of the core

The core is built from six blocks, each in a guard ring of its own.

- `powkeel_nmos_array` holds N1 and the four N2 units as `D B B A B B D`, in a p+ ring to VSS.
- `powkeel_pmos_array` holds P1 to P6 with two units each, P1 and P2 at the centre, in an n+ ring to VDD.
- `powkeel_res_strips` holds R as two poly strips in series with a dummy strip at each side, in a p+ ring to VSS.
- `powkeel_bias_strips`, on SG13G2 only, holds the bias resistor of the cascode gates as two rppd strips, drawn as R is.
- `powkeel_startup_nmos` holds the sense device on VN and the inject device on VP, with end dummies, in a p+ ring to VSS.
- `powkeel_startup_pmos` holds the pull-up of the start-up node SU, two gates in series with the gate on VSS, in an n+ ring to VDD.

`signoff/bias_KIT.toml` signs off the top cell, the core and the two arrays.
The other blocks are checked as part of the core.
On SKY130 R is two res_high_po strips 1.41 um wide.
SG13G2 draws every block from the same sources, with a cascode row and two more nets in the NMOS array and the rppd strips of the bias resistor.

The end dummies have gate, source and drain on the net of the ring around them.
LVS drops them as shorted devices, so the matching check judges them instead.

### The unit

Every unit has two fingers with the drain in the middle.
Each unit is a diffusion island of its own, one island space from the next, so every source column carries the current of one finger.
Drain and gate nets run on metal2 tracks above each row, and the sources and the rail below it.
Source tracks are three tracks wide (0.96 um), and the rail joins the ring at both sides through a via array.
The ports of each block are labelled on those tracks at its left edge.
The gate riser of each unit runs between two columns, so an array on SKY130 takes gates of 0.48 um or longer and refuses shorter ones.
The ratio errors that led to separate islands and wide source tracks are given under library cases.

### Floorplan and routing

The PMOS array spans the top of the core.
Under it the NMOS array sits over the resistor strips on the left, and the sense and inject row sits on the right.
The pull-up is longer than that row is wide, so it lies under the NMOS array and ends under the row's right edge.

Nets between blocks run on vertical metal3 lines, which drop through via2 onto the metal2 tracks of each block.
VSS of the two columns meets on a metal2 bar under the cell.
The ports leave on metal2 stubs at the right edge.
There the top cell straps VPD to VP and VSSSU to VSS on metal1 and labels its own six ports, VDD, VSS and IOUT1 to IOUT4.

The area of the top cell is in the README's results tables, and it misses the 2500 um2 stretch row.
In the timed CI run of commit 5e353f0 (`doc/ci.md`) the two SKY130 arrays alone took 1985.2 and 1327.7 um2, so no floorplan meets the row at these sizes.
The NMOS units are 4 um long for line regulation (see the section on sizing), and with them the NMOS array grew from 504 um2.

### Resistor strips

`res_strips` draws equal poly strips in series, a dummy strip on each side, and force and sense (Kelvin) taps at each end.
On SKY130 the strips are joined at alternate ends by local interconnect over their heads, strapped on metal1 through two contact columns on each head.
With the joint on local interconnect alone, the extracted joint came to 62 ohm, which lowered Iout by 2.4 % at tt against the schematic.
With an even count both ends of the chain lie at the bottom.

Each end has a force tap and a sense tap.
Each tap is a column of contacts on the head with its own metal1 riser and metal2 track.
At the ground end the force tap lies on the VSS rail and the sense tap is VSENSE, which joins the source of N1.
N2's current therefore returns to VSS without passing through the source line of N1.
The top of the chain is VRES, N2's source.
Extraction sees the two taps of an end as one node, the head, and LVS compares R as two strips in series.
The dummy strips have both heads tied to the ring.
The rppd strips of SG13G2 differ in their heads and taps, as the section on SG13G2 describes.

## Arrays

### Common-centroid placement

`powkeel::centroid_pattern` takes the devices of a mirror, each a capital letter with its unit count, and returns the row that `mos_array` and `cascode_array` draw.
The centroid of every device lies at the centre of the row, and `centroid_of` reads 0 for each.

Where at most one count is odd, the row is a palindrome of whole units with the odd device at its centre.
`{A 1 B 4}` gives `BBABB`, the NMOS array of the bias cell, and `{A 3 B 4}` gives `BABABAB`.

Where two or more counts are odd, no palindrome of whole units exists, since only one device can sit at the centre.
Every unit of the array is then split into two halves of its fingers, each a diffusion island of its own, and the row is a palindrome of halves.
A half is written as the lower-case letter of its device.

| Counts | Row |
|---|---|
| `{A 1 B 1}` | `baab` |
| `{A 1 B 3}` | `bbabbabb` |
| `{A 3 B 5}` | `babbababbababbab` |
| `{A 1 B 2 C 3}` | `cbcabccbacbc` |

- A unit keeps its width, length and finger width. A unit of two fingers becomes two one-finger islands of the same shape as the end dummies, and every row still begins and ends with a one-finger dummy tied to the rail.
- A one-finger half has its source on one side and its drain on the other. The halves left of the centre have the source on the left and those right of it are mirrored, so every drain faces the centre and each device has as many halves facing one way as the other.
- A split unit has a drain column in each half, so it is one column and one island space wider than a whole unit.

We chose neither of the two other layouts that can balance odd counts.
Dummies inside one row (`BDDABBD` for 1:3) need three dummy units in the row for every 1:K with K odd and one unit of A.
They also leave the devices with unlike neighbours and cannot place 1:1 of single units at all.
Two cross-coupled rows need every device to have as many units in each row, which for an odd count again means splitting units, and `mos_array` draws one row.

A request that is still refused fails with a message that names the pattern or the counts and says what can be drawn.
A unit of gates in series has one finger and cannot be halved.
A pattern that mixes capitals and lower case, or gives a device an odd number of halves, is refused.
Two rows with an odd count are refused, and the message offers the one-row pattern.

`tests/centroid.test` checks every 1:K up to 1:8 and every M:N with M + N up to 12 for coinciding centroids and the asked unit counts, and the rows above for their order.
`tests/layout.magic.test` counts the devices of a written 1:3 array and of its cascoded form from extraction, and checks in the library's record which side of each half its drain lies on.
`tests/matching.magic.test` runs the matching check on a row of halves and on one with a half of A moved to the end.
By hand the moved half puts the centroids 4/3 of an island pitch apart, 2.640 um for 1 um fingers of 1 um gates, and the check printed exactly that.

### Cascode array

`cascode_array` takes the options of `mos_array` and a cascode row of the same pattern with its own unit size, fingers, nets and gate.
Each slot is as wide as the wider of its two units, which sit centred in it, and both rows end in a dummy tied to the rail.
On a row of halves it takes the same row for both rows and centres each cascode half over its half.

- Below the lower row run its source tracks and the rail, as in `mos_array`.
- Between the rows run the lower gates, then the joined drains and sources, then a second rail track for the upper dummies. In each slot a metal1 bar on the joined track ties the unit's drain columns to its cascode's source columns.
- Above the upper row run the cascode drains and gates. A net with tracks both between and above the rows, VN here, is joined by a metal3 riser over the ring's right side.

A cascode whose source is not the drain of its unit, or a cascode row of another length or order, is refused with a message that names both patterns.
The cascode tests in `tests/layout.magic.test` and `tests/layout_sg13g2.magic.test` draw a cascode array on each kit.
They count its extracted devices and dummies on both rows, and read from the extraction that each cascode unit is centred over its own unit.

## Schematics and netlists

The schematics are in `xschem/sky130/` and `xschem/sg13g2/`, drawn with the kit's own device symbols (nfet_01v8, pfet_01v8 and res_high_po, and sg13_lv_nmos, sg13_lv_pmos and rppd).
Both the netlister and the layout read the sizes from `build/KIT/sizes.tcl`, so no size is typed twice.
The core and the top cell of each kit are drawn as circuits.
The PMOS array is at the top with VP as a wire across it, the NMOS array is under it, and R is under N2's source.
On SG13G2 the bias resistor of the cascode gates sits beside the NMOS array.
The start-up branch is at the right.
The array schematics draw one device per unit, in the left-to-right order of the layout.
`make pictures` exports every schematic with `xschem --svg` into `build/KIT/pictures/`, and draws the layouts with `klayout -zz` and `scripts/layout_png.py`.
The committed views are in `doc/pictures/`.

On SG13G2 the core's schematic joins P2's drain to VNC and places the bias resistor as two rppd strips in series from VNC to VN.
The top cell's schematic is that of SKY130.
On SKY130 the top cell and the core also have the xschem symbols that the CACE templates place.

`make` netlists the schematics into `build/KIT/netlist/` for LVS.
The LVS netlist of SG13G2 has bare M and R cards, which the kit's subcircuit models do not take.
The build therefore also writes a simulation netlist into `build/KIT/simulation/` on both kits.

Every unit and every cascode is drawn as a device of its own.
Both LVS tools join parallel devices before they compare, so they would pass a schematic that draws N2 as one device of four times the width.
`tests/netlist.test` therefore counts the devices of each array's schematic netlist on both kits and fails a multiplier or a finger count other than 1.
On SG13G2 it also reads both strip chains and the array pins from the core's netlist.
On the layout side the tally tests count the extracted units of each array.

The schematics are also held to the sizing.
`tests/schematics.test` flattens the top cell's LVS netlist and the core's simulation netlist of each kit and compares them device for device with the flat cell that `sizing/cell.tcl` simulates, with the same model, nets, width and length, so a redrawn schematic that drops a unit, joins two nets or loses the name of a net that a bench reads fails.
The internal nets are named on their wires (VRES, RMID, PU and SU, and on SG13G2 VNC, BMID, N1DRAIN and N2DRAIN), since the benches, the start-up study and the sizing read them by name.
The same test holds the port order of every cell.

## Start-up branch

The branch is a sense-and-inject circuit.
A long, weak PMOS with its gate at VSS pulls SU up.
A sense NMOS with its gate on VN pulls SU down once current flows.
SU drives an inject NMOS that sinks current from VP.
In the zero state VN is at VSS, SU rises, the inject device pulls VP down and the loop starts.
Settled, SU sits near VSS and the inject device is off, so the branch draws only the pull-up current.
The sources of the sense and inject devices form VSSSU, which has no tap, so VSS stays the only net that taps the substrate and the whole branch current can be read at VSSSU.

On SKY130 the pull-up is two 0.42/15 gates in series, because the kit's pfet_01v8 models end at 20 um, and the sense and inject devices are 2/1 each.
On SG13G2 the branch was sized per design-review finding 13, with the sizes of the device table under sizing.
The library contacts no finger narrower than 0.3 um on SG13G2, so the pull-up there is also two gates in series, in place of one 0.15/12 gate.

The branch currents below are those of the committed reports `sizing/sky130.report.md` and `sizing/sg13g2.report.md`.

| Kit | Greatest branch current | Where |
|---|---|---|
| SKY130 | 0.636 uA | ff_rlow, -40 C, 1.98 V |
| SG13G2 | 0.759 uA | ff_rwcs, -40 C, 1.32 V |

The SG13G2 report gives SU at 9.9 mV at most at -40 C and 1.32 V, held there by the sense device.

The sizing report ends with the branch.
An operating point of the flat cell runs at all 63 conditions of `startup_branch_current`, and the branch current is the sum of the sense and inject currents, which VSSSU carries.
The sizing fails when it exceeds the row's limit anywhere.
`tests/branch.test` covers the limit check and the choice of the worst place, and refuses missing and garbled figures.
It also compares the pull-up current with a run of the pull-up alone at the SU that the study read.

### Leakage resistor

The start-up and kick benches place a leakage resistor from VN to VSS.
It stands for the junction leakage that can hold the zero state in silicon.
`sizing/startup.tcl` sizes it after the netlists are built.
It takes the branch out of the simulation netlist of the core's schematic, holds VN, sweeps it from 0 to 0.6 V and reads the current that the core drives into VN.
A resistor R holds a zero state wherever V / R exceeds that current, so the first peak of V / I bounds R.
Where V / I rises all the way to the live state, no resistor holds a zero state.
The bench takes the largest value of a 1-2-5 series under the least bound at the fast corners and 125 C.
It never takes less than 10 Mohm, since a smaller resistor would draw more from VN than junction leakage can.
The study then runs the core without its branch at all 63 conditions.
Its report is committed as `sizing/KIT.startup.md` and compared by `signoff` like the sizing report.
The benches include the value from `build/KIT/startup.spice`.

The figures below are those of the committed reports `sizing/sky130.startup.md` and `sizing/sg13g2.startup.md`.

| Kit | Least bound at ff, 125 C | Leakage resistor | Zero state held | Both ramps stay off |
|---|---|---|---|---|
| SKY130 | 13.2 Mohm | 10 Mohm | 63 of 63 | 63 of 63 |
| SG13G2 | none | 10 Mohm | 12 of 63 | 21 of 63, every condition at -40 C |

On SKY130 the least bound of all is 11 Mohm at sf, 125 C and 1.98 V.
On SG13G2 the core without its branch drives current into VN from 0 V up to its live state at nine conditions, all at 125 C.
No leakage holds the zero state there, and when warm the core starts by itself.
The ramp rows can therefore catch a missing branch on SG13G2 only at -40 C, which the report lists, and the kick row catches it everywhere.
On both kits the supply sweep ends at the live point where the zero state is a solution, so the quasi-static row cannot catch a missing branch.

## Sizing

`sizing/beta.tcl` writes `build/KIT/sizes.tcl`.
The design choices are in `sizing/choices.tcl`.
The effective un Cox and slope factor come from `sizing/KIT.fit.tcl`, which `make fit` writes from a short ngspice run on one NMOS unit at the target inversion level.
The same run fits the sheet resistance and the two heads of one resistor strip from strips of two lengths.

The sizing simulates the cell.
`sizing/cell.tcl` writes `powkeel_bias` as one flat schematic subcircuit and runs `benches/dc.sp` on it with the model files of each corner of the locked limits, two decks at a time (`SIZING_JOBS`).

1. R starts from the square-law equation. A secant step in log Iout against log R, with the exponent of the last two runs, repeats until Iout at tt, 27 C and 1.8 V is within 1 % of 20 uA.
2. The NMOS lengths of the choices are tried shortest first, at a fixed W/L. The first whose simulated line regulation is 2.25 % (three quarters of the limit) or less at all 21 corners and temperatures is taken.
3. All 63 conditions of `iout_all` give the lowest and highest Iout. Thirty mismatch samples at the typical corner, with the seeds that a sign-off run uses, give the least copy's mean minus 3 sigma and the greatest copy's mean plus 3 sigma, as the own mismatch rows read them. With all of these scaled with the typical current, the target is the typical current with the best smallest relative margin to the limits of `iout_typ`, `iout_all` and the own mismatch rows.
4. The secant goes on to the target, the strips are rounded to 10 nm, and the cell is simulated once more, at tt and at all 63 conditions.

The sizing writes its report to `build/KIT/sizing/report.md`.
It holds every step, the chosen sizes, the predicted extremes and their crossings, and the line-regulation budget (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD at the worst crossing.
It also gives VDS - VDSAT of every device at the lowest supply.
With a cascode row, N2's lambda is that of the stack, N2's divided by gm / gds of its cascode.
The report is committed as `sizing/KIT.report.md` (`make report` copies it), and `signoff` fails its `rebuilt` check when the two differ.
`beta.tcl -hand` writes the hand sizes and a short report that simulates only the start-up branch.

The figures below are those of the committed reports `sizing/sky130.report.md` and `sizing/sg13g2.report.md`.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| NMOS units | 4 um long, the first of 2, 3 and 4 um within the bar of step 2 | 16/4 of the chosen loop |
| Worst line regulation | 2.06 % at sf, -40 C | 1.62 % at ss_rbcs, -40 C |
| Own mismatch rows, least and greatest copy | 93.3 % and 108.1 % of typical | 96.4 % and 103.2 % of typical |
| Target | 19.81 uA, centred between the two mismatch rows at the typical corner | 19.87 uA, centred between the least copy at the typical corner and the greatest at the highest Iout |
| Smallest margin | 2.7 % | 6.4 % |
| R | 3435 ohm | 4645 ohm |
| Lowest Iout | 13.29 uA at ff_rhigh, -40 C, 1.62 V | 12.51 uA at ff_rwcs, -40 C, 1.08 V |
| Highest Iout | 31.78 uA at ss_rlow, 125 C, 1.98 V | 36.24 uA at ss_rbcs, 125 C, 1.32 V |

On SKY130 the own mismatch rows add little to the target, which stays where the typical limits put it.
R moved by less than an ohm when those rows were added, and the strips stayed as they were.

`tests/sizing.test` runs the secant on a known power law and on the cell of each kit from currents 40 % high and 40 % low.
It checks the target against hand calculations with each limit binding in turn, and the mismatch spread against a hand calculation of two samples.
It also compares `rout_mohm` of the dc bench with 1 / gds of the copy's two units from an operating point (within 10 %).
`tests/figures.test` compares each kit's predicted extremes with the extracted cell at the same crossings (within 10 %), its line-regulation budget with the extracted figure at the worst crossing (within 35 %), and its mismatch shares with the own rows at the typical corner (within 30 %).

### The SG13G2 fit and devices

`make KIT=sg13g2` sizes the loop that the line-regulation study chose as the SKY130 loop is sized, with the report committed as `sizing/sg13g2.report.md`.
The loop fixes the unit sizes, so the sizing tries one NMOS length and iterates R.
`sg13_lv_nmos` has so low a threshold that a diode at the fit's weak-inversion current of 10 nA keeps less than 4 UT across it, so the fit lifts the drain 0.2 V above the gate.
The fit committed in `sizing/sg13g2.fit.tcl` gives these figures.

| Figure | Value |
|---|---|
| un Cox | 246.6 uA/V2 |
| slope factor n | 1.18 |
| W/L at an inversion coefficient of 5, L = 4 um | 8.58 |
| rppd sheet, 2 um strips | 258.4 ohm/sq |
| rppd heads of one strip | 35.0 ohm |

The kit gives rppd as 260 ohm/sq.
`tests/kit.test` compares un Cox with the value from gm of one unit at 20 uA, 236.4 uA/V2, and holds the two within 15 %.

The devices below are those of the committed report.

| Device | Units | W/L (um) |
|---|---|---|
| N1 | 1 | 16/4 |
| N2 | 4 | 16/4 |
| cascode row | 1 over N1, 4 over N2, four fingers each | 40/1 |
| P1 to P6 | 2 each | 40/2 |
| R | 2 strips | 2/17.70 |
| bias resistor of the cascode gates | 2 strips | 2/15.21, 4000 ohm |
| pull-up | 2 in series | 0.3/12 |
| sense, inject | 1 each | 4/1 |

### Line regulation on SG13G2 and the cascode row

The plain loop misses the 3 % line regulation on SG13G2, as the design review found.
`sizing/line_study.tcl` (`make line-study`) chooses the loop by simulation and writes `doc/sg13g2_line_regulation.md`, which is committed.
It runs every candidate of `sizing/topologies.tcl` at the 21 crossings of the seven corners at -40, 27 and 125 C, on the flat schematic netlist of `sizing/cell.tcl` with the kit's MOS and rppd models and their corners.
R is iterated to 20 uA at the typical corner for each candidate.
Each crossing gives Iout at 1.08, 1.2 and 1.32 V and VDS - VDSAT of every device at 1.08 V, with the model's own saturation voltage (`vdss` of PSP).

A candidate qualifies when its worst line regulation is within the same bar as the SKY130 length choice, a quarter of the limit in hand.
It must also have some typical current between 18 and 22 uA that keeps all 63 conditions inside 10 to 40 uA with the currents scaled.
Of those the study takes the least worst line regulation.
The plain loops read 5.3 to 14.7 %, and lengthening P2 and the copies moves them by less than 0.2 %.
The chosen loop is `cascode_4k`.

- Every unit of N1 and N2 has a cascode unit above it, with the gates on VNC.
- P2 feeds VNC, and the bias resistor from VNC to VN sets the cascode gates above VN by its drop. The cascode of N1 closes the diode at VN.
- The cascode over N1 costs no headroom, since P2's drain sits at VNC with or without it, and it gives N1 and N2 the same VDS.

The study's report gives 1.615 % at worst for this loop and Iout from 12.58 to 36.45 uA.
N1, N2 and both cascodes drop below saturation at some crossings, by 115 mV at most, and the line regulation holds there.
A cascode on P2 and the copies was not simulated, and the report gives the headroom that rules it out.
The report also runs the SKY130 loop of the dc sizing, which keeps its plain loop at 2.063 % at worst.
`tests/regulation.test` covers the study's code and compares the committed report with a fresh run.

The cascode row is drawn by `cascode_array`, and the SG13G2 NMOS array that holds it has the ports VN, VNC, VPD, VRES, VSENSE and VSS.

## The SG13G2 cell

The kit table `lib/powkeel/kit/sg13g2.tcl` gives the layers of the kit's Magic technology and the rules of the SG13G2 Process Layout Rules, each cited by section and rule name.
The Magic layer names are those of sky130A.
The kit has no local interconnect, so the library draws some parts in another way.

- Contacts land on metal1, which keeps to the contact across a column and ends 0.05 um past it (M1.c, M1.c1).
- The gate bus of an array runs in poly at the height of the poly contacts, since metal1 there would cross the drain columns.
- Each gate contact has a metal1 pad only as wide as the contact across the gate. It then keeps the 0.18 um of M1.b to the columns beside it. Under a gate shorter than 0.49 um the pad is lengthened along the gate to reach the 0.09 um2 of M1.d.
- A contact column is 0.38 um wide. Cnt.f keeps a contact 0.11 um from a gate, and a column between two fingers has a gate on each side.
- Tracks lie 0.56 um apart, which keeps 0.26 um between them, more than the 0.24 um that M2.e asks beside the wide source tracks.
- The gate riser takes gates of 0.35 um or longer.
- The frame refuses a ring whose hole leaves a point further from the taps than the 20 um of LU.b. A one-row array lies far inside that reach.

The kit's Magic start-up file sets the units to microns, so the library gives Magic's box in internal units (`box_nm`) and reads it back with `box_read`.

### Floorplan

The floorplan is that of SKY130.
The bias strips sit beside R under the NMOS array, with a column of metal3 lines of their own for VNC, VN and VSS.
The PMOS track of P2's drain carries VNC.
The start-up row takes VN over the gap between it and the NMOS array, on a metal3 line between two metal2 stubs.
The area of the top cell is in the README's results tables.

### rppd strips

The rppd strips come from `res_strips`, as on SKY130, with two changes that the kit's rules ask for.

- The heads are plain GatPoly 0.43 um long. Magic writes the SalBlock flush with the body, and Rppd.c holds every contact at exactly 0.20 um from it, so each head carries one row of contacts across the strip.
- A force or sense tap is part of the row under a metal1 riser of its own. The two risers of a head keep the 0.18 um of M1.b between them, or the 0.22 um of M1.e where M1.b would leave them wider than 0.3 um, whatever their run. On a 2 um strip each tap is 0.68 um of contacts under a riser 0.78 um wide.
- A joint is a full row on each of its two heads under one metal1 bar, and a dummy's heads reach the ring on metal1. A strip narrower than 0.88 um has no room for two tap rows and is refused.

Magic writes rppd without EXTBlock (111/0).
Without it neither Magic's GDS reader nor the kit's LVS finds the resistor, while the kit's DRC deck passes.
`scripts/extblock.py` therefore adds it to every SG13G2 GDS that the build writes, 0.18 um around each rppd body and its heads as Rppd.d asks, merged across the gaps between strips.
It refuses a GDS that already holds EXTBlock.
For the same reason `signoff/bias_sg13g2.toml` judges the GDS, not the .mag file.

Magic cuts each contact row into square contacts and draws no contact bar, as the kit's own rppd generator does with `bar 0`.
Its bars would miss the metal1 enclosure of CntB.h1.
The netlist's `b=0` gives each strip no bend.

`tests/layout_sg13g2.magic.test` draws rppd strips of two and three strips and reads them back from the extraction, with their dummies and the four taps.
It runs the EXTBlock step on a written GDS and checks with KLayout that every body and its heads lie 0.18 um inside EXTBlock.
It refuses a strip under the kit's 0.5 um, a strip one grid step narrower than the two tap rows allow, a second pass of the step and a missing GDS.
It runs the wide-metal check below on strips of 0.97 um, whose risers are 0.3 um wide, of 0.98 um, whose risers would be 0.31 um wide at the M1.b space, and of 2 um, whose risers keep exactly 0.22 um.

### The kit's KLayout LVS

`make KIT=sg13g2 klayout-lvs` runs the kit's `run_lvs.py` in deep mode on every built SG13G2 cell against its xschem netlist, through `scripts/klayout_lvs.py`.
The script writes a copy of the GDS whose one top cell carries the cell's name.
`run_lvs.py` exits 0 on a mismatch, so the script reads the verdict from the deck's log and confirms it in the `.lvsdb`, where the devices of a top cell are counted through its subcells.
The kit's reader cannot parse the resistance expression that the rppd symbol writes into an LVS netlist, so each strip of the core's schematic carries its resistance from the sizes as a plain number.
Neither LVS compares resistor bodies by value.

| Exit code | Meaning |
|---|---|
| 0 | every cell matched |
| 1 | a cell did not match |
| 2 | a cell could not be judged: a missing or unreadable GDS or netlist, more than one top cell, a missing kit script, or a verdict that could not be read |

`tests/klayout_lvs.test` runs the script on both arrays and the top cell, on a schematic with one N2 unit left out, on a core without one strip of the bias resistor, and on each unusable input.

## Benches

The benches are ngspice decks in `benches/`, run by `signoff` on the extracted cells with wire resistance (`parasitics = "rc"`).
Each copy feeds a diode-connected NMOS of the kit, taken as the receiving mirror, through a 0 V ammeter.
The benches name no device of a kit, apart from the dc bench's gm R lines, which read N1 and N2 of the SKY130 schematic.
The load is the subcircuit `bench_load`, and the start-up bench's nodeset takes the parameters `live_vn` and `live_vsg`.
The sizing writes all three into `build/KIT/bench.spice` from `sizing/choices.tcl`, a 4/1 nfet_01v8 on SKY130 and a 4/1 sg13_lv_nmos on SG13G2, and each kit's configuration includes that file.

### DC bench

`benches/dc.sp` runs on the extracted `powkeel_bias`.
The deck prints each copy's `iout_ua` from an operating point and writes two sweeps, which `benches/dc_figures.tcl` reads after each run as the bench's `post` script.

| Figure | Definition |
|---|---|
| `iout_ua` | the current of each copy at the operating point |
| `line_reg_pct` | for each copy, the largest change from its current at nominal VDD over a sweep from 0.9 to 1.1 times nominal in 1 % steps, in percent of that current |
| `copy_mismatch_pct` | (I1 - I2) / (sqrt(2) I), with I the mean of copies 1 and 2 |
| `iout_least_ua`, `iout_greatest_ua` | the least and greatest copy current, for the own mismatch rows |
| `rout_mohm` | for each copy, the change of its drain voltage over the change of its current when the loads' return node steps by 50 mV either way |
| `gm_r` | gm of N1 times VRES over the current of N2's units, printed only by a run that sets `schematic=1` on the schematic netlist |

The script fails when a sweep is missing, garbled or short of the nominal point or the range.
It also fails when a copy carries no current, and when a copy's current does not fall as its voltage rises.
`tests/dc_figures.test` gives it cases just past the limits, the largest change at either end of the sweep, and each of those bad inputs.

The own rows judge each copy's own current over 30 mismatch samples, mean minus or plus 3 sigma.
Signoff takes one value a sample for a statistic, so the least copy is held to the lower limit and the greatest to the upper one.
Two rows sit at the typical corner.
Two sit at the corners of the highest and lowest Iout, hot and cold, at the low and high supply, which hold the crossings that the sizing report names.
These corners are ss_rlow and ff_rhigh on SKY130, and ss_rbcs and ff_rwcs on SG13G2, where rppd's best case is its lowest resistance.
`tests/figures.test` fails when a kit's rows miss either crossing.

### Loop, start-up and kick benches

These three benches run on the extracted `powkeel_bias_core`, with the same diode loads and ammeters as the dc bench.

| Bench | Set-up | Figures |
|---|---|---|
| `benches/loop.sp` | the VPD to VP strap opened by a 0 V source, with a current source into VPD, two AC runs from 1 Hz to 10 GHz | `pm_deg`, `unity_mhz` |
| `benches/startup.sp` | VPD strapped to VP, VSSSU returned through an ammeter, the leakage resistor from VN to VSS | `istartup_ua`, `iout_sweep_ua`, `settle_1us_us`, `settle_100us_us` |
| `benches/kick.sp` | VP held at VDD through an ammeter, VPD open, the same leakage resistor | `ikick_ua` |

The loop bench combines its two runs by Tian's double injection into the return ratio T = (Tv Ti - 1) / (Tv + Ti + 2).
Here Tv is -v(VPD) / v(VP) with the voltage injected, and Ti is the current into VPD's side over the current into VP's side with the current injected.
`benches/loop_figures.tcl` unwraps the phase and reports 180 degrees plus the phase where |T| falls through 1, the least of every such fall.
It fails when T is not positive at 1 Hz or when |T| does not cross 1.
The break also opens P1's own diode, so T at low frequency is much larger than 1.
No compensation capacitor is needed.

The start-up bench first finds its reference point from a nodeset near the live state, with the leakage resistor opened so that the zero state is no solution.
A nodeset alone is not enough, since on SG13G2 it led the reference into the zero state at some cold conditions.
The bench then restores the resistor, sweeps VDD from 0 V in 200 steps and ramps VDD from 0 V in 1 us and in 100 us.
The ramps use Gear integration, because trapezoidal steps rang on the extracted netlist.
`benches/startup_figures.tcl` reads the files that the deck writes.

| Figure | Definition |
|---|---|
| `istartup_ua` | the current at VSSSU at the reference point |
| `iout_sweep_ua` | each copy's current at the end of the sweep |
| `settle_1us_us`, `settle_100us_us` | for each copy, the time from VDD rising through 90 % to the last rise of the copy through 90 % of its reference current, or zero when the copy got there first |
| `ikick_ua` | the current that the branch sinks from VP, read by the kick bench |

A copy that never rises through 90 %, or ends a ramp more than 2 % from its reference, has not settled within the run.
It reads the time from the supply's rise to the end of the run, 20.1 us after the 1 us ramp and 30 us after the 100 us ramp, which it takes at least, so the row fails on a value.
The script fails outright when a copy's reference is under 10 uA, because then the reference point is not the live state.
It also fails when a file is missing or garbled, or when the sweep does not span 0 V to the supply.

| Test file | What it runs |
|---|---|
| `tests/loop_figures.test` | the loop script on written files with known margins, and the bench's control section on a two-transconductor loop whose margin of 51.9 degrees is worked by hand |
| `tests/startup_figures.test` | the start-up bench on a stand-in core of current sources with delayed steps of known settle time, and the script's failures |
| `tests/startup.test` | the branch removal, the bound's first peak on written sweeps, the core's schematic of each kit with the inject device half on, the core without its branch at ss_rhigh, -40 C and 1.62 V and on SG13G2 at tt, -40 C and 1.2 V, and the SKY130 zero-state bound against 10 ms transients at half and twice the bound |

### Supply rejection bench

`benches/psrr.sp` puts 1 V of AC on VDD, and `benches/psrr_figures.tcl` gives each copy's change of current per volt, in percent of its current, at 1 kHz, 1 MHz and 100 MHz.
It is characterisation for the datasheet and no row of the specification.
It is listed in `signoff/bias_sky130.toml`, and the sign-off runs leave it out.
`tests/psrr_figures.test` gives the script known answers, frequencies just inside and outside its one part in a million, and broken runs.
`psrr-line` in `tests/datasheet.test` runs both benches on the extracted netlist at tt, 27 C and 1.8 V and holds each copy's slope at 1 kHz times 0.18 V to its line regulation within 15 %.

## Datasheets with CACE

CACE (Circuit Automatic Characterization Engine) runs the benches of `benches/` on the SKY130 cell, on the schematic netlist and on the netlists that sign-off extracted.
CACE includes only the netlist of the cell that a datasheet is named after, so the cell has two datasheets.
`cace/powkeel_bias_sky130.yaml` carries the dc and supply-rejection benches on the top cell.
`cace/powkeel_bias_core_sky130.yaml` carries the loop, start-up and kick benches on the core, whose ports VPD, VSSSU and VN those benches need.
Neither has an entry for DRC, LVS, extraction or area, which `signoff` owns.
The figures are in [`doc/datasheet_sky130.md`](datasheet_sky130.md).

| Parameter | Cell | Bench | Conditions |
|---|---|---|---|
| `iout` | powkeel_bias | dc | tt, ss_rlow and ff_rhigh, -40 to 125 C in 15 C steps, 1.62, 1.8 and 1.98 V |
| `iout_lowest` | powkeel_bias | dc | ff_rhigh, -40 C and 1.62 V, where the sizing puts the least Iout |
| `line_regulation` | powkeel_bias | dc | every corner, -40, 27 and 125 C, 1.8 V |
| `copy_mismatch` | powkeel_bias | dc | tt, 27 C and 1.8 V, 30 mismatch samples with seeds 1 to 30 |
| `output_resistance` | powkeel_bias | dc | every corner, 27 C, 1.8 V |
| `iout_typical` | powkeel_bias | dc | tt, 27 C and 1.8 V |
| `gm_r` | powkeel_bias | dc, schematic netlist only | tt, ss_rlow and ff_rhigh, -40 to 125 C in 15 C steps, 1.8 V |
| `supply_rejection` | powkeel_bias | psrr | every corner, -40, 27 and 125 C, 1.8 V |
| `loop_gain` | powkeel_bias_core | loop | every corner, -40, 27 and 125 C, all three supplies |
| `startup` | powkeel_bias_core | startup | every corner, -40 and 125 C, all three supplies |
| `startup_kick` | powkeel_bias_core | kick | every corner, -40, 27 and 125 C, all three supplies |

### Templates from the benches

CACE 2.13 substitutes conditions only in xschem templates and reads results only as columns of a data file.
`cace/templates.tcl` therefore makes one template per bench in `cace/templates/KIT/`.
Each holds the cell's symbol wired to the nets of the bench's instance line, and a code block with the rest of the deck.
The block loads the models of `CACE{corner}`, sets the temperature, the supply and the seed, and includes the bench cells of the build and the cell's netlist.
The deck's echoed figures go to `figures.txt`, and the control section ends by running `cace/columns.tcl`.
That script runs the bench's figure script as `signoff` runs it and writes every figure as one row of columns, numbered by copy (`iout_ua_1` to `iout_ua_4`).
It writes no row when a figure is missing, extra or not a number.

The benches stay the one source of each measurement.
After a change to a bench, `tclsh cace/templates.tcl sky130` rewrites the committed templates.
The build writes them again into `build/sky130/cace/templates/`, and five `[[rebuilt]]` entries of `signoff/bias_sky130.toml` fail when the two differ.

A deck that reads a figure on the schematic alone declares the vector `schematic_netlist` from its parameter `schematic`, 0 unless a run sets it.
The generator puts four lines after such a deck's `.control` that set the vector where `CACE{netlist_source}` is `schematic`.
The templates also pass the source to `cace/columns.tcl`, which then expects the dc bench's `gm_r` as its last column on the schematic netlist and refuses it on any other.

The columns keep the units that the benches print.
CACE scales a limit by the unit of its spec, so no spec of these datasheets has a unit and each display name gives it.
The stretch goals of copy mismatch and output resistance are named in the display and not given as limits, since CACE would either fail the run on a missed stretch goal or mark it passed.

`cace/stage.tcl` writes the models of each corner of the limits into `build/sky130/cace/models/` with the project's `corner_header`, and with the suffix `_mm` those of a mismatch sample.
`stage-models-*` in `tests/cace.test` compare each file with the lines that the last sign-off run loaded at that corner.
The stage also writes a start-up file with one thread for each ngspice run.

### Netlists

CACE netlists the schematic itself on every run.
It runs xschem in `xschem/sky130/`, where xschem reads `xschem/sky130/xschemrc`.
That file takes the kit's set-up, adds our symbols and the sizes of the build, asks for a simulation netlist, and turns off the kit's waveform listener.
For the extracted column, `make cace-netlists` runs `signoff extract signoff/bias_sky130.toml powkeel_bias powkeel_bias_core` and copies both netlists into CACE's `netlist/rcx/`, where CACE takes a netlist newer than the layout as it is.
CACE also refreshes its LVS netlist in `netlist/layout/` on every rcx run, which none of our parameters uses.
The same copies therefore go there too, and CACE runs no extraction at all.

CACE netlists each template with `$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc` and a `--tcl` string of its own, so nothing in a template can turn the kit's waveform listener off.
`make cace-stage` therefore also writes a kit root under `build/sky130/cace/kit/`.
Its `sky130A` folder links every entry of the real kit except `libs.tech`, that folder links every entry except `xschem`, and `xschem` links every entry except `xschemrc`.
The staged `xschemrc` sources the real one and clears `bespice_listen_port`.
`make cace` and `make cace-ci` run CACE with `PDK_ROOT` at this root and `PDK=sky130A`, while the staged models, the ngspice start-up file and every other target read the real `$PDK_ROOT`.
`cace/listener.tcl` then reads each CACE run and fails when any `xschem_stderr.out` or `xschem_stdout.out` under its folder shows a listening line, or when a simulation has no `xschem_stderr.out` to judge.

### Runs and the CI pass

`make cace-install` installs CACE 2.13.0 and its pinned packages into `build/cace-venv`, and `make cace KIT=sky130` runs both datasheets on the schematic and the extracted netlists.
`make cace` builds what it needs and runs `signoff extract`, so it needs the tools of the ordinary build.
The first install needs PyPI and a Python 3 with `venv` and `tkinter`, which CACE's plots import.
Each run leaves CACE's `summary.md` in `build/sky130/cace/runs/CELL_SOURCE/RUN_*/`, with the table of every simulation and the plots of each parameter under `parameters/`.
`CACE_JOBS` sets how many ngspice runs go at once (2 by default).
A CACE run that fails or writes no summary fails the target.

`make test` runs `make KIT=sky130 cace-ci` after the sign-off of both kits.
It runs `iout_lowest` alone on the extracted netlist, at a point where corner, temperature and supply all differ from their defaults.
`cace/compare.tcl` then compares each copy with the `iout_all` figure that the sign-off run of the same CI run gave there, within 0.5 %.
It also fails in these cases.

- CACE ran the parameter at another point or more than once.
- The netlist that CACE simulated is not byte for byte the one that `signoff extract` wrote.
- CACE's log shows an extraction, or does not show the rcx netlist taken as it was.
- A copy has no value on either side.

The `compare-*` cases of `tests/cace.test` hold each of these, with a copy just over 0.5 % above and below the sign-off figure.
A template that loaded the models of ff_rlow at this point read 46.8 % high.
The pass also fails when its xschem run opened a TCP port, and the `gate-*` cases of `tests/pictures.test` hold a run folder with a listening line, one without, and one without xschem's output.

### The datasheet document

`make datasheet KIT=sky130` runs `make cace` and then `datasheet/datasheet.tcl`, which reads every run folder of the four CACE runs and writes `doc/datasheet_sky130.md` with its plots in `doc/plots/sky130/`.
The plots are drawn by `datasheet/plots.py` with the matplotlib of the CACE environment.
The document names the commit and command that made it, and both are committed.

`make datasheet-ngspice KIT=sky130` is for a machine without CACE.
It runs each parameter of the two datasheets at the same conditions through `signoff sim` (`datasheet/ngspice.tcl`), one run folder a parameter and netlist under `build/sky130/datasheet/ngspice/runs/`.
The same generator then writes `build/sky130/datasheet/ngspice/datasheet_sky130.md`.
Each folder also holds the `spec/values.csv` and `spec/table.md` of its run, but these hold only the specification's rows at their worst copy, so the generator reads every figure that each run printed.
The schematic runs take the simulation netlists of `build/sky130/simulation/` through the `schematics` entry of `[vars]`, since the LVS netlists that the sign-off's schematic checks use carry no junction areas.
Plots are drawn where a Python with matplotlib is found.
The committed document comes from `make datasheet`, and `make datasheet-ngspice` serves where CACE cannot be installed.

On the tree of the committed document, commit a417ea9, the two documents differed in the line that names the tool, the command and the extraction, and in the paths of the plots.
They also differed in one figure, the greatest unity-gain frequency of the extracted core, 5.021 against 5.02 MHz.
Of the plots only the loop gain differed, which is also drawn from the core's extracted netlist.
The reason is given under notes on the figures.
On the tree of commit 398c9cd every figure of the tables was the same.

The generator fails when a run folder cannot be read, when a run lacks a figure of its bench or prints one that its bench does not have, and when a parameter has no run for a row.
`tests/datasheet.test` holds the readers of both kinds of run folder, the least and greatest picked with the runs in either order, the sample sigma, and each of those bad inputs.

### gm R of N1

gm R of the diode N1 is the constant-gm property of the beta multiplier.
N2's source sits I R above its bulk, so both hand limits carry the slope factor n, 2 (1 - 1/sqrt K) / n in strong inversion and ln K / n in weak inversion.
gm R is read on the schematic netlist alone, because extraction renumbers the devices.
The dc bench reads it only when a run sets `schematic=1`, which CACE's schematic runs and the fallback's do, and `make cace` skips the `gm_r` parameter on the extracted netlist.
`gm-r-typical` in `tests/datasheet.test` runs the dc bench on the schematic netlist at tt, 27 C and 1.8 V.
It holds gm R inside the hand band and within 25 % of the value that the sizing's inversion level predicts.
The band catches a lost factor of 2, a lost n and a reading of N2 in place of N1.
P1, the PMOS diode, reads nearly the same gm R as N1, so a reading of P1 could not be told by value.

### Notes on the figures

The copies of the schematic netlist are identical, so they read alike.
The two netlists draw their 30 mismatch samples each over other device lists.
A sigma from 30 samples scatters by about 13 %, which is 1 / sqrt(2 x 29), so the copy mismatch sigmas of the two columns may differ by that much.

`signoff extract` does not write the same netlist on every run.
Three runs of each cell on the tree of commit abb31c7 gave two versions of each, which name the pieces of some nets differently and join a few wire resistors at other pieces.
CACE runs the netlists of one such run and `signoff sim` those of its own.
On the tree of commit 2fea948, over the 63 conditions of the loop bench, the phase margin of CACE's run differed from that of the sign-off run by 0.002 deg at most, and the kick current was the same at all 63.

### CACE traps

- CACE exits 0 when it cannot read a datasheet. `make cace` fails a run that leaves no summary, and the CI comparison fails without CACE's log.
- CACE's plots fail on a template that does not name `CACE{simpath}`, so the templates write their data file there.
- xschem cuts a code block at an escaped double quote. The generator drops the quotes of the echo lines and refuses any other double quote.
- CACE appends a script's results to the column list it was given, so each parameter has its own copy of the list.
- CACE stops when `-sp` names a parameter that the datasheet lacks, so `make cace` skips `gm_r` on the top cell's datasheet alone.
- CACE reads a data file's columns by the position of the names in the list, and fails on a column past its end. The dc bench's parameters therefore name `gm_r` last, and their rcx runs leave it without values.
- CACE netlists the templates with the kit's xschemrc and a `--tcl` string of its own, which would open the waveform listener on TCP port 2022. CACE therefore runs with `PDK_ROOT` at the staged kit root, whose xschemrc clears the port.
- CACE reads the kit's folder name from `PDK` in the environment, not from the datasheet, so the targets set it.

## Checks

### Matching check

LVS drops a dummy whose terminals all lie on one net, and DRC asks for no guard ring, so neither sees a missing dummy or ring.
`checks/matching.py` reads a cell's GDS with KLayout's Python module and judges both.

- The top cell is flattened, and every piece of poly over diffusion is a gate. Implant and well tell NMOS from PMOS, and a gate that is neither fails.
- Every NMOS gate must lie in the hole of a closed p+ tap ring, and every PMOS gate in the hole of a closed n+ tap ring inside an n-well. A ring with a gap has no hole, so every gate it was meant to hold fails.
- Nets are traced through contacts, vias and metal, and named by the labels on them. Gates joined by a diffusion that no contact reaches are one device of gates in series.
- Gates of one ring that line up along the current form a row. A row that holds two or more devices other than dummies is matched. Its first and its last gate must each be a dummy, with gate, source and drain on the net of the innermost ring around it.
- Devices whose gates share a net in the matched rows of one ring form a mirror, and their centroids must coincide exactly, each gate weighed by its area. The comparison is made in fractions of the database unit, as `centroid_of` reads 0 in the library.

A single device needs no dummies, so the pull-up of the start-up branch, two gates in series, passes as an unmatched row.
The layer numbers, the implant and well recipes of each device and tap, and the joins between layers come from one table per kit, `checks/kit/sky130.toml` and `checks/kit/sg13g2.toml`.

| Exit code | Meaning |
|---|---|
| 0 | every cell passed |
| 1 | a cell failed, with one line a violation giving the cell, what is wrong and the gate's place in um |
| 2 | a cell or the table could not be judged: a missing or unreadable file, an unknown kit, a layout without gates, more than one top cell, or a crash |

A run over several cells exits with the worst code of any cell, which the tests check with the cells in both orders.
`make matching` runs the check on the four cells of the sign-off, the two start-up blocks and the seven library cases.
The resistor strips hold no gate, so they are judged inside the core and the top cell.

`tests/matching.magic.test` draws small arrays with the library, spoils each in one way with Magic and runs the check on the written GDS.
Every case must give the exact lines expected, with places taken from the library's own record of the drawing.

| Case | Verdict |
|---|---|
| whole NMOS and PMOS arrays, a row of two devices with gates of their own, a pull-up of three gates in series | pass |
| the first or the last dummy erased | the end gate that is left, with its nets |
| the first dummy's gate joined to the gate bus | that gate, and the mirror's centroid that it moves |
| three devices of two units each as `ABCCBA` | pass |
| the same as `ABBACC` and as `CCABBA`, where the outlying device comes last and first | the distance between the farthest centroids |
| a cut across the ring 0.275 um wide, one grid step over the 0.27 um tap space | every gate |
| the p+ ring replaced by a closed n+ ring in an n-well frame | every gate, naming the n+ ring |
| a lone gate one diffusion space outside the ring | that gate alone |
| a second ring around the array, free | pass |
| a second ring around the array that the rail joins in place of the array's own | both end gates |
| a gate with diffusion on one side only | that gate |
| two lone units in one ring, one above the other | pass, as two rows of one device each |
| the same units side by side | both gates, as the ends of a matched row |
| a missing or garbled GDS, two top cells, a layout without gates, the kit nokit, and tables that are garbled, lack the tap layer or join an unknown layer | exit code 2 |

The centroid distance was worked by hand for `ABBACC`.
A unit of two 1 um fingers is 2.87 um wide and the islands lie 0.4 um apart, so the unit pitch is 3.27 um.
A and B both sit 1.5 pitches from the first unit and C 4.5 pitches, so the farthest centroids lie 9.81 um apart.
The check printed that distance to three decimals, and `centroid-far-last` holds it to the distance worked from the library's record of the drawing.

The SG13G2 table differs in one respect.
Transistors and taps are both drawn on Activ, so the taps are joined to their contacts through their own p+ and n+ regions.
Joined as Activ, they would carry every source to its drain under the gates.
`tests/matching_sg13g2.magic.test` draws the SG13G2 arrays whole, without their last NMOS dummy, without the n+ taps of the PMOS ring, with a cut across the p+ ring one grid step wider than the 0.21 um Activ space, and with an n+ ring in place of the p+ ring.
It checks each verdict as above.

### Latch-up reach on SG13G2

LU.b asks that every part of an N+ area outside an n-well lie within 20 um of a substrate tie.
The kit's DRC deck, which signoff runs, grows the ties by that reach and fails an N+ area only when no part of it touches them (`7_2_latchup.drc`).
A 60 um N+ strip with a tie 1 um from one end passed that rule, although its far end lies far beyond the reach (the 60 um strip of the cases below).
`checks/sg13g2_rules.py` therefore measures every part of each area, and the gap in the kit's rule stays open as `powkeel:sg13g2:kit_lu_b` in `signoff/pending`.

- A tie is P+ Activ (Activ under pSD) outside NWell that holds a contact. An N+ area is Activ outside pSD and NWell, gates included. The layer numbers are those of the matching check's table, `checks/kit/sg13g2.toml`.
- Ties and areas are cut into boxes. The farthest point of each area from its nearest tie is found by branch and bound to 1 nm, since the distance to one box is greatest at a corner of any piece.
- The cell is flattened from the top cell of the file, or from the cell named as `FILE.gds:CELL`. A shape with a slanted edge is not measured and fails the run.

| Exit code | Meaning |
|---|---|
| 0 | every cell passed, with a summary line giving its worst distance and where |
| 1 | an N+ area lies more than 20 um from every tie, or a cell has N+ and no tie, with one line an area giving its farthest point in um |
| 2 | a missing or unreadable GDS, an unknown cell, a layer table that is garbled or lacks a layer, a slanted shape or a crash |

`make KIT=sg13g2 rules` runs it on every built cell and the seven library cases, and `make test` fails when it fails.
`tests/sg13g2_rules.test` draws its cases with KLayout from `tests/cases/latchup.py`.

| Case | Verdict |
|---|---|
| an N+ area whose far edge is 19.9 um from the tie, also with the tie in a placed subcell | pass at 19.900 um |
| the same at 20.1 um | that edge, 20.100 um |
| N+ inside an n-well 39 um from the tie | not judged |
| ties 13 um and 25 um away, the nearer on either side | pass at 13.000 um |
| areas 3 um and 7 um from one tie, the farther on either side | pass, worst 7.000 um |
| the 60 um strip | its far end, 61.000 um |
| a P+ area without a contact 1 um away and a tie 26 um away | 26.000 um |
| N+ in a cell without a tie | that area |
| a slanted N+ edge, a missing or garbled GDS, an unknown cell, a table without NWell or not in TOML | exit code 2 |

`tests/rules_sg13g2.magic.test` compares the figure with a hand calculation.
The ring is the array's only tie, so a point of the hole lies as far from a tie as from the hole's nearest side, and over one diffusion box that distance is the lesser of its reach in x and in y.
The library's record of the ring's hole and of every unit's diffusion gives the hand figure.
It must agree with the check within 2 nm for the NMOS array case at 8/4 and for the cascoded NMOS array at its built sizes.

The latch-up reach of the SG13G2 cells was read from `make KIT=sg13g2 rules` on the tree of commit 501afe0.
The PMOS array, its start-up block and the resistor strips hold no N+ outside an n-well.

| Cell | Worst LU.b distance |
|---|---|
| powkeel_nmos_array, and powkeel_bias_core and powkeel_bias in their NMOS array | 12.800 um |
| powkeel_startup_nmos | 3.700 um |
| case_nmos_1_1, case_nmos_1_4, case_nmos_1_8 | 3.420, 4.420 and 2.540 um |
| case_nmos_1_3, case_cascode_1_3 | 3.420 and 7.260 um, from `make KIT=sg13g2 rules` in the CI run of c4b9a2b |

### Wide-metal spaces on SG13G2

M1.e asks for 0.22 um beside a Metal1 line wider than 0.3 um where the two run side by side over more than 1 um.
Mn.e asks for 0.24 um beside a line of Metal2 to Metal5 wider than 0.39 um, and M1.f and Mn.f for 0.6 um beside a line wider than 10 um over more than 10 um.
The kit's deck, which signoff runs, pairs the wide part of each layer with the whole layer under KLayout's default shielding (`5_16_metal1.drc` and `5_17_metaln.drc`).
The edges of a wide line lie on those of its wide part, so where the line beside it is wide too, the pair is hidden and passes down to M1.b or Mn.b.
In probe layouts run through the kit's `run_drc.py` with its Metal1 and Metal(n) tables, two Metal1 lines 0.82 um wide and 0.18 um apart over 1.8 um passed M1.e, two such lines of Metal2 and of Metal3 0.22 um apart passed M2.e and M3.e, and two 11 um lines 0.4 um apart passed M1.f and M2.f. A narrow line in the place of one of them failed M1.e, M2.e, M3.e and M1.f.
The same pairing in KLayout's Python module missed the wide pairs with shielding on and found them with it off.
The probes are not part of the project.
`checks/sg13g2_wide_metal.py` therefore measures every pair beside a wide line, and the gap in the kit's rules stays open as `powkeel:sg13g2:kit_wide_metal` in `signoff/pending`.

- The wide part of a layer is what is left after shrinking it by half the rule's width and growing it back, so a line exactly as wide as that is not wide.
- Each wide part is paired with the whole layer by projection and without shielding, over a run of more than the rule's. The two wide arms of one polygon form such a pair too.
- The cell is flattened from the top cell of the file, or from the cell named as `FILE.gds:CELL`, and the layers are those of `checks/kit/sg13g2.toml`.
- For every rule whose layer holds a wide line, the summary line gives the least space found over more than the rule's run, up to 1 um beyond the rule's space.

| Exit code | Meaning |
|---|---|
| 0 | every cell passed, with a summary line for each |
| 1 | a pair lies closer than its rule's space, with one line a pair giving its place, space and run |
| 2 | a missing or unreadable GDS, an unknown cell, a layer table that is garbled or lacks a metal, or a crash |

`make KIT=sg13g2 rules` runs it after the LU.b check on every built cell and block and the seven library cases, and `make test` fails when it fails.
`tests/sg13g2_wide_metal.test` draws its cases with KLayout from `tests/cases/wide_metal.py`.

| Case | Verdict |
|---|---|
| two Metal1 lines 0.82 um wide over 1.8 um, 0.215 um apart, and a 0.2 um line 0.215 um from one | M1.e at 0.215 um |
| the two lines 0.22 um apart | pass at 0.220 um |
| lines exactly 0.3 um wide, 0.2 um apart | no wide line |
| lines 0.31 um wide, 0.2 um apart | M1.e at 0.200 um |
| wide lines 0.2 um apart over exactly 1 um, and over 1.01 um | pass, and M1.e with a run of 1.010 um |
| the two arms of a U, and a line of a placed subcell, 0.2 um apart | M1.e at 0.200 um |
| Metal2 lines 0.4 um wide, 0.235 um apart | M2.e at 0.235 um |
| Metal3 lines exactly 0.39 um wide, 0.22 um apart | no wide line |
| lines 10.01 um wide over 10.01 um, 0.595 um apart, and 0.6 um apart | M1.f only, and pass |
| pairs 0.25 um and 0.3 um apart, the nearer on either side | pass at 0.250 um, at the nearer |
| a missing or garbled GDS, an unknown cell, a table without Metal2 or not in TOML | exit code 2 |

### Faults

Each fault is a patch in `tests/faults/` and a `[[fault]]` of both `signoff/bias_sky130.toml` and `signoff/bias_sg13g2.toml`, which apply the patch to a copy and rebuild it.

| Fault | Patch | Caught by |
|---|---|---|
| `k_equals_1` | `k_equals_1.patch` draws and netlists N2 as one unit with R kept | spec:iout_typ |
| `resistor_halved` | `resistor_halved.patch` draws one strip of R in the layout only | spec:iout_typ |
| `startup_open_kick` | `startup_open.patch` cuts the inject device's drain from VP in the core's layout and schematic | spec:startup_kick |
| `startup_open_ramp` | the same patch | spec:startup_100us |
| `dummy_removed` | `dummy_removed.patch` erases the last end dummy of the NMOS array after the library has drawn it | the matching check |
| `guard_ring_removed` | `guard_ring_removed.patch` erases the n+ taps of the PMOS array's ring | the matching check |

Every patch changes the sources of both kits where they differ.
`k_equals_1` therefore also leaves one cascode unit over the one N2 unit on SG13G2, and `startup_open` cuts the inject drain in both line groups of the core.
The first four rebuild with `make KIT=... build` and simulate the row on the extracted copy.
The last two rebuild the layouts and run `make KIT=... matching`, which must pass on a clean copy and fail on the patched one with the line that the entry's `says` names.
In the table below the exit code of these two is that of `make`.

Every fault was caught on both kits by the row or check it names in the timed CI run of commit 5e353f0 (`doc/ci.md`), with the figures below.

| Fault | Row or check | SKY130 | SG13G2 |
|---|---|---|---|
| `k_equals_1` | iout_typ | 3.35 uA | 1.72 uA |
| `resistor_halved` | iout_typ | 60.3 uA | 60.7 uA |
| `startup_open_kick` | startup_kick | under 1e-9 uA at all 63 conditions | 3.3e-5 to 2.3e-3 uA at all 63 conditions |
| `startup_open_ramp` | startup_100us | 30 us, not settled, at all 63 conditions | 30 us, not settled, at -40 C |
| `dummy_removed` | the matching check | exit code 2, with the line that `says` names | the same |
| `guard_ring_removed` | the matching check | exit code 2, with the line that `says` names | the same |

## Library cases

The library is proved apart from the bias cell on seven mirrors of its own sizes and ratios.
`tests/cases/library.tcl` draws them and `tests/cases/netlist.tcl` types out their netlists, both into `build/sky130/cases/` (`make cases`).
`signoff/cases_sky130.toml` signs them off with wire resistance in the extraction, at the tt, ss and ff corners, each at -40, 27 and 125 C.

The bench `benches/ratio.sp` wires each case as a mirror.
The diode A takes 20 uA a unit, every other drain is held at the diode's voltage, and each device prints its ratio error, (I / (units / units of A) / I(A) - 1) in percent.
The row `ratio_error` holds every device within 0.5 %, and one stretch row for each case gives the sigma of one device's error over 30 mismatch samples at tt and 27 C.
The figures below come from `signoff run signoff/cases_sky130.toml` in the CI run of commit 083a705 (`.ci/run` on a clean clone).

| Cell | Units and pattern | Unit W/L (um) | Rail current | Worst ratio error | Mismatch sigma |
|---|---|---|---|---|---|
| `case_nmos_1_1` | A 2, B 2 as `BAAB` | 4/1 | 80 uA | 0.012 % | 2.17 % |
| `case_nmos_1_4` | A 1, B 4 as `BBABB` | 8/4 | 100 uA | 0.029 % | 0.46 % |
| `case_nmos_1_8` | A 1, B 8 as `BBBBABBBB` | 1/0.48 | 180 uA | 0.016 % | 7.96 % |
| `case_pmos_six` | A, B, C, E, F and G, two units each, as `GFECBAABCEFG` | 10/1 | 240 uA | 0.147 % (G) | 1.18 % (B) |
| `case_nmos_1_3` | A 1, B 3 in halves as `bbabbabb` | 4/1 | 80 uA | 0.006 % | 1.90 % |
| `case_pmos_1_7` | A 1, B 7 in halves as `bbbbabbbbbbabbbb` | 10/1 | 160 uA | 0.014 % | 2.11 % |
| `case_cascode_1_3` | A 1, B 3 in halves as `bbabbabb`, with a cascode half over each half | 8/4, cascode 8/1 | 80 uA | 0.013 % | 0.49 % |

The worst ratio error of every case lies at -40 C, at ff for every case but the 1:7 PMOS case, whose tt and ff figures agree to 1e-5 %, and every error is positive.
The centre of a rail fed from both ends sits furthest from its supply, and the diode A sits at the centre, so the outer devices run fast.

The same seven cases, at the same sizes, are drawn on SG13G2 into `build/sg13g2/cases/` and signed off by `signoff/cases_sg13g2.toml` at 1.2 V, with the same bench and rows.
The figures below come from `signoff run signoff/cases_sg13g2.toml` in the same CI run.

| Cell | Area | Worst ratio error | Where | Mismatch sigma |
|---|---|---|---|---|
| `case_nmos_1_1` | 151.8 um2 | 0.011 % | ff, -40 C | 2.15 % |
| `case_nmos_1_4` | 570.6 um2 | 0.017 % | ss, -40 C | 0.64 % |
| `case_nmos_1_8` | 166.1 um2 | 0.006 % | ss, -40 C | 4.82 % |
| `case_pmos_six` | 645.6 um2 | 0.115 % (G) | ff, -40 C | 0.43 % (B) |
| `case_nmos_1_3` | 175.4 um2 | 0.002 % | ss, -40 C | 2.33 % |
| `case_pmos_1_7` | 449.2 um2 | 0.008 % | ss, -40 C | 0.69 % |
| `case_cascode_1_3` | 852.4 um2 | 0.010 % | ff, -40 C | 0.53 % |

On SG13G2 the 1:8 case has the shortest gates, whose metal1 pads first failed M1.d at 0.0884 um2 in a run of the working tree before commit 3e902b9.
The pads now grow to the area minimum.

### Cases in halves

The 1:3, 1:7 and cascoded 1:3 cases have two odd counts, so their units are drawn in halves.
On both kits their worst errors lie below those of the 1:4 and six-device cases.
The cascoded case takes its diode from the cascode drain, with the cascode gates 0.6 V below the supply.
On SKY130 that keeps A's lower unit and its cascode saturated at the nine conditions, by the models' saturation voltage at the operating point of the schematic netlist.
On SG13G2 the diode's 0.4 to 0.5 V leaves one of them short of saturation at seven of the nine, all but ff and tt at -40 C.
B's drain is held at A's, so the row still measures the wiring there.
`tests/ratio.test` holds both findings.

The 1:3 and 1:7 cases have a diode of one unit, so by Pelgrom their sigma should be 1.15 and 1.07 times that of the 1:1 NMOS case and of device B of the six-device case.
That is 2.51 % and 1.26 % on SKY130 and 2.48 % and 0.46 % on SG13G2.
Thirty samples give a sigma only to the scatter noted under the datasheets, and the SKY130 1:3 figure lies below that band and both 1:7 figures above it.
The models draw each device's mismatch from its size alone, and a half has the fingers of a whole unit, so the placement cannot move these figures.
The stretch rows print them as measured.

### Islands and source tracks

On the first extraction the row failed at 0.66 % (PMOS device G, ff, -40 C).
Those arrays shared a source column between neighbours and drew the rail one track wide.
A shared column carries two fingers through its contacts and the column beside an end dummy carries one, so the end units had less source drop than the rest.
With each unit its own island the worst figure fell to 0.44 %, and with source tracks three tracks wide to the figure in the SKY130 table.
The 0.66 % and 0.44 % come from `signoff run signoff/cases_sky130.toml` in the working tree before commit 3afa0bf.
The islands and the wide tracks cost area, and the PMOS array of the bias cell grew from 1687 um2 at commit 9371d94 to 1977 um2 at 3afa0bf (`signoff run signoff/bias_sky130.toml`).

### The narrow rail

The planted case `tests/faults/rail_narrow.patch` draws the rail of the 1:8 case at the metal2 minimum of 0.14 um and joins it to the ring at the port's side only.
It moved the worst 1:8 error from the figure in the SKY130 table to 0.115 %, which the 0.5 % row does not catch.
It therefore stands as a listed miss in `signoff/pending`, and the run of `signoff/cases_sky130.toml` ends `SIGNOFF OPEN` on it alone.

The common centroid cancels the linear part of the drop along the rail, and only its curvature reaches the ratio.
By hand, a unit pitch of 2.23 um gives 1.99 ohm of narrow rail a pitch, and the case's rail current along it puts the source of A 0.15 mV above the mean source of B.
With gm/I of 6.4 /V for the unit at 20 uA (an ngspice operating point, tt, 27 C) that is 0.096 %, against 0.092 % simulated at tt and 27 C.
The planted rail case is not listed for SG13G2, since its patch draws the SKY130 metal2 minimum.

### The ratio measure

The ratio measure itself is tested in `tests/ratio.test` on the schematic netlists.
There every device reads under 0.5 %, the 1:4 case with one output unit left out reads -25 %, and a run without a case or without a diode fails.

## Crossing study

Outside CI, `make crossings KIT=sky130` runs the shortest bench of each block once at every pair of the five transistor corners with the three resistor corners, at -40, 0, 27, 85 and 125 C, with `signoff sim` on the extracted cells.
On commit 64d4e1f no row missed at any crossing, so no crossing was added to the CI configurations.
`signoff/crossings_sky130.toml` and `signoff/crossings_cases_sky130.toml` add the missing pairs to the bias and case configurations, and [`doc/crossings_sky130.md`](crossings_sky130.md) gives each row's worst figure with its crossing and margin, and a table of every crossing.

## Kit traps

These are the traps of the kits and tools that bear on the cell, and how each is handled.

- Magic writes rppd without the EXTBlock layer, and the kit's DRC deck still passes. `scripts/extblock.py` adds the layer to every SG13G2 GDS, and signoff judges the GDS (see rppd strips).
- The kit's rppd contact bars would miss the metal1 enclosure of CntB.h1. The heads carry square contacts with no bar, as the kit's generator draws them with `bar 0`.
- A device wholly outside the thick-oxide marker is a legal thin device, and DRC fails where a marker edge crosses a device. Every transistor of the cell is a thin-oxide device (nfet_01v8 and pfet_01v8, sg13_lv_nmos and sg13_lv_pmos), and the library draws no thick-oxide marker, so no marker edge can cross a device.
- VSS is the only net that taps the substrate, since two tapping grounds would be shorted through it. The NMOS rings and the strip rings tap to VSS, and VSSSU is a source net with no tap.
- Every port is labelled on metal. The blocks label their ports on the metal2 tracks at their left edges, and the top cell labels its own ports on the metal2 stubs at the core's right edge.
- A run folder that `signoff` leaves reruns by hand only with the kit's own ngspice setup. On SG13G2 the command logged beside it does not load the kit's OSDI models, and the deck stops at the first device unless the kit's `.spiceinit` (under `libs.tech/ngspice`, with PDK set) is in the folder. The sizing's own runs write a `.spiceinit` that loads those models into each of their run folders.
- The kit's deck for LU.b fails an N+ area only when no part of it reaches a tie. `checks/sg13g2_rules.py` measures every point, and the gap stays open in `signoff/pending`.
- The kit's deck for M1.e, M1.f, Mn.e and Mn.f passes two wide lines side by side at any space that M1.b and Mn.b allow. `checks/sg13g2_wide_metal.py` measures them, the tap risers of the rppd strips keep M1.e, and the gap stays open in `signoff/pending`.
- `run_lvs.py` exits 0 on a mismatch, and its reader cannot parse the rppd symbol's resistance expression. `scripts/klayout_lvs.py` reads the verdict from the log and the `.lvsdb`, and the strips carry their resistance as plain numbers.
- Both LVS tools join parallel devices before they compare. `tests/netlist.test` counts the devices of each array's netlist instead.
- The SG13G2 Magic start-up file sets the units to microns. The library gives the box in internal units with `box_nm`.
- The SG13G2 LVS netlist has bare M and R cards that the kit's models do not take. The build writes separate simulation netlists on both kits.
- The pfet_01v8 models do not reach the pull-up's length, so the SKY130 pull-up is two gates in series (see the start-up branch).
- `sg13_lv_nmos` has so low a threshold that the weak-inversion fit lifts the drain above the gate (see the SG13G2 fit).
- The SKY130 kit's xschemrc opens a waveform listener on TCP port 2022, for which two xschem runs at once would contend. Every xschem run of the Makefile clears `bespice_listen_port` in its `--tcl` string, which xschem runs after the rcfile and before the listener starts, and the CACE runs read a staged xschemrc that does the same (see the datasheets). The same runs pass `-r`, without which a batch run prints nothing on stderr, and set `PDK` to the kit, because the SG13G2 xschemrc stops half-way when `PDK` names another kit.

The traps of CACE itself are listed with the datasheets, since they concern CACE alone.
