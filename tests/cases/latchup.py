#!/usr/bin/env python3
import klayout.db as db

import sg13g2_case
from sg13g2_case import layers


class Case(sg13g2_case.Case):
    def n_plus(self, x1, y1, x2, y2):
        self.box("diffusion", x1, y1, x2, y2)

    def p_plus(self, x1, y1, x2, y2, contacted=True, cell=None):
        self.box("diffusion", x1, y1, x2, y2, cell)
        self.box("p_implant", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, cell)
        if contacted:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.box("contact", x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)
            self.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)


# DISTANCE TO ONE TIE
# The tie's right edge is at x = 1 um, and the far edge of the N+ area lies
# 19.9 or 20.1 um beyond it.
for name, far in (("lu_near", 20.9), ("lu_far", 21.1)):
    case = Case(name)
    case.p_plus(0, 0, 1, 1)
    case.n_plus(far - 2, 0, far, 1)
    case.write()

# N+ in an n-well is no N+ area outside a well, however far from the tie.
case = Case("lu_in_well")
case.p_plus(0, 0, 1, 1)
case.n_plus(5, 0, 6, 1)
case.n_plus(40, 0, 41, 1)
case.box("nwell", 39, -1, 42, 2)
case.write()

# NEAREST OF TWO TIES
# One tie 13 um from the N+ area's far side and one 25 um from its near
# side, drawn in both orders.
case = Case("lu_nearest_right")
case.p_plus(13, 0, 14, 0.5)
case.p_plus(-26, 0, -25, 0.5)
case.n_plus(0, 0, 0.5, 0.5)
case.write()

case = Case("lu_nearest_left")
case.p_plus(25, 0, 26, 0.5)
case.p_plus(-13.5, 0, -12.5, 0.5)
case.n_plus(0, 0, 0.5, 0.5)
case.write()

# WORST OF TWO AREAS
# Areas 3 um and 7 um from one tie, on either side.
for name, left, right in (("lu_worst_right", 3, 7), ("lu_worst_left", 7, 3)):
    case = Case(name)
    case.p_plus(0, 0, 1, 1)
    case.n_plus(-left, 0, -left + 1, 1)
    case.n_plus(1 + right - 1, 0, 1 + right, 1)
    case.write()

# EVERY PART OF AN AREA
# A 60 um strip whose near end is 1 um from the tie.
case = Case("lu_long_strip")
case.p_plus(-2, 0, -1, 1)
case.n_plus(0, 0, 60, 1)
case.write()

# WHAT IS NO TIE
# A P+ area without a contact 1 um away, and a contacted tie 25 um away.
case = Case("lu_uncontacted")
case.p_plus(2, 0, 3, 1, contacted=False)
case.p_plus(-26, 0, -25, 1)
case.n_plus(0, 0, 1, 1)
case.write()

case = Case("lu_no_tie")
case.n_plus(0, 0, 1, 1)
case.write()

# A tie in a placed subcell, and the N+ area 19.9 um from it in the top cell.
case = Case("lu_hierarchy")
tie = case.layout.create_cell("lu_hierarchy_tie")
case.p_plus(0, 0, 1, 1, cell=tie)
case.top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(0, 0))))
case.n_plus(18.9, 0, 20.9, 1)
case.write()

# An N+ area with a slanted edge, which the check does not measure.
case = Case("lu_slanted")
case.p_plus(0, 0, 1, 1)
case.top.shapes(case.layout.layer(*layers["diffusion"])).insert(
    db.DPolygon([db.DPoint(5, 0), db.DPoint(7, 0), db.DPoint(5, 2)]))
case.write()
