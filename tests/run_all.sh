#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
out=build/tests
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the process kits}"

passed=0
failed=0
broken=0

# SUITES
# A suite that crashes or prints no tcltest total counts as failed.
run_suite() {
    local name=$1
    shift
    "$@" >"$out/$name.out" 2>&1 </dev/null
    local status=$?
    local total
    total=$(grep -E '^[^ ]+:\s+Total\s+[0-9]+\s+Passed\s+[0-9]+\s+Skipped\s+[0-9]+\s+Failed\s+[0-9]+' "$out/$name.out" | tail -n 1)
    if [ -z "$total" ]; then
        echo "$name: no tcltest total (exit $status)"
        tail -n 20 "$out/$name.out"
        broken=$((broken + 1))
        return
    fi
    read -r _ _ _ _ p _ _ _ f <<<"$(echo "$total" | tr -s ' \t' ' ')"
    passed=$((passed + p))
    failed=$((failed + f))
    echo "$name: $p passed, $f failed"
    if [ "$f" -gt 0 ]; then
        grep -E '^==== .* FAILED$' "$out/$name.out" | sort -u
    fi
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "$name: exit $status"
        broken=$((broken + 1))
    fi
}

run_suite centroid tclsh tests/centroid.test
run_suite docs tclsh tests/docs.test
run_suite sizing tclsh tests/sizing.test
run_suite branch tclsh tests/branch.test
run_suite regulation tclsh tests/regulation.test
run_suite dc_figures tclsh tests/dc_figures.test
run_suite loop_figures tclsh tests/loop_figures.test
run_suite startup_figures tclsh tests/startup_figures.test
run_suite psrr_figures tclsh tests/psrr_figures.test
run_suite ratio tclsh tests/ratio.test
run_suite figures tclsh tests/figures.test
run_suite startup tclsh tests/startup.test
run_suite kit tclsh tests/kit.test
run_suite klayout_lvs tclsh tests/klayout_lvs.test
run_suite netlist tclsh tests/netlist.test
run_suite schematics tclsh tests/schematics.test
run_suite pending tclsh tests/pending.test
run_suite sg13g2_rules tclsh tests/sg13g2_rules.test
run_suite sg13g2_wide_metal tclsh tests/sg13g2_wide_metal.test
run_suite cace tclsh tests/cace.test
run_suite pictures tclsh tests/pictures.test
run_suite datasheet tclsh tests/datasheet.test
run_suite crossings tclsh tests/crossings.test

# Magic runs one test file at a time, since each file prints its own total.
magic_rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
run_suite layout env TEST_FILE=tests/layout.magic.test magic -dnull -noconsole -rcfile "$magic_rc" tests/run_magic.tcl
run_suite matching env TEST_FILE=tests/matching.magic.test magic -dnull -noconsole -rcfile "$magic_rc" tests/run_magic.tcl
sg13g2_rc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
run_suite layout_sg13g2 env TEST_FILE=tests/layout_sg13g2.magic.test magic -dnull -noconsole -rcfile "$sg13g2_rc" tests/run_magic.tcl
run_suite matching_sg13g2 env TEST_FILE=tests/matching_sg13g2.magic.test magic -dnull -noconsole -rcfile "$sg13g2_rc" tests/run_magic.tcl
run_suite rules_sg13g2 env TEST_FILE=tests/rules_sg13g2.magic.test magic -dnull -noconsole -rcfile "$sg13g2_rc" tests/run_magic.tcl

echo "tests: $passed passed, $((failed + broken)) failed"
[ "$failed" -eq 0 ] && [ "$broken" -eq 0 ]
