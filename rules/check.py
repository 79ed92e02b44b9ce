"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files, as our specification reads them."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-metal rules: layer, name, keys of the space, width and run in the kit's rule file
WIDE_RULES = [
    ("Metal1", "M1.e", "M1_e", "M1_e_w", "M1_e_cr"),
    ("Metal1", "M1.f", "M1_f", "M1_f_w", "M1_f_cr"),
    *[(f"Metal{n}", f"M{n}.{rule}", f"Mn_{rule}", f"Mn_{rule}_w", f"Mn_{rule}_cr") for n in range(2, 6) for rule in "ef"],
    ("TopMetal2", "TM2.bR", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]
LATCHUP_KEY = "LU_b"
GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_POINTS = 360


class CannotDecide(Exception):
    pass


@dataclass
class Violation:
    rule: str
    box: db.DBox
    text: str

    def __str__(self):
        return f"{self.rule}  {um_box(self.box)}  {self.text}"


def um(value):
    return f"{value:.3f}"


def um_box(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


# Rule values

def rule_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotDecide("PDK_ROOT is not set, so the kit's rule values cannot be read")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def rule_values(path=None):
    path = Path(path) if path else rule_file()
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise CannotDecide(f"the kit's rule file {path} is missing") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CannotDecide(f"the kit's rule file {path} cannot be read ({error!r})") from None
    keys = [LATCHUP_KEY] + [key for *_, space, width, run in WIDE_RULES for key in (space, width, run)]
    values = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CannotDecide(f"the kit's rule file {path} has no positive value for {key}")
        values[key] = float(value)
    return values


def to_dbu(value, dbu, name):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CannotDecide(f"{name} = {value} um is not a whole number of database units ({dbu} um)")
    return round(steps)


# Layout

def read_top(path):
    path = Path(path)
    if not path.exists():
        raise CannotDecide(f"{path} does not exist")
    if not path.is_file():
        raise CannotDecide(f"{path} is not a file")
    if path.stat().st_size == 0:
        raise CannotDecide(f"{path} is empty")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CannotDecide(f"{path} does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CannotDecide(f"{path} cannot be read as GDS ({error})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotDecide(f"{path} must have exactly one top cell, and it has {len(tops)} ({names})")
    top = tops[0]
    if top.dbbox().empty():
        raise CannotDecide(f"{path} holds no shapes under its top cell {top.name}")
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(db.LayerInfo(*pair))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# LU.b

def circle(radius):
    # The ties are grown by a 360-gon whose corners lie 2 dbu inside the circle, so the grown ties stay inside
    # the true 20 um reach and no part farther than 20 um passes. With the kit's 1 nm dbu we can flag parts up
    # to 3.5 nm nearer than 20 um (0.8 nm from the facets, 0.7 nm from rounding the corners and 2 nm kept for
    # the rounding of the booleans).
    inner = radius - 2
    return db.Polygon([
        db.Point(round(inner * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(inner * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def far_from_ties(n_plus, ties, limit):
    """The parts of n_plus farther than limit (in dbu) from every tie."""
    if ties.is_empty():
        return n_plus.merged()
    return (n_plus - ties.minkowski_sum(circle(limit))).merged()


def latchup(layout, top, values):
    dbu = layout.dbu
    limit = values[LATCHUP_KEY]
    activ, psd, nwell, nsd_block, pwell_block = (
        region(layout, top, pair) for pair in (ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK))
    # as in the kit, nSD:block keeps Activ from being N+, and p+ over PWell:block ties nothing
    n_plus = ((activ - psd - nsd_block) - nwell).merged()
    ties = ((activ & psd) - nwell - pwell_block).merged()
    summary = f"LU.b: {n_plus.count()} N+ areas, {ties.count()} substrate ties"
    if n_plus.is_empty():
        return [], summary, 0

    far = far_from_ties(n_plus, ties, to_dbu(limit, dbu, LATCHUP_KEY))
    violations = []
    for part in far.each():
        shape = n_plus.interacting(db.Region(part)).bbox()
        violations.append(Violation(
            "LU.b", part.bbox().to_dtype(dbu),
            f"N+ farther than {limit:g} um from every substrate tie, {part.area() * dbu * dbu:.4g} um2 "
            f"of the N+ area at {um_box(shape.to_dtype(dbu))}",
        ))
    return violations, summary, n_plus.count()


# Wide-metal spacing

def facing(wide, other):
    """The stretch of the wide edge's line that the other edge faces, as (low, high) along that line, and the
    box between the parts of the two that face each other; low == high where they don't face."""
    dx, dy = wide.dx(), wide.dy()
    length = math.hypot(dx, dy)
    ux, uy = dx / length, dy / length
    origin = wide.p1.x * ux + wide.p1.y * uy

    def along(point):
        return (point.x - wide.p1.x) * ux + (point.y - wide.p1.y) * uy

    t1, t2 = along(other.p1), along(other.p2)
    low, high = max(0.0, min(t1, t2)), min(length, max(t1, t2))
    if high <= low:
        return (origin, origin), None

    def on_other(t):
        share = (t - t1) / (t2 - t1)
        return db.DPoint(other.p1.x + share * (other.p2.x - other.p1.x), other.p1.y + share * (other.p2.y - other.p1.y))

    box = db.DBox()
    for point in [db.DPoint(wide.p1.x + t * ux, wide.p1.y + t * uy) for t in (low, high)] + [on_other(low), on_other(high)]:
        box += point
    return (origin + low, origin + high), box


def line_of(edge):
    """The line an edge lies on, with its direction, so that edges of one side of a wide line share it."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    ux, uy = dx / length, dy / length
    return round(ux, 9), round(uy, 9), round(uy * edge.p1.x - ux * edge.p1.y)


def wide_spacing(layout, top, values):
    dbu = layout.dbu
    violations, summaries, shapes = [], [], 0
    for layer, name, space_key, width_key, run_key in WIDE_RULES:
        space, width, run = (values[key] for key in (space_key, width_key, run_key))
        space_dbu, width_dbu, run_dbu = (to_dbu(values[key], dbu, key) for key in (space_key, width_key, run_key))
        if width_dbu % 2:
            raise CannotDecide(f"{width_key} = {width} um cannot be halved on the {dbu} um grid")
        metal = region(layout, top, METALS[layer]).merged()
        if metal.is_empty():
            continue
        shapes += metal.count()
        summaries.append(f"{name}: {metal.count()} {layer} shapes")

        # As in the kit, the wide line is what survives an opening by half the width, the space is Euclidean
        # and the run is the projection of the neighbour onto the wide line's edge, strictly above the limit.
        # The kit measures metal against the wide line in a two-layer check, whose shielding hides two wide
        # lines side by side. We take every pair from a one-layer space check and keep the runs along wide edges.
        # A neighbour whose edge jogs comes in several pairs, each shorter than the run, so the stretches
        # that the pairs face on one wide edge are joined before the run is judged.
        half = width_dbu // 2
        wide_edges = metal.sized(-half).sized(half).edges()
        stretches = {}
        for pair in metal.space_check(space_dbu).each():
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for part in (db.Edges(edge) & wide_edges).each():
                    (low, high), box = facing(part, other)
                    if high > low:
                        stretches.setdefault(line_of(part), []).append((low, high, box, pair.distance()))
        seen = set()
        for pieces in stretches.values():
            pieces.sort(key=lambda piece: piece[0])
            joined = []
            for low, high, box, distance in pieces:
                if joined and low <= joined[-1][1] + 1:
                    last = joined[-1]
                    joined[-1] = (last[0], max(last[1], high), last[2] + box, min(last[3], distance))
                else:
                    joined.append((low, high, db.DBox(box), distance))
            for low, high, box, distance in joined:
                # two wide lines face each other, so each stretch shows up once from either side
                key = (round(box.left), round(box.bottom), round(box.right), round(box.top))
                if high - low <= run_dbu or key in seen:
                    continue
                seen.add(key)
                violations.append(Violation(
                    name, box * dbu,
                    f"{layer} space {um(distance * dbu)} um, below {space:g} um, over a run of {um((high - low) * dbu)} um "
                    f"beside a line wider than {width:g} um",
                ))
    return violations, summaries, shapes


# Files

def check(path, values):
    layout, top = read_top(path)
    lines = [f"{path}: top cell {top.name}"]
    latchup_found, summary, n_plus = latchup(layout, top, values)
    metal_found, metal_summaries, metal_shapes = wide_spacing(layout, top, values)
    if not n_plus and not metal_shapes:
        raise CannotDecide(f"{path} holds no N+ area and no metal that these rules measure")
    lines += [f"  {line}" for line in [summary] + metal_summaries]
    return latchup_found + metal_found, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on GDS files, coordinates in um.")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        values = rule_values()
    except CannotDecide as error:
        print(f"rules: {error}", file=sys.stderr)
        print("RULES CANNOT DECIDE")
        return 2

    failed, undecided = 0, 0
    for path in arguments.gds:
        try:
            violations, lines = check(path, values)
        except CannotDecide as error:
            print(f"{path}: cannot decide: {error}", file=sys.stderr)
            undecided += 1
            continue
        print("\n".join(lines))
        for violation in violations:
            print(f"  {violation}")
        print(f"  {len(violations)} violations" if violations else "  no violations")
        failed += bool(violations)

    if undecided:
        print(f"RULES CANNOT DECIDE on {undecided} of {len(arguments.gds)} files")
        return 2
    if failed:
        print(f"RULES FAIL on {failed} of {len(arguments.gds)} files")
        return 1
    print(f"RULES PASS on {len(arguments.gds)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
