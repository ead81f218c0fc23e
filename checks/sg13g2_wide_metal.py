#!/usr/bin/env python3
import sys

import klayout.db as db

from sg13g2_rules import read_layout, region, run_cells

# Rule, layer, the width that a line must exceed, the run that the two
# lines must exceed side by side, and the least space, all in um, from the
# SG13G2 Process Layout Rules, 5.16 Metal1 and 5.17 Metal(n).
RULES = (
    ("M1.e", "metal1", 0.30, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.60),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.60),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.60),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.60),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.60),
)
LAYERS = tuple(sorted({layer for _, layer, _, _, _ in RULES}))
SEARCH_UM = 1.0


# PAIRS BESIDE A WIDE LINE
# The wide part of a layer is what survives shrinking and growing by half
# the width, so a line exactly as wide as the rule's width is not wide.
# Shielding is off, since the edges of a wide line lie on those of its wide
# part, and with shielding on they hide two wide lines from each other.

def run_of(pair):
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = (dx * dx + dy * dy) ** 0.5
    ends = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


# Returns None where the layer holds no wide line.
def pairs_beside_wide(metal, width, run, window):
    half = width // 2
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None
    found = wide.separation_check(metal, window, False, db.Metrics.Projection, None, run + 1, None, False)
    # Two wide lines give each pair twice, once from each side.
    pairs = {}
    for pair in found.each():
        pairs.setdefault(tuple(sorted((edge_key(pair.first), edge_key(pair.second)))), pair)
    return list(pairs.values())


def check_cell(argument, pairs):
    layout, top = read_layout(argument)
    cell = top.name
    dbu = layout.dbu

    def nm(um):
        return int(round(um / dbu))

    def where(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"

    violations = []
    figures = []
    for rule, layer, width, run, space in RULES:
        metal = region(layout, top, pairs[layer])
        near = pairs_beside_wide(metal, nm(width), nm(run), nm(space + SEARCH_UM))
        if near is None:
            continue
        least = None
        for pair in sorted(near, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y)):
            distance = pair.distance() * dbu
            centre = pair.bbox().center()
            if least is None:
                least = (distance, centre)
            if pair.distance() < nm(space):
                violations.append(
                    f"{rule}: {cell}: {layer} at {where(centre)} is {distance:.3f} um from a line wider than "
                    f"{width:g} um over a run of {run_of(pair) * dbu:.3f} um, under {space:g} um")
        if least is None:
            figures.append(f"{rule} none closer than {space + SEARCH_UM:g} um over more than {run:g} um")
        else:
            figures.append(f"{rule} {least[0]:.3f} um at {where(least[1])}")

    for line in violations:
        print(line)
    verdict = f"{len(violations)} violations" if violations else "clean"
    figure = ", ".join(figures) if figures else "no wide line"
    print(f"sg13g2_wide_metal: {cell}: {figure}: {verdict}")
    return not violations


def main():
    return run_cells("sg13g2_wide_metal", check_cell, LAYERS)


if __name__ == "__main__":
    sys.exit(main())
