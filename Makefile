KIT ?= sky130
BUILD := build/$(KIT)

CELLS := powkeel_nmos_array powkeel_pmos_array powkeel_bias_core powkeel_bias
SCHEMATICS := $(CELLS)

# The cascoded SG13G2 loop has a bias resistor of its own.
BLOCKS_sg13g2 := powkeel_bias_strips
BLOCKS := powkeel_res_strips powkeel_startup_nmos powkeel_startup_pmos $(BLOCKS_$(KIT))
CASES := case_nmos_1_1 case_nmos_1_4 case_nmos_1_8 case_pmos_six case_nmos_1_3 case_pmos_1_7 case_cascode_1_3
CASE_BUILD := $(BUILD)/cases
PYTHON_EXE ?= python3

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the process kits)
endif

PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2
MAGICRC_sky130 := $(PDK_ROOT)/$(PDK_sky130)/libs.tech/magic/$(PDK_sky130).magicrc
XSCHEMRC_sky130 := $(PDK_ROOT)/$(PDK_sky130)/libs.tech/xschem/xschemrc
MAGICRC_sg13g2 := $(PDK_ROOT)/$(PDK_sg13g2)/libs.tech/magic/$(PDK_sg13g2).magicrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/$(PDK_sg13g2)/libs.tech/xschem/xschemrc
ifeq ($(MAGICRC_$(KIT)),)
$(error KIT=$(KIT) is not a kit of this project, use sky130 or sg13g2)
endif
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT))

# xschem needs a ~/.xschem folder, and an undo store in memory when several
# run at once.  Both kits' xschemrc files read PDK from the environment,
# and the SG13G2 file stops half-way under PDK=sky130A, so PDK is set to
# the kit.  Without -r a batch run prints nothing on stderr.
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
XSCHEM_BATCH := HOME=$(XSCHEM_HOME) PDK=$(PDK_$(KIT)) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem/$(KIT) \
	xschem -x -q -r --rcfile $(XSCHEMRC_$(KIT))

# The SKY130 kit's xschemrc opens a waveform listener on TCP port 2022, for
# which two runs at once would contend.  xschem runs --tcl after the
# rcfile and before it starts the listener, so the port is cleared here.
XSCHEM_SETUP := set undo_type memory; set bespice_listen_port {}

# Called with 1 for an LVS netlist and 0 for a simulation netlist.
XSCHEM = $(XSCHEM_BATCH) -n -s --tcl "$(XSCHEM_SETUP); set lvs_netlist $(1); set top_subckt 1; source $(BUILD)/sizes.tcl"

