import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
TIE_LIMIT_UM = 20.0

# grid on which N+ areas are sampled, fine enough to place a 20 um distance within 0.05 um
SAMPLE_UM = 0.05
# wide-line pairs are looked for this far beyond each rule's space, so a margin is printed even when it is met
REACH_UM = 1.0
WINDOW_UM = 25.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


WIDE_RULES = [WideRule("M1.e", (8, 0), 0.3, 1.0, 0.22), WideRule("M1.f", (8, 0), 10.0, 10.0, 0.6)]
for metal, layer in (("2", (10, 0)), ("3", (30, 0)), ("4", (50, 0)), ("5", (67, 0))):
    WIDE_RULES += [WideRule(f"M{metal}.e", layer, 0.39, 1.0, 0.24), WideRule(f"M{metal}.f", layer, 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


class RuleError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise RuleError(f"{path} holds no shapes")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def samples(area, dbu):
    """Points on a grid inside every piece of a region, plus each piece's corners, in um."""
    step = SAMPLE_UM / dbu
    points = []
    for polygon in area.each():
        for piece in polygon.decompose_convex():
            corners = np.array([(point.x, point.y) for point in piece.each_point()], dtype=float)
            box = piece.bbox()
            xs = np.append(np.arange(box.left, box.right, step), box.right)
            ys = np.append(np.arange(box.bottom, box.top, step), box.top)
            grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)

            # convex piece: inside where no edge has the point on its outer side
            starts, ends = corners, np.roll(corners, -1, axis=0)
            cross = ((ends[:, 0] - starts[:, 0])[None, :] * (grid[:, 1:2] - starts[:, 1][None, :])
                     - (ends[:, 1] - starts[:, 1])[None, :] * (grid[:, 0:1] - starts[:, 0][None, :]))
            inside = np.all(cross >= -1e-9, axis=1) | np.all(cross <= 1e-9, axis=1)
            points += [grid[inside], corners]
    return np.concatenate(points) * dbu if points else np.zeros((0, 2))


def segments(area, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in area.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest(points, edges):
    """Distance from each point to the nearest of the edges."""
    chunk = max(1, 2_000_000 // max(len(edges), 1))
    start, end = edges[:, :2], edges[:, 2:]
    direction = end - start
    length = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    found = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        share = np.clip(((block - start) * direction).sum(axis=2) / length, 0.0, 1.0)
        closest = start + share[..., None] * direction
        found[first:first + chunk] = np.sqrt(((block - closest) ** 2).sum(axis=2)).min(axis=1)
    return found


def tie_distance(layout, top):
    """The largest distance from any part of an N+ area outside a well to a substrate tie, in um (LU.b),
    or None where the cell holds no such area."""
    activ = region(layout, top, ACTIV)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - outside
    ties = (activ & region(layout, top, PSD)) - outside
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")

    # n+ and tie Activ are disjoint by their definitions, so the nearest tie edge gives the distance
    # ties within WINDOW_UM of a piece give its exact distance whenever that distance is below WINDOW_UM
    window = int(round(WINDOW_UM / layout.dbu))
    everywhere = segments(ties, layout.dbu)
    largest = 0.0
    for polygon in nplus.each():
        points = samples(db.Region(polygon), layout.dbu)
        nearby = ties.interacting(db.Region(polygon.bbox().enlarged(window, window)))
        found = nearest(points, segments(nearby, layout.dbu)).max() if not nearby.is_empty() else float("inf")
        if found > WINDOW_UM:
            found = nearest(points, everywhere).max()
        largest = max(largest, float(found))
    return largest


def wide_margins(layout, top):
    """For each wide-line rule, the smallest space beside a wide line less the rule's space, in um."""
    margins = {}
    for rule in WIDE_RULES:
        metal = region(layout, top, rule.layer)
        half = int(round(rule.width / 2 / layout.dbu))
        # square corners, so a regrown line keeps its whole length
        wide = metal.sized(-half, -half, 4).sized(half, half, 4)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, int(round((rule.space + REACH_UM) / layout.dbu)),
                                       min_projection=int(round(rule.run / layout.dbu)) + 1,
                                       # a wide line is in both inputs, and would shield itself
                                       shielded=False)
        distances = [pair.distance() * layout.dbu for pair in pairs.each()]
        if distances:
            margins[rule.name] = min(distances) - rule.space
    return margins


def measure(path):
    layout, top = read(path)
    return top.name, tie_distance(layout, top), wide_margins(layout, top)


def main(paths):
    if not paths:
        print("error: rules: no GDS named", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, distance, margins = measure(path)
        except RuleError as error:
            print(f"error: rules: {error}", file=sys.stderr)
            failed = True
            continue

        if distance is None:
            print(f"{name}: LU.b: the cell holds no N+ area outside a well")
        else:
            verdict = "met" if distance <= TIE_LIMIT_UM else "VIOLATED"
            print(f"{name}: LU.b largest distance from N+ to a substrate tie {distance:.2f} um, "
                  f"limit {TIE_LIMIT_UM:g} um, {verdict}")
            failed |= distance > TIE_LIMIT_UM
        if not margins:
            print(f"{name}: wide-line spacing: no wide line has a neighbour within {REACH_UM:g} um of its space")
            continue
        rule = min(margins, key=margins.get)
        verdict = "met" if margins[rule] >= 0 else "VIOLATED"
        print(f"{name}: wide-line spacing smallest margin {margins[rule]:+.3f} um ({rule}), {verdict}")
        failed |= margins[rule] < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
