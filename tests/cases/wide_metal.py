#!/usr/bin/env python3
import klayout.db as db

from sg13g2_case import Case


def pair(name, layer, width, space, run, other=None):
    case = Case(name)
    case.box(layer, 0, 0, width, run)
    case.box(layer, width + space, 0, width + space + (other or width), run)
    case.write()


# SPACE
# Two Metal1 lines 0.82 um wide over 1.8 um, as the tap risers of a 2 um
# rppd strip, 0.215 and 0.22 um apart, and a wide line beside a narrow one.
pair("m1_space_under", "metal1", 0.82, 0.215, 1.8)
pair("m1_space_at", "metal1", 0.82, 0.22, 1.8)
pair("m1_beside_narrow", "metal1", 0.82, 0.215, 1.8, other=0.2)

# WIDTH
# Lines exactly 0.3 um wide are not wide, and 0.31 um lines are.
pair("m1_width_at", "metal1", 0.3, 0.2, 2)
pair("m1_width_over", "metal1", 0.31, 0.2, 2)

# RUN
# Wide lines 0.2 um apart beside each other over exactly 1 um, and over
# 1.01 um, the second line shifted up so that only that much overlaps.
for name, run in (("m1_run_at", 1.0), ("m1_run_over", 1.01)):
    case = Case(name)
    case.box("metal1", 0, 0, 0.82, 2)
    case.box("metal1", 1.02, 2 - run, 1.84, 4 - run)
    case.write()

# ONE POLYGON
# A U whose two wide arms face each other 0.2 um apart over 2 um.
case = Case("m1_notch")
case.box("metal1", 0, 0, 1.84, 0.5)
case.box("metal1", 0, 0, 0.82, 2.5)
case.box("metal1", 1.02, 0, 1.84, 2.5)
case.write()

# UPPER METALS AND THE WIDEST LINES
# Mn.e on Metal2 and Metal3, 0.4 um lines 0.235 um apart and 0.39 um lines
# 0.22 um apart, and M1.f beside 10.01 um lines over 10.01 um.
pair("m2_space_under", "metal2", 0.4, 0.235, 2)
pair("m3_width_at", "metal3", 0.39, 0.22, 2)
pair("m1_wide_under", "metal1", 10.01, 0.595, 10.01)
pair("m1_wide_at", "metal1", 10.01, 0.6, 10.01)

# LEAST OF TWO
# Pairs 0.25 and 0.3 um apart, the lesser on either side.
for name, left, right in (("m1_least_right", 0.3, 0.25), ("m1_least_left", 0.25, 0.3)):
    case = Case(name)
    case.box("metal1", 0, 0, 0.82, 2)
    case.box("metal1", 0.82 + left, 0, 1.64 + left, 2)
    case.box("metal1", 10, 0, 10.82, 2)
    case.box("metal1", 10.82 + right, 0, 11.64 + right, 2)
    case.write()

# HIERARCHY
# A wide line in a placed subcell, 0.2 um from one in the top cell.
case = Case("m1_hierarchy")
line = case.layout.create_cell("m1_hierarchy_line")
case.box("metal1", 0, 0, 0.82, 2, cell=line)
case.top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 0))))
case.box("metal1", 1.02, 0, 1.84, 2)
case.write()

# No metal at all.
case = Case("no_metal")
case.box("diffusion", 0, 0, 1, 1)
case.write()