LIBRARY := $(wildcard lib/powkeel/*.tcl lib/powkeel/kit/*.tcl)

.PHONY: all build sizes startup report line-study netlists layouts cases matching rules klayout-lvs signoff signoff-cases fit test test-own test-signoff pictures doc-pictures clean \
	cace-install cace-templates cace-stage cace-netlists cace cace-ci datasheet datasheet-ngspice crossings

all: signoff

# A kit with CACE datasheets also generates its templates.
build: netlists layouts startup $(if $(wildcard cace/templates/$(KIT)),cace-templates)

# SIZING
sizes: $(BUILD)/sizes.tcl

# The sizing runs ngspice on the dc bench, SIZING_JOBS decks at a time,
# and writes its report beside the sizes.  It also writes the kit's cells
# of the benches, the diode load and the live state, which the sign-off
# configurations include.
SIZING_JOBS ?= 2

$(BUILD)/sizes.tcl $(BUILD)/bench.spice &: sizing/beta.tcl sizing/cell.tcl sizing/choices.tcl sizing/topologies.tcl sizing/spice.tcl sizing/$(KIT).fit.tcl \
	signoff/bias_$(KIT).limits.toml benches/dc.sp benches/dc_figures.tcl benches/figures.tcl benches/wrdata.tcl $(LIBRARY)
	tclsh sizing/beta.tcl $(KIT) -jobs $(SIZING_JOBS)

# The start-up benches take their leakage resistor from this study of the
# core without its start-up branch.
startup: $(BUILD)/startup.spice

$(BUILD)/startup.spice: sizing/startup.tcl sizing/cell.tcl sizing/spice.tcl benches/startup.sp benches/wrdata.tcl \
	$(BUILD)/simulation/powkeel_bias_core.spice $(BUILD)/bench.spice signoff/bias_$(KIT).limits.toml $(LIBRARY)
	tclsh sizing/startup.tcl $(KIT) -jobs $(SIZING_JOBS)

# The reports are committed; copy them after a change of the sizing.
report: $(BUILD)/sizes.tcl $(BUILD)/startup.spice
	cp $(BUILD)/sizing/report.md sizing/$(KIT).report.md
	cp $(BUILD)/startup/report.md sizing/$(KIT).startup.md

# The line-regulation study chose the SG13G2 loop.  Its report is
# committed, and the tests compare it with a fresh run.
line-study:
	$(MAKE) KIT=sky130 sizes
	tclsh sizing/line_study.tcl -jobs $(SIZING_JOBS) -out doc/sg13g2_line_regulation.md

# The fit is committed; rerun it by hand after a model or choice change.
fit:
	tclsh sizing/fit.tcl $(KIT)

# NETLISTS
netlists: $(SCHEMATICS:%=$(BUILD)/netlist/%.spice)

# A netlist expands the schematics of its subcells, so it follows all of
# them.
$(BUILD)/netlist/%.spice: xschem/$(KIT)/%.sch $(wildcard xschem/$(KIT)/*.sym xschem/$(KIT)/*.sch) $(BUILD)/sizes.tcl
	@mkdir -p $(XSCHEM_HOME)/.xschem $(BUILD)/netlist
	rm -f $@
	$(call XSCHEM,1) -o $(BUILD)/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# The start-up study simulates the core's schematic.  The SG13G2 LVS
# netlist has bare M and R cards, which the kit's subcircuit models do not
# take, so a simulation netlist is written beside it.  xschem comments out
# the top .subckt of a simulation netlist and ends it with .end, so sed
# restores the one and drops the other.
$(BUILD)/simulation/%.spice: xschem/$(KIT)/%.sch $(wildcard xschem/$(KIT)/*.sym xschem/$(KIT)/*.sch) $(BUILD)/sizes.tcl
	@mkdir -p $(XSCHEM_HOME)/.xschem $(BUILD)/simulation
	rm -f $@
	$(call XSCHEM,0) -o $(BUILD)/simulation -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no simulation netlist for $*" >&2; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $@

# LAYOUTS
layouts: $(CELLS:%=$(BUILD)/mag/%.mag)

# The core places the arrays and blocks as they were written, and the top
# cell places the core.
$(BUILD)/mag/powkeel_bias_core.mag: $(BLOCKS:%=$(BUILD)/mag/%.mag) \
	$(BUILD)/mag/powkeel_nmos_array.mag $(BUILD)/mag/powkeel_pmos_array.mag
$(BUILD)/mag/powkeel_bias.mag: $(BUILD)/mag/powkeel_bias_core.mag

# Magic writes rppd without EXTBlock (111/0), which both LVS decks need
# to find the resistor in a GDS, so a KLayout step adds it to every SG13G2
# GDS.
GDS_STEP_sg13g2 = $(PYTHON_EXE) scripts/extblock.py
GDS_STEP = $(GDS_STEP_$(KIT))

$(BUILD)/mag/%.mag: layout/%.tcl layout/build.tcl $(BUILD)/sizes.tcl $(LIBRARY) scripts/extblock.py
	rm -f $@
	KIT=$(KIT) CELLS=$* $(MAGIC) layout/build.tcl </dev/null >$(BUILD)/layout_$*.log 2>&1 \
		|| { tail -n 30 $(BUILD)/layout_$*.log >&2; exit 1; }
	@test -s $@ || { tail -n 30 $(BUILD)/layout_$*.log >&2; echo "Magic wrote no $@" >&2; exit 1; }
	$(if $(GDS_STEP),$(GDS_STEP) $(BUILD)/gds/$*.gds || { rm -f $@; exit 1; })

# LIBRARY CASES
cases: $(CASES:%=$(CASE_BUILD)/mag/%.mag) $(CASES:%=$(CASE_BUILD)/netlist/%.spice)

$(CASE_BUILD)/mag/%.mag: tests/cases/library.tcl layout/build.tcl $(BUILD)/sizes.tcl $(LIBRARY) scripts/extblock.py
	@mkdir -p $(CASE_BUILD)
	rm -f $@
	KIT=$(KIT) CELLS=$* SOURCE=tests/cases/library.tcl OUT=$(CASE_BUILD) $(MAGIC) layout/build.tcl </dev/null >$(CASE_BUILD)/layout_$*.log 2>&1 \
		|| { tail -n 30 $(CASE_BUILD)/layout_$*.log >&2; exit 1; }
	@test -s $@ || { tail -n 30 $(CASE_BUILD)/layout_$*.log >&2; echo "Magic wrote no $@" >&2; exit 1; }
	$(if $(GDS_STEP),$(GDS_STEP) $(CASE_BUILD)/gds/$*.gds || { rm -f $@; exit 1; })

$(CASES:%=$(CASE_BUILD)/netlist/%.spice) &: tests/cases/netlist.tcl tests/cases/library.tcl sizing/spice.tcl $(LIBRARY)
	tclsh tests/cases/netlist.tcl $(KIT) $(CASE_BUILD)/netlist

# MATCHING CHECK
# Every built cell that holds transistors, and the library cases.  The
# resistor strips hold none, and the check refuses a cell without gates, so
# they are checked inside the core.
MATCHED := $(CELLS) powkeel_startup_nmos powkeel_startup_pmos

matching: layouts cases
	$(PYTHON_EXE) checks/matching.py --kit $(KIT) $(MATCHED:%=$(BUILD)/gds/%.gds) $(CASES:%=$(CASE_BUILD)/gds/%.gds)

# LATCH-UP REACH AND WIDE METAL
# The kit's own LU.b passes an N+ area when any part of it reaches a tie,
# and its wide-metal spaces pass two wide lines side by side, so every
# built SG13G2 cell and case is also measured by our own checks.
RULES_GDS = $(CELLS:%=$(BUILD)/gds/%.gds) $(BLOCKS:%=$(BUILD)/gds/%.gds) $(CASES:%=$(CASE_BUILD)/gds/%.gds)

rules: layouts cases $(BLOCKS:%=$(BUILD)/mag/%.mag)
	@test "$(KIT)" = sg13g2 || { echo "rules measures the SG13G2 kit's LU.b and wide-metal spaces, use KIT=sg13g2" >&2; exit 2; }
	$(PYTHON_EXE) checks/sg13g2_rules.py $(RULES_GDS)
	$(PYTHON_EXE) checks/sg13g2_wide_metal.py $(RULES_GDS)

# KLAYOUT LVS
# The kit's own LVS runs on the SG13G2 cells only.
klayout-lvs: layouts netlists
	@test "$(KIT)" = sg13g2 || { echo "klayout-lvs runs the SG13G2 kit's LVS, use KIT=sg13g2" >&2; exit 2; }
	$(PYTHON_EXE) scripts/klayout_lvs.py --out $(BUILD)/klayout_lvs \
		$(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds:$(BUILD)/netlist/$(cell).spice)

# PICTURES
# Every layout and schematic is drawn again on each run.  The schematics
# take xschem's light colours, since they go into documents.
PICTURES := $(BUILD)/pictures

pictures: $(BUILD)/sizes.tcl layouts
	@command -v klayout >/dev/null || { echo "pictures: klayout is not on PATH, and it draws the layouts" >&2; exit 1; }
	@command -v xschem >/dev/null || { echo "pictures: xschem is not on PATH, and it draws the schematics" >&2; exit 1; }
	@mkdir -p $(XSCHEM_HOME)/.xschem $(PICTURES)
	for cell in $(CELLS); do \
		rm -f $(PICTURES)/$$cell.png; \
		klayout -zz -r scripts/layout_png.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=$(PICTURES)/$$cell.png || exit 1; \
		test -s $(PICTURES)/$$cell.png || { echo "klayout drew no layout of $$cell" >&2; exit 1; }; \
	done
	for schematic in $(SCHEMATICS); do \
		rm -f $(PICTURES)/$$schematic.svg; \
		$(XSCHEM_BATCH) --tcl "$(XSCHEM_SETUP); set dark_colorscheme 0; source $(BUILD)/sizes.tcl" \
			--svg --plotfile $(PICTURES)/$$schematic.svg xschem/$(KIT)/$$schematic.sch || exit 1; \
		test -s $(PICTURES)/$$schematic.svg || { echo "xschem drew no schematic of $$schematic" >&2; exit 1; }; \
	done

# The committed views of the kit are the core's schematic and the top
# cell's layout.
doc-pictures: pictures
	@mkdir -p doc/pictures
	cp $(PICTURES)/powkeel_bias_core.svg doc/pictures/$(KIT)_powkeel_bias_core.svg
	cp $(PICTURES)/powkeel_bias.png doc/pictures/$(KIT)_powkeel_bias.png

# CACE
# CACE runs in a virtual environment of its own, with every package pinned.
# The templates are generated from the benches into the build, and the
# sign-off configuration compares them with the committed ones.
CACE_VENV := build/cace-venv
CACE := $(CACE_VENV)/bin/cace
CACE_VERSION := 2.13.0
CACE_BUILD := $(BUILD)/cace
CACE_JOBS ?= 2
TEMPLATES := dc psrr loop startup kick
CACE_CELLS := powkeel_bias powkeel_bias_core

# The CI pass runs the top cell's Iout at the crossing where corner,
# temperature and supply all differ from their defaults.
CACE_POINT_sky130 := -corner ff_rhigh -temperature -40 -vdd 1.62

cace-install: $(CACE)

$(CACE): cace/requirements.txt
	rm -rf $(CACE_VENV)
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q --disable-pip-version-check -r cace/requirements.txt
	@$(CACE) --version | grep -qx 'cace $(CACE_VERSION)' || { echo "CACE $(CACE_VERSION) is not what $(CACE) runs" >&2; rm -rf $(CACE_VENV); exit 1; }

cace-templates: $(TEMPLATES:%=$(CACE_BUILD)/templates/%.sch)

$(TEMPLATES:%=$(CACE_BUILD)/templates/%.sch) &: cace/templates.tcl $(TEMPLATES:%=benches/%.sp) signoff/bias_$(KIT).toml \
	xschem/$(KIT)/powkeel_bias.sym xschem/$(KIT)/powkeel_bias_core.sym
	tclsh cace/templates.tcl $(KIT) -out $(CACE_BUILD)/templates

# The stage also writes the kit root that CACE runs with, whose xschemrc
# opens no waveform listener.
CACE_KIT := $(CACE_BUILD)/kit
CACE_XSCHEMRC := $(CACE_KIT)/$(PDK_$(KIT))/libs.tech/xschem/xschemrc
CACE_RUN := PDK_ROOT=$(CURDIR)/$(CACE_KIT) PDK=$(PDK_$(KIT)) $(CACE)

cace-stage: $(CACE_BUILD)/spiceinit $(CACE_XSCHEMRC)

$(CACE_BUILD)/spiceinit $(CACE_XSCHEMRC) &: cace/stage.tcl signoff/bias_$(KIT).limits.toml sizing/spice.tcl sizing/cell.tcl $(LIBRARY) \
	$(XSCHEMRC_$(KIT))
	tclsh cace/stage.tcl $(KIT) -pdk $(PDK_$(KIT))

# CACE takes a netlist in its rcx folder that is newer than the layout,
# so the netlists that signoff extracted are copied there and CACE runs no
# extraction.  It also refreshes its LVS netlist in layout/ on every rcx
# run, which no datasheet here uses, so the same copy goes there.
cace-netlists: build
	signoff extract signoff/bias_$(KIT).toml $(CACE_CELLS)
	@mkdir -p $(CACE_BUILD)/netlist/rcx $(CACE_BUILD)/netlist/layout
	for cell in $(CACE_CELLS); do \
		cp build/extracted/$$cell.spice $(CACE_BUILD)/netlist/rcx/$$cell.spice || exit 1; \
		cp build/extracted/$$cell.spice $(CACE_BUILD)/netlist/layout/$$cell.spice || exit 1; \
	done

# Both datasheets on the schematic netlist and on the extracted one.  Each
# run leaves CACE's summary.md in its folder under runs/.  CACE exits 0
# when it cannot read a datasheet, so a run without a summary fails.
# gm R is read from the schematic netlist alone, since extraction
# renumbers the devices.  A run fails when any of its xschem runs opened a
# TCP port.
cace: $(CACE) cace-stage cace-netlists
	@test -f cace/powkeel_bias_$(KIT).yaml || { echo "no CACE datasheets for KIT=$(KIT) yet" >&2; exit 2; }
	for cell in $(CACE_CELLS); do \
		for source in schematic rcx; do \
			runs=$(CACE_BUILD)/runs/$${cell}_$$source; \
			rm -rf $$runs; \
			skip=$$(test $$source$$cell != rcxpowkeel_bias || echo "-sp gm_r"); \
			$(CACE_RUN) cace/$${cell}_$(KIT).yaml -s $$source $$skip -j $(CACE_JOBS) --run-path $$runs \
				--no-progress-bar >$$runs.log 2>&1 \
				|| { tail -n 40 $$runs.log >&2; echo "CACE failed on $$cell, $$source netlist" >&2; exit 1; }; \
			summary=$$(ls -d $$runs/RUN_*)/summary.md; \
			test -f "$$summary" || { tail -n 40 $$runs.log >&2; echo "CACE wrote no summary for $$cell, $$source netlist" >&2; exit 1; }; \
			tclsh cace/listener.tcl $$runs || exit 1; \
			echo "CACE: $$cell on the $$source netlist, $$summary"; \
		done; \
	done

# The CI pass compares CACE with the sign-off run of the same build, and
# fails when its xschem run opened a TCP port.
cace-ci: $(CACE) cace-stage cace-netlists
	@test -n "$(CACE_POINT_$(KIT))" || { echo "no CACE point for KIT=$(KIT) yet" >&2; exit 2; }
	rm -rf $(CACE_BUILD)/runs/ci
	$(CACE_RUN) cace/powkeel_bias_$(KIT).yaml -s rcx -p iout_lowest -j 1 --run-path $(CACE_BUILD)/runs/ci \
		--no-progress-bar >$(CACE_BUILD)/ci.log 2>&1 \
		|| { tail -n 40 $(CACE_BUILD)/ci.log >&2; echo "CACE failed in its CI pass" >&2; exit 1; }
	tclsh cace/compare.tcl -run "$$(ls -d $(CACE_BUILD)/runs/ci/RUN_*)" -parameter iout_lowest \
		-values build/signoff/bias_$(KIT)/spec/values.csv -row iout_all \
		-extracted build/extracted/powkeel_bias.spice $(CACE_POINT_$(KIT))
	tclsh cace/listener.tcl $(CACE_BUILD)/runs/ci

# DATASHEET
# The document names the commit it was made on, with -dirty where the tree
# held changes.  The fallback draws its plots where a Python with
# matplotlib is found, and says so where none is.
DATASHEET := $(BUILD)/datasheet
DATASHEET_JOBS ?= 2
COMMIT = $(shell git describe --always --dirty --abbrev=7)
DATASHEET_PYTHON ?= $(shell if [ -x $(CACE_VENV)/bin/python ]; then echo $(CACE_VENV)/bin/python; \
	elif python3 -c 'import matplotlib' 2>/dev/null; then echo python3; else echo none; fi)

datasheet: cace
	tclsh datasheet/datasheet.tcl $(KIT) -cace $(CACE_BUILD)/runs -out doc/datasheet_$(KIT).md \
		-data $(DATASHEET)/cace -plots doc/plots/$(KIT) -python $(CACE_VENV)/bin/python \
		-commit "$(COMMIT)" -command "make datasheet KIT=$(KIT)"

datasheet-ngspice: build $(CELLS:%=$(BUILD)/simulation/%.spice)
	tclsh datasheet/ngspice.tcl $(KIT) -out $(DATASHEET)/ngspice/runs -jobs $(DATASHEET_JOBS)
	tclsh datasheet/datasheet.tcl $(KIT) -ngspice $(DATASHEET)/ngspice/runs -out $(DATASHEET)/ngspice/datasheet_$(KIT).md \
		-data $(DATASHEET)/ngspice/data -plots $(DATASHEET)/ngspice/plots -python $(DATASHEET_PYTHON) \
		-commit "$(COMMIT)" -command "make datasheet-ngspice KIT=$(KIT)"

# CROSSING STUDY
# The shortest benches once at every pair of transistor and resistor
# corners and five temperatures, outside CI.  The note is committed.
CROSSING_JOBS ?= 2

crossings: build cases
	tclsh studies/crossings.tcl $(KIT) -doc doc/crossings_$(KIT).md -out $(BUILD)/crossings -jobs $(CROSSING_JOBS) \
		-commit "$(COMMIT)" -command "make crossings KIT=$(KIT)"

# SIGN-OFF
signoff: build
	signoff run signoff/bias_$(KIT).toml

signoff-cases: cases
	signoff run signoff/cases_$(KIT).toml

# TESTS
# The own tests come last, because some compare the sizing's predictions
# with the sign-off run.
test: test-signoff
	$(MAKE) KIT=sky130 cace-ci
	$(MAKE) KIT=sky130 matching
	$(MAKE) KIT=sg13g2 matching
	$(MAKE) KIT=sg13g2 rules
	$(MAKE) KIT=sg13g2 klayout-lvs
	$(MAKE) test-own

test-own:
	bash tests/run_all.sh

# The tests read the lists of cells and schematics from here.
print-%:
	@echo '$($*)'

# The two kits build and sign off as two jobs that share the cores.  Each
# job's output is printed whole when it ends.
test-signoff:
	$(MAKE) -j2 --output-sync=recurse signoff-kit-sky130 signoff-kit-sg13g2

signoff-kit-%:
	$(MAKE) KIT=$* signoff
	$(MAKE) KIT=$* signoff-cases

clean:
	rm -rf build
