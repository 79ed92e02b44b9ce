"""Layers, rules and device generators for SHERD layouts on IHP SG13G2, in integer nm."""

import argparse
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sherd import sizes

DBU = 0.001
GRID = 5


# Layers

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "prBoundary": (189, 4),
}
TEXT = {name: (LAYERS[name][0], 25) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
PIN = {name: (LAYERS[name][0], 2) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}


# Rules

def rule_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


RULES = json.loads(rule_file().read_text())["drc_rules"]


def nm(microns):
    return round(microns * 1000)


def rule(name):
    """A length rule in nm."""
    return nm(RULES[name])


def area_rule(name):
    """An area rule in nm2."""
    return round(RULES[name] * 1e6)


def on_grid(value):
    return GRID * math.ceil(value / GRID)


CONTACT = rule("Cnt_a")
CONTACT_SPACE = rule("Cnt_b")
ACTIV_OVER_CONTACT = rule("Cnt_c")
POLY_OVER_CONTACT = rule("Cnt_d")
POLY_CONTACT_TO_ACTIV = rule("Cnt_e")
CONTACT_TO_GATE = rule("Cnt_f")
PSD_TO_N_CONTACT = rule("Cnt_g1")
PSD_OVER_P_CONTACT = rule("Cnt_g2")

ACTIV_WIDTH = rule("Act_a")
ACTIV_SPACE = rule("Act_b")
ACTIV_AREA = area_rule("Act_d")

POLY_WIDTH = rule("Gat_a")
POLY_SPACE = rule("Gat_b")
POLY_ENDCAP = rule("Gat_c")
POLY_TO_ACTIV = rule("Gat_d")
POLY_AREA = area_rule("Gat_e")

NWELL_OVER_P = rule("NW_c")
NWELL_TO_N = rule("NW_d")
NWELL_OVER_TIE = rule("NW_e")
NWELL_TO_TIE = rule("NW_f")

PSD_WIDTH = rule("pSD_a")
PSD_SPACE = rule("pSD_b")
PSD_OVER_P_IN_NWELL = rule("pSD_c")
PSD_OVER_P_IN_PWELL = rule("pSD_c1")
PSD_TO_N = rule("pSD_d")
PSD_TO_N_IN_NWELL = rule("pSD_d1")
PSD_OVER_TIE = rule("pSD_e")
TIE_OVER_PSD = rule("pSD_f")
TIE_AREA = area_rule("pSD_g")
PSD_OVER_PGATE = rule("pSD_i")
PSD_TO_NGATE = rule("pSD_j")
PSD_AREA = area_rule("pSD_k")

# The contacted width of diffusion or poly
CONTACTED = CONTACT + 2 * ACTIV_OVER_CONTACT
# A contact beside a narrower gate keeps the wider diffusion around it clear of the gate's poly.
CONTACT_TO_NARROW_GATE = max(CONTACT_TO_GATE, ACTIV_OVER_CONTACT + POLY_TO_ACTIV)


@dataclass(frozen=True)
class Metal:
    name: str
    width: int
    space: int
    area: int


@dataclass(frozen=True)
class Cut:
    name: str
    size: int
    space: int
    below: int  # enclosure by the layer below
    below_end: int  # that layer's endcap enclosure
    above: int
    above_end: int


METALS = [Metal("Metal1", rule("M1_a"), rule("M1_b"), area_rule("M1_d"))]
METALS += [Metal(f"Metal{n}", rule("Mn_a"), rule("Mn_b"), area_rule("Mn_d")) for n in range(2, 6)]
# The json has no endcap rule for a metal over the via below it; the deck's M2.c1 to M5.c1 take the
# same 0.05 um as Vn.c1.
UPPER_ENDCAP = rule("Vn_c1")
CUTS = [Cut("Cont", CONTACT, CONTACT_SPACE, ACTIV_OVER_CONTACT, ACTIV_OVER_CONTACT, 0, rule("M1_c1")),
        Cut("Via1", rule("V1_a"), rule("V1_b"), rule("V1_c"), rule("V1_c1"), rule("Mn_c"), UPPER_ENDCAP)]
CUTS += [Cut(f"Via{n}", rule("Vn_a"), rule("Vn_b"), rule("Vn_c"), rule("Vn_c1"), rule("Mn_c"), UPPER_ENDCAP) for n in range(2, 5)]
METAL = {metal.name: metal for metal in METALS}
CUT = {cut.name: cut for cut in CUTS}


# VSS rails on Metal3 along the top and bottom edges of every cell. Their Via2 sit half a via space from
# the edge, because a mirrored neighbour puts its own in the same place.
RAIL_VIA = CUT["Via2"].space // 2 + CUT["Via2"].size // 2
RAIL = RAIL_VIA + CUT["Via2"].size // 2 + CUT["Via2"].above


# Canvas

class Canvas:
    """One cell of a new layout. Every coordinate is in nm and must lie on the 5 nm grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def rect(self, name, left, bottom, right, top):
        left, right = min(left, right), max(left, right)
        bottom, top = min(bottom, top), max(bottom, top)
        if any(value % GRID for value in (left, bottom, right, top)):
            raise ValueError(f"{name} box ({left}, {bottom}, {right}, {top}) is off the {GRID} nm grid")
        if left == right or bottom == top:
            raise ValueError(f"{name} box ({left}, {bottom}, {right}, {top}) is empty")
        self.shapes(LAYERS[name]).insert(db.Box(left, bottom, right, top))
        return Box(left, bottom, right, top)

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.Text(string, db.Trans(x, y)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            merged = db.Region(shapes).merged()
            if self.layout.get_info(index).datatype in (0, 4) and not merged.is_empty():
                shapes.clear(db.Shapes.SBoxes | db.Shapes.SPolygons)
                shapes.insert(merged)
        self.layout.write(str(path))


class Mirrored:
    """Draws on a canvas through a mirror about the vertical line x = axis / 2."""

    def __init__(self, canvas, axis):
        self.canvas = canvas
        self.axis = axis

    def rect(self, name, left, bottom, right, top):
        return self.canvas.rect(name, self.axis - right, bottom, self.axis - left, top)

    def text(self, layer, string, x, y):
        self.canvas.text(layer, string, self.axis - x, y)


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (self.left + self.right) // 2, (self.bottom + self.top) // 2


def square(canvas, name, x, y, size):
    half = size // 2
    return canvas.rect(name, x - half, y - half, x + half, y + half)


# Contacts and vias

def contact(canvas, x, y):
    return square(canvas, "Cont", x, y, CONTACT)


def pad(canvas, metal, x, y, width, height, area=None):
    """A metal pad centred on (x, y), grown along its longer side to meet the area rule."""
    area = area or METAL[metal].area
    width, height = max(width, METAL[metal].width), max(height, METAL[metal].width)
    if width * height < area:
        if width >= height:
            width = 2 * on_grid(math.ceil(area / height) / 2)
        else:
            height = 2 * on_grid(math.ceil(area / width) / 2)
    return canvas.rect(metal, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def via_stack(canvas, x, y, bottom, top, horizontal=True):
    """Cuts from metal bottom up to metal top at (x, y), with pads on the metals between.

    The pads take the endcap enclosure along one axis and the plain enclosure along the other, so a
    straight wire that runs the same way may end on them."""
    numbers = range(int(bottom[-1]), int(top[-1]))
    for number in numbers:
        cut = CUT[f"Via{number}"]
        square(canvas, cut.name, x, y, cut.size)
        if number > int(bottom[-1]):
            side = cut.size + 2 * max(CUT[f"Via{number - 1}"].above, cut.below)
            end = cut.size + 2 * max(CUT[f"Via{number - 1}"].above_end, cut.below_end)
            pad(canvas, f"Metal{number}", x, y, *((end, side) if horizontal else (side, end)))


# Diffusion chains

@dataclass(frozen=True)
class Gate:
    w: int
    l: int


@dataclass(frozen=True)
class Contacted:
    """A contacted diffusion region; between sets the least distance between the gates on its sides."""
    between: int = 0


@dataclass
class Chain:
    contacts: list  # contact centres along the chain
    gates: list  # (start, end) of each gate along the chain
    widths: list  # width of each piece across the chain
    bounds: list  # where each piece of diffusion starts and ends along the chain


def plan(first, items, before=None, after=None):
    """Where the pieces of a chain lie along it. See chain()."""
    if len(items) % 2 == 0 or any(isinstance(item, Gate) != (index % 2 == 1) for index, item in enumerate(items)):
        raise ValueError("a chain alternates contacted regions and gates, and starts and ends contacted")
    widths = []
    for index, item in enumerate(items):
        beside = [items[n].w for n in (index - 1, index + 1) if 0 <= n < len(items) and isinstance(items[n], Gate)]
        widths.append(item.w if isinstance(item, Gate) else max([CONTACTED, *beside]))

    def gap(region, gate):
        return CONTACT_TO_NARROW_GATE if widths[region] > items[gate].w else CONTACT_TO_GATE

    contacts, gates = [first], []
    for index in range(1, len(items), 2):
        start = contacts[-1] + CONTACT // 2 + gap(index - 1, index)
        if index > 1 and items[index - 1].between:
            start = max(start, gates[-1][1] + items[index - 1].between)
        gates.append((start, start + items[index].l))
        centre = start + items[index].l + gap(index + 1, index) + CONTACT // 2
        if index + 2 < len(items) and items[index + 1].between:
            room = items[index + 1].between - (CONTACT + gap(index + 1, index) + gap(index + 1, index + 2))
            centre += on_grid(max(0, room) / 2)
        contacts.append(centre)

    # A narrow gate's own width runs on past its poly, so the wider diffusion keeps clear of the poly.
    bounds = [first - CONTACT // 2 - (ACTIV_OVER_CONTACT if before is None else before)]
    for index, (start, end) in zip(range(1, len(items), 2), gates):
        bounds.append(start - (POLY_TO_ACTIV if widths[index - 1] > widths[index] else 0))
        bounds.append(end + (POLY_TO_ACTIV if widths[index + 1] > widths[index] else 0))
    bounds.append(contacts[-1] + CONTACT // 2 + (ACTIV_OVER_CONTACT if after is None else after))
    return Chain(contacts, gates, widths, bounds)


def chain(canvas, first, line, items, vertical, align="centre", before=None, after=None):
    """A straight diffusion strip of contacted regions and gates, in turn, with its contacts and gate poly.

    first is the centre of the first contact along the strip and line the centre of the contacts across
    it. Every piece lines up on line ("centre") or on one side ("low", "high"). A contacted region is as
    wide as the widest of CONTACTED and the gates beside it. before and after give how far the diffusion
    runs past the outer contacts (default: the contact enclosure). Gates get plain poly endcaps; the
    caller draws the wiring beyond them."""
    layout = plan(first, items, before, after)
    for index, item in enumerate(items):
        low, high = across(line, layout.widths[index], align)
        canvas.rect("Activ", *orient(vertical, (layout.bounds[index], layout.bounds[index + 1]), (low, high)))
        if isinstance(item, Gate):
            canvas.rect("GatPoly", *orient(vertical, layout.gates[index // 2], (low - POLY_ENDCAP, high + POLY_ENDCAP)))
        else:
            centre = layout.contacts[index // 2]
            contact(canvas, *((line, centre) if vertical else (centre, line)))
    return layout


def across(line, width, align):
    """(low, high) across a chain for a piece of the given width."""
    if align == "low":
        low = line - CONTACT // 2 - ACTIV_OVER_CONTACT
        return low, low + width
    if align == "high":
        high = line + CONTACT // 2 + ACTIV_OVER_CONTACT
        return high - width, high
    low = line - on_grid(width / 2)
    return low, low + width


def orient(vertical, along, crosswise):
    """A box (left, bottom, right, top) from spans along and across a chain."""
    if vertical:
        return crosswise[0], along[0], crosswise[1], along[1]
    return along[0], crosswise[0], along[1], crosswise[1]


# Devices

def mos(canvas, kind, x, y, w, l, fingers=1):
    """A transistor with fingers gates in a row along x and a contact on each source and drain.

    (x, y) is the centre of the leftmost contact. Each region gets one contact under a Metal1 strap,
    and each gate runs on upwards until it meets the poly area rule. A pmos also gets pSD and an n-well
    with the kit's margins."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind is nmos or pmos, not {kind}")
    items = [Contacted()]
    for _ in range(fingers):
        items += [Gate(w, l), Contacted()]
    strip = chain(canvas, x, y, items, vertical=False)
    gate_low, gate_high = across(y, w, "centre")
    poly_top = max(gate_high + POLY_ENDCAP, gate_low - POLY_ENDCAP + on_grid(math.ceil(POLY_AREA / l)))
    for start, end in strip.gates:
        canvas.rect("GatPoly", start, gate_high, end, poly_top)
    for centre in strip.contacts:
        pad(canvas, "Metal1", centre, y, CONTACT, CONTACT + 2 * CUT["Cont"].above_end)
    if kind == "pmos":
        low, high = across(y, max(w, CONTACTED), "centre")
        bottom = min(low - PSD_OVER_P_IN_NWELL, gate_low - PSD_OVER_PGATE)
        top = max(high + PSD_OVER_P_IN_NWELL, gate_high + PSD_OVER_PGATE)
        canvas.rect("pSD", strip.bounds[0] - PSD_OVER_P_IN_NWELL, bottom, strip.bounds[-1] + PSD_OVER_P_IN_NWELL, top)
        canvas.rect("NWell", strip.bounds[0] - NWELL_OVER_P, low - NWELL_OVER_P, strip.bounds[-1] + NWELL_OVER_P, high + NWELL_OVER_P)
    return strip


# Ties

def tie_side():
    """The side of a square tie that holds one contact and meets the diffusion area rule."""
    return max(CONTACTED, on_grid(math.sqrt(ACTIV_AREA)))


def substrate_tie(canvas, x, y):
    """A p+ tie to the substrate centred on (x, y), with its contact and Metal1 pad."""
    side = tie_side()
    square(canvas, "Activ", x, y, side)
    contact(canvas, x, y)
    pad(canvas, "Metal1", x, y, CONTACT, CONTACT + 2 * CUT["Cont"].above_end)
    implant = max(side + 2 * PSD_OVER_P_IN_PWELL, PSD_WIDTH, on_grid(math.sqrt(PSD_AREA)))
    return square(canvas, "pSD", x, y, implant)


def well_tie(canvas, x, y):
    """An n+ tie to the n-well centred on (x, y), with its contact, Metal1 pad and the n-well around it."""
    side = tie_side()
    square(canvas, "Activ", x, y, side)
    contact(canvas, x, y)
    pad(canvas, "Metal1", x, y, CONTACT, CONTACT + 2 * CUT["Cont"].above_end)
    return square(canvas, "NWell", x, y, max(side + 2 * NWELL_OVER_TIE, rule("NW_a")))


def vss_rails(canvas, width, height, strap=None):
    """The two VSS rails across the width, joined by a Metal4 strap centred on x = strap where one is given."""
    canvas.rect("Metal3", 0, 0, width, RAIL)
    canvas.rect("Metal3", 0, height - RAIL, width, height)
    if strap is not None:
        cut = CUT["Via3"]
        half = cut.size // 2 + cut.above_end
        canvas.rect("Metal4", strap - half, 0, strap + half, height)
        for y in (RAIL_VIA, height - RAIL_VIA):
            square(canvas, "Via3", strap, y, cut.size)


# Labels

def label(canvas, metal, text, x, y):
    """A net label on a metal's text purpose, which the extraction reads as a port."""
    canvas.text(TEXT[metal], text, x, y)


# Command line

def command(name, block, build, description, argv=None):
    """Draws cell `name` from the sizes of `block`, in the order of sizes.MODELS, and writes its GDS."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file (default design/sizes.toml)")
    args = parser.parse_args(argv)
    try:
        table = sizes.load(args.sizes)
        devices = [sizes.device(table, block, device) for device in sizes.MODELS[block]]
    except sizes.SizesError as error:
        raise SystemExit(str(error)) from None
    canvas, _ = build(*devices)
    canvas.write(args.out)
    box = canvas.cell.bbox()
    print(f"{name}: {box.width() / 1000:g} x {box.height() / 1000:g} um, "
          f"{box.width() * box.height() / 1e6:.3f} um2 -> {args.out}")
