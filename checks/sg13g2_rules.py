#!/usr/bin/env python3
import argparse
import heapq
import math
import sys
import tomllib
import traceback
from pathlib import Path

import klayout.db as db

TABLE = Path(__file__).resolve().parent / "kit" / "sg13g2.toml"
LAYERS = ("diffusion", "p_implant", "nwell", "contact")
LU_B_UM = 20.0
TOLERANCE_NM = 1
PIECES_LIMIT = 1_000_000


class Unusable(Exception):
    pass


# LAYER TABLE

def read_table(path, names):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Unusable(f"{path}: {error}") from None
    layers = table.get("layers")
    if not isinstance(layers, dict):
        raise Unusable(f"{path}: the table has no [layers]")
    pairs = {}
    for name in names:
        if name not in layers:
            raise Unusable(f"{path}: the table has no layer {name}")
        pair = layers[name]
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(number, int) for number in pair)):
            raise Unusable(f"{path}: layer {name} is not a [layer, datatype] pair")
        pairs[name] = tuple(pair)
    return pairs


# LAYOUT

def read_layout(argument):
    path, _, name = argument.partition(":")
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Unusable(f"{path}: unreadable ({str(error).strip()})") from None
    if name:
        top = layout.cell(name)
        if top is None:
            known = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
            raise Unusable(f"{path}: no cell {name} (cells: {known})")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            known = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise Unusable(f"{path}: one top cell expected, found {known}")
        top = tops[0]
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# DISTANCE TO THE TIES
# The farthest point of an N+ box from the ties is found by branch and
# bound.  The distance to one tie is convex, so its greatest value over a
# piece of the box is at a corner, and the least of those over the ties
# bounds the piece from above.  Pieces are halved until no bound is more
# than a tolerance above the farthest point found.

def boxes_of(region, what, dbu):
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                centre = piece.bbox().center()
                raise Unusable(f"{what} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um is not drawn in right angles and cannot be measured")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def apart(x, y, box):
    return math.hypot(max(box[0] - x, 0, x - box[2]), max(box[1] - y, 0, y - box[3]))


def boxes_apart(piece, box):
    return math.hypot(max(box[0] - piece[2], 0, piece[0] - box[2]), max(box[1] - piece[3], 0, piece[1] - box[3]))


def nearest(x, y, ties):
    return min(apart(x, y, box) for box in ties)


def bound(piece, ties):
    corners = ((piece[0], piece[1]), (piece[0], piece[3]), (piece[2], piece[1]), (piece[2], piece[3]))
    return min(max(apart(x, y, box) for x, y in corners) for box in ties)


def halves(piece, tolerance):
    x1, y1, x2, y2 = piece
    xs = [(x1, x2)] if x2 - x1 <= tolerance else [(x1, (x1 + x2) / 2), ((x1 + x2) / 2, x2)]
    ys = [(y1, y2)] if y2 - y1 <= tolerance else [(y1, (y1 + y2) / 2), ((y1 + y2) / 2, y2)]
    return [(a, b, c, d) for a, c in xs for b, d in ys]


def farthest(boxes, ties, tolerance):
    best = (-1.0, None)
    queue = []
    pieces = 0
    for box in boxes:
        for x, y in ((box[0], box[1]), (box[0], box[3]), (box[2], box[1]), (box[2], box[3])):
            best = max(best, (nearest(x, y, ties), (x, y)), key=lambda found: found[0])
        upper = bound(box, ties)
        heapq.heappush(queue, (-upper, pieces, box, [tie for tie in ties if boxes_apart(box, tie) <= upper]))
        pieces += 1
    while queue and -queue[0][0] > best[0] + tolerance:
        _, _, piece, candidates = heapq.heappop(queue)
        for part in halves(piece, tolerance):
            upper = bound(part, candidates)
            centre = ((part[0] + part[2]) / 2, (part[1] + part[3]) / 2)
            best = max(best, (nearest(*centre, candidates), centre), key=lambda found: found[0])
            if upper > best[0] + tolerance:
                kept = [tie for tie in candidates if boxes_apart(part, tie) <= upper]
                heapq.heappush(queue, (-upper, pieces, part, kept))
            pieces += 1
        if pieces > PIECES_LIMIT:
            raise Unusable(f"the LU.b distance did not settle within {PIECES_LIMIT} pieces")
    return best


# LU.b

def check_cell(argument, pairs):
    layout, top = read_layout(argument)
    cell = top.name
    dbu = layout.dbu
    layers = {name: region(layout, top, pair) for name, pair in pairs.items()}

    n_plus = (layers["diffusion"] - layers["p_implant"] - layers["nwell"]).merged()
    p_plus = ((layers["diffusion"] & layers["p_implant"]) - layers["nwell"]).merged()
    ties = boxes_of(p_plus.interacting(layers["contact"]), f"{cell}: a substrate tie", dbu)
    tolerance = TOLERANCE_NM * 0.001 / dbu
    areas = [boxes_of(db.Region(polygon), f"{cell}: N+ Activ", dbu) for polygon in n_plus.each()]

    def where(point):
        return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um"

    violations = []
    worst = None
    for boxes in areas:
        if not ties:
            centre = ((boxes[0][0] + boxes[0][2]) / 2, (boxes[0][1] + boxes[0][3]) / 2)
            violations.append(f"LU.b: {cell}: N+ Activ at {where(centre)} with no substrate tie in the cell")
            continue
        distance, point = farthest(boxes, ties, tolerance)
        distance *= dbu
        if worst is None or distance > worst[0]:
            worst = (distance, point)
        if distance > LU_B_UM:
            violations.append(
                f"LU.b: {cell}: N+ Activ at {where(point)} is {distance:.3f} um from the nearest "
                f"substrate tie, over {LU_B_UM:g} um")

    for line in violations:
        print(line)
    verdict = f"{len(violations)} violations" if violations else "clean"
    if worst is None:
        figure = "worst LU.b distance none"
    else:
        figure = f"worst LU.b distance {worst[0]:.3f} um at {where(worst[1])}"
    print(f"sg13g2_rules: {cell}: N+ areas {len(areas)}, tie boxes {len(ties)}, {figure}: {verdict}")
    return not violations


# COMMAND LINE
# Shared with the wide-metal check, which names itself and its layers.

def run_cells(name, check, names):
    parser = argparse.ArgumentParser(prog=f"{name}.py")
    parser.add_argument("--table", type=Path, default=TABLE, help="the layer table, by default the kit's")
    parser.add_argument("gds", nargs="+", help="FILE.gds, or FILE.gds:CELL for a cell other than the only top cell")
    arguments = parser.parse_args()
    try:
        pairs = read_table(arguments.table, names)
    except Unusable as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    status = 0
    for argument in arguments.gds:
        try:
            if not check(argument, pairs):
                status = max(status, 1)
        except Unusable as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 2
        except Exception:
            print(f"{name}: {argument}: the check crashed", file=sys.stderr)
            traceback.print_exc()
            status = 2
    return status


def main():
    return run_cells("sg13g2_rules", check_cell, LAYERS)


if __name__ == "__main__":
    sys.exit(main())
