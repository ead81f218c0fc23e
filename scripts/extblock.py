#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks EXTBlock to enclose the whole GatPoly of a resistor by
# 0.18 um.  Blocks of neighbouring strips closer than EXTB.b are merged, as
# the kit's own cifoutput recipe for EXTBLOCK does.
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


class Refused(Exception):
    pass


# Each cell gets the EXTBlock of its own resistors, so a GDS keeps its
# hierarchy and a subcell written into several files is mended alike.
def add_extblock(layout):
    polyres = layout.find_layer(*POLYRES)
    gatpoly = layout.find_layer(*GATPOLY)
    existing = layout.find_layer(*EXTBLOCK)
    if existing is not None and any(not cell.shapes(existing).is_empty() for cell in layout.each_cell()):
        raise Refused("the GDS already holds EXTBlock (111/0), so Magic writes it now and this step must go")
    if polyres is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    enclosure = int(round(ENCLOSURE_UM / layout.dbu))
    merge = int(round(MERGE_UM / layout.dbu))
    bodies = 0
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(polyres))
        if resistors.is_empty():
            continue
        bodies += resistors.count()
        poly = resistors.dup()
        if gatpoly is not None:
            heads = db.Region(cell.shapes(gatpoly))
            poly += heads.interacting(resistors)
        block = poly.merged().sized(enclosure).sized(merge).sized(-merge)
        cell.shapes(target).insert(block)
    return bodies


def main():
    parser = argparse.ArgumentParser(prog="extblock.py")
    parser.add_argument("gds", type=Path, nargs="+", help="GDS files written by Magic, mended in place")
    arguments = parser.parse_args()
    status = 0
    for path in arguments.gds:
        layout = db.Layout()
        try:
            if not path.is_file():
                raise Refused("no such file")
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise Refused(f"cannot be read: {error}") from None
            bodies = add_extblock(layout)
            layout.write(str(path))
        except Refused as error:
            print(f"extblock: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"extblock: {path}: EXTBlock over {bodies} rppd bodies")
    return status


if __name__ == "__main__":
    sys.exit(main())
