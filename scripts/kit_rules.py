#!/usr/bin/env python3
"""Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.

usage: scripts/kit_rules.py GDS [CELL]

Layers are derived as the kit's KLayout deck derives them. Exit status is 0
when clean, 1 on any violation and 2 when the GDS cannot be judged.
"""

import math
import pathlib
import sys

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# every drawn core has transistors wired on Metal1
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

TIE_DISTANCE = 20.0

# rule, layer, wider than, parallel run above, least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


class Violation:
    def __init__(self, rule, value, x, y, text):
        self.rule, self.value, self.x, self.y, self.text = rule, value, x, y, text

    def line(self):
        return f"{self.rule}: {self.text}"


def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} of {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(value, layout):
    return int(round(value / layout.dbu))


# LU.b

def disk(radius):
    # corners on the circle, so the polygon lies inside the true radius
    corners = 64
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                                round(radius * math.sin(2 * math.pi * k / corners))) for k in range(corners)])


def tie_segments(ties, layout):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(edges, dtype=float) * layout.dbu


def nearest(points, segments):
    distances = np.empty(len(points))
    start, end = segments[:, :2], segments[:, 2:]
    along = end - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-30)
    for first in range(0, len(points), 500):
        chunk = points[first:first + 500, None, :]
        share = np.clip(((chunk - start) * along).sum(axis=2) / length, 0, 1)
        foot = start + share[..., None] * along
        distances[first:first + 500] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return distances


def sample_points(polygon, layout, step_um=0.25, most=4000):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    step = um(step_um, layout)
    while (box.width() / step + 1) * (box.height() / step + 1) > most:
        step *= 2
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return np.array(points, dtype=float) * layout.dbu


def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)

    # pwell, N+ Activ and the ptap as in the kit deck
    pwell = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - nwell
    pwell -= digisub - digisub.sized(-1)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    nact_fet = nactiv & pwell
    ties = (activ & psd) & pwell

    if nact_fet.is_empty():
        return []
    if ties.is_empty():
        box = nact_fet.bbox()
        return [Violation("LU.b", math.inf, box.center().x * layout.dbu, box.center().y * layout.dbu,
                          f"N+ Activ at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f}) um "
                          "has no substrate tie in the cell")]

    reach = db.Region()
    for part in ties.decompose_convex_to_region().each():
        reach.insert(part.minkowski_sum(disk(um(TIE_DISTANCE, layout)), False))
    reach.merge()
    segments = tie_segments(ties, layout)

    violations = []
    for piece in (nact_fet - reach).each():
        points = sample_points(piece, layout)
        distances = nearest(points, segments)
        worst = int(np.argmax(distances))
        if distances[worst] > TIE_DISTANCE:
            x, y = points[worst]
            violations.append(Violation("LU.b", float(distances[worst]), x, y,
                                        f"N+ Activ at ({x:.2f}, {y:.2f}) um is {distances[worst]:.2f} um "
                                        f"from the nearest substrate tie (at most {TIE_DISTANCE:g} um)"))
    return violations


# wide-line spacing

def spacing(layout, top, rule, layer_name, width, run, space, metal):
    wide = metal
    if rule == "TM2.bR":
        wide = metal - region(layout, top, IND)
    half = um(width / 2, layout)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # the kit deck's sep is shielded, which hides two wide lines facing each other; measure unshielded
    pairs = metal.separation_check(wide, um(space, layout), False, db.Metrics.Euclidian, None,
                                   um(run, layout) + 1, None, False)
    seen, violations = set(), []
    for pair in pairs.each():
        first, second = sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                                (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)])
        key = (tuple(sorted([first[:2], first[2:]])), tuple(sorted([second[:2], second[2:]])))
        key = tuple(sorted(key))
        if key in seen:
            continue
        seen.add(key)
        distance = pair.distance() * layout.dbu
        center = pair.bbox().center()
        x, y = center.x * layout.dbu, center.y * layout.dbu
        overlap = min(pair.first.length(), pair.second.length()) * layout.dbu
        violations.append(Violation(rule, distance, x, y,
                                    f"{layer_name} space {distance:.3f} um at ({x:.2f}, {y:.2f}) um beside a line wider "
                                    f"than {width:g} um over a run of {overlap:.2f} um (at least {space:g} um)"))
    return violations


def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    for name, layer in REQUIRED.items():
        if region(layout, top, layer).is_empty():
            raise LayoutError(f"{name} ({layer[0]}/{layer[1]}) is absent from {top.name}")

    violations = latchup(layout, top)
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    for rule, layer_name, width, run, space in SPACING:
        violations += spacing(layout, top, rule, layer_name, width, run, space, metals[layer_name])
    return top.name, violations


def worst_lines(violations):
    lines = []
    for rule in dict.fromkeys(violation.rule for violation in violations):
        found = [violation for violation in violations if violation.rule == rule]
        if rule == "LU.b":
            worst = max(found, key=lambda violation: violation.value)
            lines.append(f"worst {rule}: {worst.value:.2f} um from a tie at ({worst.x:.2f}, {worst.y:.2f}) um")
        else:
            worst = min(found, key=lambda violation: violation.value)
            lines.append(f"worst {rule}: {worst.value:.3f} um space at ({worst.x:.2f}, {worst.y:.2f}) um")
    return lines


def main(argv):
    if not 1 <= len(argv) <= 2:
        print("usage: kit_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        cell, violations = check(*argv)
    except LayoutError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        print("kit rules: not judged")
        return 2
    print(f"kit rules on {cell} of {argv[0]}")
    for violation in violations:
        print(violation.line())
    for line in worst_lines(violations):
        print(line)
    if violations:
        print(f"kit rules: {len(violations)} violations")
        return 1
    print("kit rules: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
