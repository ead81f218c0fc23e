#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

import klayout.db as db

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
MATCHING = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class Unjudged(Exception):
    pass


# INPUTS

def run_lvs_script():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Unjudged("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise Unjudged(f"no kit LVS script at {path}")
    return path


def parse_pair(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"\"{text}\" is not GDS:NETLIST")
    gds, netlist = (Path(part) for part in parts)
    cell = gds.name.removesuffix(".gds")
    if not re.fullmatch(r"[A-Za-z0-9_]+", cell) or gds.suffix != ".gds":
        raise argparse.ArgumentTypeError(f"\"{gds}\" is not a CELL.gds file with a plain cell name")
    return cell, gds, netlist


# The kit's deck reads the copy, whose one top cell carries the name of
# the schematic subcircuit.  A top cell named after a .mag path, as Magic
# writes it after saving under that path, is renamed there.
def write_layout_copy(cell, gds, copy):
    if not gds.is_file():
        raise Unjudged(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Unjudged(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unjudged(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.name.split("/")[-1] != cell:
        raise Unjudged(f"the top cell of {gds} is \"{top.name}\", not {cell}")
    if top.name != cell:
        if layout.has_cell(cell):
            raise Unjudged(f"{gds} holds a cell {cell} below its top cell")
        top.name = cell
    layout.write(str(copy))


def check_netlist(cell, netlist):
    if not netlist.is_file():
        raise Unjudged(f"no netlist at {netlist}")
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unjudged(f"{netlist} cannot be read: {error}") from None
    if not re.search(rf"^\s*\.subckt\s+{cell}(\s|$)", text, re.IGNORECASE | re.MULTILINE):
        raise Unjudged(f"{netlist} has no subcircuit {cell}")


# RESULT

def log_verdict(log):
    if not log.is_file():
        raise Unjudged(f"the LVS wrote no log {log}")
    text = log.read_text(errors="replace")
    matches = text.count(MATCH_LINE)
    mismatches = text.count(MISMATCH_LINE)
    if matches + mismatches != 1:
        raise Unjudged(f"{log} holds {matches} match and {mismatches} mismatch lines, not one verdict")
    return matches == 1


# Devices of a circuit and of every subcircuit it places, since a top cell
# may hold nothing but its core.
def device_count(circuit):
    count = sum(1 for _ in circuit.each_device())
    for child in circuit.each_subcircuit():
        count += device_count(child.circuit_ref())
    return count


# The log line alone would pass an empty layout against an empty
# subcircuit, so the cross-reference must also pair two circuits that hold
# devices.
def database_verdict(cell, report):
    if not report.is_file():
        raise Unjudged(f"the LVS wrote no database {report}")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError as error:
        raise Unjudged(f"{report} cannot be read: {error}") from None
    reference = database.xref()
    if reference is None:
        raise Unjudged(f"{report} holds no comparison")

    top = None
    matched = True
    for pair in reference.each_circuit_pair():
        if pair.status() not in MATCHING:
            matched = False
        layout = pair.first()
        if layout is not None and layout.name == cell:
            top = pair
    if top is None or top.second() is None:
        raise Unjudged(f"{report} pairs no schematic circuit with {cell}")
    if device_count(top.second()) == 0:
        raise Unjudged(f"the schematic {top.second().name} in {report} holds no device")
    if matched and device_count(top.first()) == 0:
        raise Unjudged(f"the layout {cell} in {report} holds no device")
    return matched


# RUN

def check_cell(script, out, cell, gds, netlist):
    folder = out / cell
    log = folder / f"{cell}.log"

    # The kit's logger appends to a log it finds, so an old verdict would
    # survive a failed run.  The folder is made afresh for each run, and a
    # folder that no earlier run made is left alone.
    if folder.exists():
        if any(folder.iterdir()) and not (folder / "run_lvs.out").is_file():
            raise Unjudged(f"{folder} exists and is not a run folder of this script")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    copy = folder / f"{cell}.gds"
    write_layout_copy(cell, gds, copy)
    check_netlist(cell, netlist)

    output = folder / "run_lvs.out"
    with output.open("w") as handle:
        status = subprocess.run(
            [sys.executable, str(script), f"--layout={copy.resolve()}", f"--netlist={netlist.resolve()}",
             f"--run_dir={folder.resolve()}", f"--topcell={cell}", "--run_mode=deep"],
            stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=folder,
        ).returncode
    if status != 0:
        raise Unjudged(f"run_lvs.py exited {status}, see {output}")

    by_log = log_verdict(log)
    by_database = database_verdict(cell, folder / f"{cell}.lvsdb")
    if by_log and not by_database:
        raise Unjudged(f"{log} reports a match that the database does not hold")
    return by_log, log


def main():
    parser = argparse.ArgumentParser(prog="klayout_lvs.py")
    parser.add_argument("--out", type=Path, required=True, help="folder for one run folder per cell")
    parser.add_argument("pairs", nargs="+", type=parse_pair, metavar="GDS:NETLIST")
    arguments = parser.parse_args()

    cells = [cell for cell, _, _ in arguments.pairs]
    if len(set(cells)) != len(cells):
        print("klayout_lvs: a cell is given twice, and its run folders would clash", file=sys.stderr)
        return 2

    status = 0
    for cell, gds, netlist in arguments.pairs:
        try:
            script = run_lvs_script()
            matched, log = check_cell(script, arguments.out, cell, gds, netlist)
        except Unjudged as error:
            print(f"{cell}: not judged, {error}")
            status = 2
            continue
        except Exception:
            print(f"{cell}: not judged, the check crashed")
            traceback.print_exc()
            status = 2
            continue
        if matched:
            print(f"{cell}: match, log {log}")
        else:
            print(f"{cell}: no match, log {log}")
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
