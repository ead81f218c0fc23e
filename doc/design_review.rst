Design review table
===================

This table follows each finding of the design review of the bias cell, and
each case of the second review, to the part of the project that answers it
and to the test or run that covers it. Where that part is not built yet, the
row says so, and ``signoff/pending`` holds the open item that the part will
close.

Findings 1 to 9 come from the first round of the design review, which
worked its cases by hand and with short schematic runs. Findings 10 to 14
come from its second round, whose reviewer simulated the SG13G2 direction
and the library cases at schematic level. Findings 15 to 25 of the third
round concern the datasheets, the crossing study, odd ratios in the
library and the release. Findings 15, 17, 18 and 19 on the datasheets,
findings 16 and 25 on the crossing study, finding 20 on the odd ratios
and finding 22 on the open items have their rows, and the others have
none yet. Finding 26 concerns the
leakage resistor on SG13G2. Cases S1 and S2 come from a separate review of
the plan, which read the plan and ran nothing. Both of its cases held for
the plan when we worked them by hand, and both are now covered by runs on
the cells of both kits.

The figures of the extracted cells are those of the results tables in the
README, from the CI run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 22 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Without any start-up branch the cell still starts in the models, so the
       ``startup_open`` fault could fail no row.
     - high
     - The start-up benches hold the zero state with a leakage resistor from
       VN to VSS. The ``startup_kick`` row reads the current the branch sinks
       from VP in the zero state. VN is a port of the core.
     - The two ``startup_open`` fault entries, ``startup_open_kick`` against
       ``spec:startup_kick`` and ``startup_open_ramp`` against
       ``spec:startup_100us``. ``sizing/sky130.startup.md`` runs the core
       without its branch at all 63 conditions under the leakage resistor,
       and ``bound-second-simulation`` in ``tests/startup.test`` checks its
       bound on the resistor with 10 ms transients at half and twice it.
     - Built for both kits. ``sizing/startup.tcl`` sizes the resistor at
       the fast corners and 125 C (10 Mohm on both), and both fault entries
       are caught on each kit. The supply sweep from 0 V reaches the live
       point without the branch even where the zero state is a solution,
       so it cannot catch the fault. On SG13G2 the ramp entry is caught at
       -40 C only (finding 26).
   * - 2
     - The settle time read 0 us for a cell that never started, because the
       current stayed above 90 % of its own final value.
     - high
     - The reference is the operating point of the same deck. The measure
       fails without an upward crossing of 90 % of it, or when the last point
       differs from it by more than 2 %.
     - ``delayed-step``, ``never-rises`` and the other cases of
       ``tests/startup_figures.test``, which run the bench's own control
       section on a stand-in core of current sources with known answers.
     - Built for both kits. ``benches/startup_figures.tcl`` takes the
       reference from the deck's operating point, taken with the leakage
       resistor opened and started near the live state, and fails when a
       copy's reference is under 10 uA. A copy without the
       crossing, or more than 2 % off at the end, reads the time to the end
       of the run, which lies past the row's limit, so the row fails on a
       value and a fault entry can see it.
   * - 3
     - Line regulation of 4.0 % on SKY130 and 8.0 % on SG13G2 at the plan's
       sizes, against 3 %.
     - high
     - Long NMOS units on SKY130, cascodes in the self-biased form on
       SG13G2, a cascode array primitive, and a budget of
       (lambda_N2 + 2 lambda_P2 + lambda_copy) dVDD in the sizing report.
     - The ``line_regulation`` row at every corner and temperature, and
       ``line-budget`` in ``tests/figures.test``, which holds the sizing
       report's budget within 35 % of the extracted figure at the worst
       crossing.
     - Built for SKY130. The sizing tries 2, 3 and 4 um NMOS units and
       takes 4 um, the first at 2.25 % or less in schematic runs. On
       SG13G2 the line-regulation study chose a cascode row over N1 and N2,
       drawn with ``cascode_array``, and the budget there takes N2's lambda
       through its cascode. The row passes on the extracted cells of both
       kits, and ``line-budget-sky130`` and ``line-budget-sg13g2`` pass.
   * - 4
     - One square-root correction of R left Iout at 21.9 to 22.2 uA on
       SG13G2, or 17.5 to 18.2 uA from a low start.
     - medium
     - A secant iteration in log I against log R to within 1 % of the
       target, then strip quantisation and one more run, all in the report.
     - ``cell-from-high``, ``cell-from-low``, ``sg13g2-from-high`` and
       ``sg13g2-from-low`` in ``tests/sizing.test``, which iterate the cell
       of each kit from currents more than 40 % off each way to within 1 %,
       and the ``secant-*`` tests on a known power law.
     - Built for both kits. ``sizing/beta.tcl`` iterates R on the dc bench
       and lists every step in ``sizing/KIT.report.md``. On SG13G2 the hand
       R of 5034 ohm gave 17.63 uA, and two more steps reached 19.87 uA.
   * - 5
     - An inject device left half on draws current from VP through P1, and
       the pull-up's supply cannot see it.
     - medium
     - Sense and inject sources on their own core net VSSSU, where the
       branch current is read.
     - A bench case with the inject device forced half on, which must fail
       the 1 uA row.
     - Built for both kits. ``benches/startup.sp`` reads the branch
       current at VSSSU on each. ``inject-half-on`` in
       ``tests/startup.test`` holds the inject gate of the SKY130 core's
       schematic 0.7 V above VSSSU and reads 4.1 uA against 0.36 uA without
       it. ``inject-half-on-sg13g2`` holds the SG13G2 inject gate 0.4 V
       above VSSSU, near the threshold of sg13_lv_nmos, and reads 19.6 uA
       against 0.45 uA.
   * - 6
     - Iout at the high extreme had about 4 % margin, and narrow resistor
       strips would push it past 40 uA.
     - medium
     - Strips of 1.41 um or wider, R's corner spread from the model for the
       drawn strips, and a target chosen for the best smallest margin.
     - The ``iout_all`` row, and ``predicted-highest`` and
       ``predicted-lowest`` in ``tests/figures.test``, which hold the
       report's extremes within 10 % of the extracted cell at the same
       crossings.
     - Built for both kits. R is two strips 1.41 um wide on SKY130 and
       2 um wide on SG13G2. The target comes from the two extremes of all
       63 conditions and the own mismatch rows, the row passes on the
       extracted cells, and ``predicted-*`` pass for both kits.
   * - 7
     - A loop probe where abs(T) never reaches 1, or a wrapped phase, gave a
       default or a margin off by 360 degrees.
     - medium
     - The break is at the VPD to VP strap, the phase is unwrapped, and the
       measure fails when T(0) is not positive or has no unity crossing.
     - ``two-pole-deck``, ``no-crossing-deck`` and ``wrapped-phase`` in
       ``tests/loop_figures.test``. The bench's own control section runs on
       a loop of two transconductors with loading on both sides of the
       break, and gives the hand margin of 51.9 degrees.
     - Built for both kits. ``benches/loop.sp`` breaks the loop at the
       strap by Tian's double injection, and the row passes on the
       extracted core of each kit without a compensation capacitor.
   * - 8
     - Simple mirrors reach about 4 Mohm on SKY130 against 5 Mohm, and the
       PMOS gate area alone nears the 2500 um2 area row.
     - low
     - None needed. The binding rows set the channel lengths, and the
       stretch rows are printed as measured.
     - The stretch rows as printed by ``signoff run``.
     - Both rows are printed and missed on both kits, by the figures in
       the README.
   * - 9
     - The CI estimate left out a rebuild for each planted fault.
     - low
     - The first CI run is timed and its figure recorded.
     - The wall time of ``.ci/run`` recorded in ``doc/ci.md``.
     - Recorded in ``doc/ci.md`` for both kits with all four benches and six
       fault entries each, and for the library cases.
   * - 10
     - The SG13G2 loop with N2 cascoded and its gate 2 kOhm above VN read
       5.8 % (tt) and 9.8 % (ss) at 125 C, and 12.8 % at ss with low R, as
       the cascode fell into triode with 16 mV across it.
     - high
     - The worst crossing on SG13G2 is slow, low R and hot. Every study
       runs all 21 crossings with the resistor's own corners. Wide units
       (N 16/4, P 120/4, cascode 4 x 40/1, 5 kOhm) reached 2.0 % in a trial.
     - ``doc/sg13g2_line_regulation.md``, written by
       ``sizing/line_study.tcl`` over all 21 crossings with rppd's corners,
       and ``report-reproduced``, ``budget-against-simulation`` and
       ``cascode-against-plain`` in ``tests/regulation.test``, and the
       ``line_regulation`` row on the extracted SG13G2 cell.
     - Built. The study's committed report chose, of 13 candidates, the
       cascode row of 40/1 units over N1 and N2 with a 4 kOhm gate
       resistor, at 1.615 % at worst (ss, low R, -40 C) in schematic runs.
       The row passes on the extracted SG13G2 cell at every corner and
       temperature.
   * - 11
     - No fixed cascode bias resistor kept every device 50 mV into
       saturation at 1.08 V. In the 2.0 % trial 20 of 21 crossings missed
       it, and seven trials never met it.
     - medium
     - The study selects on simulated line regulation of 2.25 % or less at
       all 21 crossings. The headroom table gives the model's VDSAT and
       names every device below saturation.
     - The study's report, and ``choose-bar``, ``choose-least``,
       ``choose-empty-window`` and ``worst-crossing`` in
       ``tests/regulation.test``, which try the selection code just above
       and just below 2.25 % and unequal figures in both orders.
     - Built. The report's headroom table gives VDS - VDSAT with the model's
       own saturation voltage at 1.08 V and counts the crossings where each
       device is below saturation. N1, N2 and both cascodes are, by 115 mV
       at most, and the line regulation holds at those crossings.
   * - 12
     - With rppd's corners a typical of 18.05 uA spans 10.35 to 36.6 uA, so
       the SG13G2 typical may lie only between 18.0 and 19.7 uA.
     - medium
     - The sizing computes the window from all 63 conditions with the
       resistor's corners before it chooses the inversion level, and sets
       the target and the own mismatch rows inside it.
     - The sizing report's window and extremes against the simulated
       figures at one crossing, the ``iout_all`` row and the own mismatch
       rows. ``predicted-highest-sg13g2`` and ``predicted-lowest-sg13g2``
       in ``tests/figures.test`` hold the report's extremes within 10 % of
       the extracted cell at their crossings, ``own-rows-crossings-sg13g2``
       holds the own rows at those crossings, ``mismatch-shares-sg13g2``
       holds the sizing's mismatch shares within 30 % of the own rows on the
       extracted cell, and ``target-spread-*`` and ``spread-*`` in
       ``tests/sizing.test`` check the target and the mismatch shares
       against hand calculations.
     - Built. The inversion level of SG13G2 was fixed by the
       line-regulation study, which ran all 63 conditions with rppd's
       corners for every candidate and refused a candidate without a
       window. ``sizing/beta.tcl`` then finds the extremes of the chosen
       loop over all 63 conditions, and 30 mismatch samples at the typical
       corner give the shares that the own rows read. The target of 19.87
       uA is centred between the least copy at the typical corner and the
       greatest at the highest Iout, with a margin of 6.4 % in schematic
       runs. ``iout_all`` and the four own mismatch rows pass on the
       extracted cell.
   * - 13
     - A 0.42/10 pull-up draws 1.92 uA on SKY130 (ff, -40 C, 1.98 V), and
       a 1/1 sense device on SG13G2 let SU rise to 0.46 V, so the inject
       device drew 3.5 uA and Iout read 19.1 uA in place of 11.4 uA.
     - medium
     - A pull-up about 20 um long on SKY130 (stacked where the model bins
       end) and 12 um on SG13G2, read at VSSSU, and a sense device sized
       at the cold, high-supply crossing (4/1 cured the trial).
     - The ``startup_branch_current`` row at every condition, and the
       half-on inject case of finding 5. On SG13G2 the first cover is the
       start-up branch table of ``sizing/sg13g2.report.md``, a schematic
       run of the branch current at all 63 conditions of the row, with
       ``tests/branch.test``. The same table stands in
       ``sizing/sky130.report.md``.
     - Drawn on SKY130 as two 0.42/15 gates in series, since the model
       bins end at 20 um, with a 2/1 sense device. Drawn on SG13G2 as two
       0.3/12 gates in series, since the library contacts no finger
       narrower than 0.3 um there, with a 4/1 sense device. The SG13G2
       table reads 0.759 uA at most (ff_rwcs, -40 C, 1.32 V) with SU at
       9.9 mV or less at -40 C and 1.32 V. The ``startup_branch_current``
       row passes on the extracted cells of both kits.
   * - 14
     - With capacitance-only extraction the library ratio row read
       -2e-11 %, so it passed an array with no dummies, centroid or ring.
       The CI estimate also counted 220 runs a kit, where signoff needs 311.
     - medium
     - The library cases are extracted with wire resistance and the 1:8
       case runs at 20 uA a unit, so its rail carries 180 uA. The matching
       check judges dummies, rings and placement. The CI budget counts 311
       runs a kit plus the faults, and each landing records the CI time.
     - The ``ratio_error`` row of ``signoff/cases_sky130.toml`` with
       ``parasitics = "rc"``, the planted ``rail_narrow`` case, the timed CI
       run in ``doc/ci.md``, and ``checks/matching.py`` on every case cell with
       the ``dummy_removed`` and ``guard_ring_removed`` fault entries.
     - Built for SKY130. With wire resistance the first arrays read up to
       0.66 % and the row failed, which led to unshared source columns and
       wide source tracks. The planted rail case reads below 0.5 % and stands as
       a listed miss. The matching check passes on the case cells and the
       bias cell's blocks, and judges rings, end dummies and the common
       centroid of devices on one gate net. ``signoff/cases_sg13g2.toml``
       runs the same cases on SG13G2.
   * - 15
     - CACE 2.13 stops on a ``.spice`` template, has no tool that runs an
       arbitrary command, and reads results only as columns of a data file,
       so the benches as they are could not run under it.
     - high
     - ``cace/templates.tcl`` makes one xschem template per bench from its
       deck: the cell's symbol with the bench's nets, and a code block with
       the deck's text under ``CACE{}`` names. The control section sends the
       deck's echoed figures to a file and ends by running
       ``cace/columns.tcl``, which runs the bench's figure script and writes
       every figure as one row of columns.
     - ``cace-runs-template`` in ``tests/cace.test``, where CACE runs the
       dc template to a value for each copy. ``templates-instance-*`` check
       that xschem writes each template's cell with the bench's nets, and
       the ``columns-*`` and ``templates-*`` cases the refusals. The four
       ``[[rebuilt]]`` entries of ``signoff/bias_sky130.toml`` hold the
       committed templates to the generator's output.
     - Built for SKY130. Both datasheets ran on both netlists in
       ``make cace KIT=sky130``. SG13G2 follows in its own issue, and
       ``powkeel:datasheet:cace_sg13g2`` stands for it.
   * - 16
     - The crossing study swept the dc bench from 0.9 to 1.1 times the
       supply of each run, so runs at the low and high supply gave a line
       regulation around the wrong point (2.80 % at sf, -40 C and 1.62 V,
       against 2.07 % around 1.8 V), and it ran the nominal supply only at
       0 and 85 C.
     - high
     - The study runs the dc bench at the three supplies at every pair of
       corners and at -40, 0, 27, 85 and 125 C, and takes line regulation
       from the runs at nominal supply only.
     - ``nominal-refused`` and ``nominal-missing`` in
       ``tests/crossings.test``, where a line regulation from a run off
       nominal supply is not taken and a crossing without its nominal run
       is a miss. ``doc/crossings_sky130.md`` names the nominal supply in
       every line-regulation column.
     - Built for SKY130 with ``make crossings KIT=sky130``. The SG13G2
       study follows in its own issue, and ``powkeel:study:crossings_sg13g2``
       stands for it.
   * - 17
     - CACE includes only the netlist of the datasheet's cell, and the
       extracted ``powkeel_bias`` is flat with six ports, so the loop,
       start-up and kick benches, which place the ten-port core, could not
       run after layout from one datasheet.
     - high
     - Two datasheets per kit. ``cace/powkeel_bias_sky130.yaml`` carries
       the dc bench on the top cell, and ``cace/powkeel_bias_core_sky130.yaml``
       the loop, start-up and kick benches on the core, each with its own
       symbol and the netlist that ``signoff extract`` wrote for it.
     - ``make cace KIT=sky130``, which runs both datasheets on the
       schematic and the extracted netlists. ``datasheet-*`` in
       ``tests/cace.test`` check that each parameter's columns are those of
       its bench and that every corner has models.
     - Built for SKY130. The schematic and extracted columns differ where
       extraction moves a figure, as the datasheet section of
       ``doc/design.md`` shows.
   * - 18
     - At tt, 27 C and 1.8 V every condition is at its default, so a
       template that mapped a corner to the wrong sections, set the
       temperature where ngspice ignores it or fixed the supply would
       still give the figure checked, and a netlist that CACE extracted
       itself would pass.
     - medium
     - CI runs the ``iout_lowest`` parameter alone on the extracted netlist
       at ff_rhigh, -40 C and 1.62 V, and ``cace/compare.tcl`` compares each
       copy with the ``iout_all`` figure of the sign-off run of the same CI
       run, within 0.5 %. It fails when CACE ran elsewhere, when the netlist
       that CACE simulated is not byte for byte the one that
       ``signoff extract`` wrote, and when CACE's log shows an extraction.
     - ``make KIT=sky130 cace-ci`` in ``make test``, and the ``compare-*``
       cases in ``tests/cace.test``: just past 0.5 % above and below, a
       copy missing on either side, a garbled, short or headless values
       file, a missing report, a netlist one byte longer, an extraction in
       the log, another temperature and two runs.
     - Built for SKY130. In the CI run of 8f7c9da the pass agreed with the
       sign-off run within 0.004 % at every copy.
   * - 19
     - N2's source sits I R above its bulk, so both ends of the gm R band
       carry the slope factor n. A correct cell read below the plan's floor
       of 1.0, and a reading that lost n would have passed. The extracted
       netlist renumbers the devices, so gm R cannot be read there.
     - medium
     - The band is 2 (1 - 1/sqrt K) / n to ln K / n, with n from
       ``sizing/sky130.fit.tcl``, and ``datasheet/tables.tcl`` predicts gm R
       from the sizing's inversion level with EKV's interpolation. The dc
       bench reads gm R only when told ``schematic=1``, which CACE's
       schematic runs and the fallback's give, and CACE skips the
       ``gm_r`` parameter on the extracted netlist.
     - ``gm-r-typical`` in ``tests/datasheet.test``, which runs the dc bench
       on the schematic netlist at tt, 27 C and 1.8 V and holds gm R inside
       the band and within 25 % of the prediction. With K = 4 the band is
       the narrower of the two. ``gm-r-*`` cases hold
       the check just past each end, a reading that lost n and a doubled
       one. ``gm-r-not-extracted`` holds that the extracted run prints none.
     - Built for SKY130. The schematic reads 0.907 against 0.755 predicted
       and a band of 0.675 to 0.935, as ``doc/datasheet_sky130.md`` gives.
       P1, the PMOS diode, reads nearly the same gm R, so a reading of P1
       in place of N1 could not be told by value.
   * - 20
     - The library refused every pattern with two odd unit counts, so 1:3,
       1:5 and 1:7 mirrors could not be drawn, and its message said that no
       one-row common centroid existed, which a row with dummies inside it
       disproves.
     - high
     - Where two or more counts are odd, ``centroid_pattern`` splits every
       unit into two halves of its fingers, each an island of its own, and
       gives a palindrome of halves in lower case. ``mos_array`` and
       ``cascode_array`` draw the halves right of the centre mirrored, with
       the end dummies as before. What is still refused names the counts
       and what can be drawn.
     - ``case_nmos_1_3``, ``case_pmos_1_7`` and ``case_cascode_1_3`` in
       ``signoff/cases_sky130.toml`` and ``signoff/cases_sg13g2.toml``,
       held to the ``ratio_error`` row after extraction with wire
       resistance, and ``checks/matching.py`` on their GDS.
       ``ratio-row-1`` to ``ratio-row-8``, ``every-pair`` and the ``split-*``
       cases in ``tests/centroid.test``, ``split-units``, ``split-facing``
       and ``cascode-halves*`` in ``tests/layout.magic.test``, and
       ``centroid-halves*`` in ``tests/matching.magic.test``.
     - Built for both kits. Every 1:K up to 1:8 and every M:N with M + N up
       to 12 gives coinciding centroids. The three cases pass DRC, LVS and
       the ratio row on both kits, and the matching check passes on them.
   * - 22
     - ``signoff/bias_sg13g2.toml`` held only the two matching faults, and
       no open item named the other four, so a release run would have
       passed that kit without ``k_equals_1``, ``resistor_halved`` and
       ``startup_open``. The refused odd 1:K stood in no list either.
     - high
     - Every fault of the specification that is not a confirmed entry on a
       kit stands in ``signoff/pending`` as ``powkeel:fault:KIT:NAME``, and
       a refused library capability as ``powkeel:library:NAME``.
     - ``faults-sky130`` and ``faults-sg13g2`` in ``tests/pending.test``,
       which fail when a fault has neither an entry with its patch and the
       item that catches it nor an open item of that kit, and the cases
       there with an entry dropped, caught by another row or listed for the
       other kit.
     - Built for both kits. Both bias configurations hold all six entries
       and each is caught by its item in the sign-off run, so no
       ``powkeel:fault:`` row stands. The odd 1:K is drawn (finding 20),
       so no ``powkeel:library:`` row stands either.
   * - 25
     - Every locked row but iout_typ names its own temperatures, so a
       corner added to hold a miss found at 0 or 85 C would run only at
       -40, 27 and 125 C, and a regression there would pass CI.
     - medium
     - A mended crossing is held by a row of the project's own that repeats
       the missed row's limit, with ``corners`` and ``at`` naming the
       crossing.
     - The worst-figure table of ``doc/crossings_sky130.md``, which counts
       the misses of each row over every crossing.
     - No crossing missed on SKY130, so no row of this kind exists yet.
       The SG13G2 study follows in its own issue.
   * - 26
     - On SG13G2 a leakage resistor of the order of SKY130's held the zero
       state of the branchless cell only at -40 C, and one that holds it
       when hot (about 0.1 Mohm) would draw microamps from VN.
     - medium
     - The SG13G2 benches keep a leakage of the same order as SKY130's. The
       kick row proves the branch at every condition, the ramp rows where
       the zero state holds, and the start-up study lists those
       conditions.
     - ``sizing/sg13g2.startup.md``, whose table lists the conditions where
       the core without its branch stays off through both ramps, and both
       ``startup_open`` entries of ``signoff/bias_sg13g2.toml``.
       ``bound-*`` in ``tests/startup.test`` check the bound's first peak
       and its absence on written sweeps.
     - Built. At the fast corners and 125 C the core drives current into
       VN all the way up to its live state, so no resistor holds a zero
       state there, and the study takes the least leakage of 10 Mohm. The
       zero state holds at 12 of 63 conditions, and both ramps stay off at
       all 21 conditions at -40 C, where the ramp entry is caught.
   * - S1
     - The only mismatch row compares two copies, which cancels every error
       of N1, N2, P1 and P2. One copy's own error is 2 p2 - 3 p1 + p3, about
       3.7 device sigmas, or 4.5 to 5.6 % at three sigma on SKY130, against
       margins of 4 to 5 %.
     - high
     - Two rows of our own judge each copy's Iout over 30 mismatch samples,
       mean plus and minus 3 sigma, within 18 to 22 uA at the typical corner
       and within 10 to 40 uA at the two extreme corners. The sizing target
       must leave room for them.
     - The rows ``iout_mismatch_typ_low``, ``iout_mismatch_typ_high``,
       ``iout_mismatch_extremes_low`` and ``iout_mismatch_extremes_high`` in
       ``signoff/bias_KIT.toml`` of each kit.
     - Built for both kits. Signoff takes one value a sample for a
       statistic, so the least and greatest copy of each sample are judged.
       The sizing's target leaves room for the rows, and they pass on the
       extracted cells.
   * - S2
     - Under the leakage resistor the zero state is a DC solution, so the
       reference ``.op`` of the start-up bench may land on it, and a cell that
       never starts reads 0 us.
     - high
     - The reference ``.op`` starts from a nodeset near the live state, and
       the measure fails when any copy's reference current is below 10 uA.
     - The settle measure on a deck whose output never rises, run with a
       reference that has two solutions.
     - Built for both kits. On SG13G2 the nodeset alone led the reference
       into the zero state at some cold conditions, so the bench opens the
       leakage resistor for the reference point, where the zero state is
       no solution. ``bare-core-fails`` and ``bare-core-fails-sg13g2`` in
       ``tests/startup.test`` run the bench on the core without its branch
       under the leakage resistor, at ss_rhigh, -40 C and 1.62 V on SKY130
       and at tt, -40 C and 1.2 V on SG13G2. Each reference point is live,
       and both settle rows fail because no copy rises.
