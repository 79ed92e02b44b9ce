"""Draws the SHERD bitline precharge and equaliser of one column from the sizes file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_WIDTH, CONTACT, CONTACTED, CONTACT_SPACE, CUT, GRID, METAL, NWELL_OVER_P,
    NWELL_OVER_TIE, NWELL_TO_TIE, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE, POLY_TO_ACTIV, POLY_WIDTH, PSD_AREA,
    PSD_OVER_PGATE, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_SPACE, PSD_TO_N_CONTACT, PSD_WIDTH, RAIL,
    RAIL_VIA, TIE_OVER_PSD, Contacted, Gate, on_grid,
)

NAME = "sherd_precharge"

# Column pitch and the tracks that meet the array's
WIDTH = 2890
BL_TRACK = (170, 370)
BLB_TRACK = (2520, 2720)
VDDA_TRACK = (1600, 1800)
# Metal2 the macro may use for per-column data lines
DATA_TRACKS = [(885, 1085), (2010, 2210)]

HALF = CONTACT // 2
M1, M2, M3, M4 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"], METAL["Metal4"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
VIA1_PAD = (VIA1.size + 2 * VIA1.below_end, VIA1.size + 2 * VIA1.below)  # Metal1 under a via, endcaps along x
# Metal1 over a column of contacts takes its endcaps across, so it may stop flush with the end contacts.
STRAP = CONTACT + 2 * CONT.above_end
CONTACT_PITCH = CONTACT + CONTACT_SPACE
POLY_PAD = CONTACT + 2 * POLY_OVER_CONTACT

# Shapes other than the full-width Metal3 and the n-well keep half a space from the side edges.
EDGE_ACTIV = draw.ACTIV_SPACE // 2
EDGE_PSD = PSD_SPACE // 2
EDGE_POLY = POLY_SPACE // 2
EDGE_M1 = M1.space // 2
EDGE_M2 = M2.space // 2

# The n-well tie is butted to CHARGE0's source, which it reaches through the silicide and which has no
# contact of its own. The n+ part is the longer of the kit's abutted-tie extension and its contact.
TAP = max(TIE_OVER_PSD, PSD_TO_N_CONTACT + CONTACT + ACTIV_OVER_CONTACT)

# Substrate tie: one contact in p+ that meets the diffusion area, and pSD that meets the implant area
TIE_HEIGHT = CONTACTED
TIE_WIDTH = on_grid(math.ceil(draw.ACTIV_AREA / TIE_HEIGHT))
TIE_PSD_HEIGHT = max(PSD_WIDTH, TIE_HEIGHT + 2 * PSD_OVER_P_IN_PWELL)
TIE_PSD_WIDTH = max(TIE_WIDTH + 2 * PSD_OVER_P_IN_PWELL, on_grid(math.ceil(PSD_AREA / TIE_PSD_HEIGHT)))


def gate(device, name):
    if device.fingers != 1:
        raise SystemExit(f"precharge.{name}: the precharge draws one finger, not {device.fingers}")
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % (2 * GRID) or l % (2 * GRID):
        raise SystemExit(f"precharge.{name}: w and l must be multiples of {2 * GRID} nm")
    if w < ACTIV_WIDTH or l < POLY_WIDTH:
        raise SystemExit(f"precharge.{name}: w must be at least {ACTIV_WIDTH / 1000:g} um and l at least {POLY_WIDTH / 1000:g} um")
    return Gate(w, l)


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


def contact_rows(centre, width):
    """Contact centres across a contacted region of the given width, as many as fit."""
    count = 1 + max(0, width - CONTACTED) // CONTACT_PITCH
    return [centre + (2 * index - count + 1) * CONTACT_PITCH // 2 for index in range(count)]


@dataclass
class Cell:
    """Positions of the precharge in nm.

    One PMOS strip runs along x: the n-well tie, CHARGE0's source, CHARGE0, BL, EQUALISE, BLB, CHARGE1
    and CHARGE1's source. BL and BLB drop on Metal1 to routes out to their tracks, the two VDDA ends rise
    to a Metal1 bar, and the gates meet on a poly bar below the strip that drops to the PRE_N contact.
    The substrate tie sits on the VSS rail at the bottom edge."""
    charge: Gate
    equalise: Gate

    def __post_init__(self):
        charge, equalise = self.charge, self.equalise
        strip = draw.plan(0, [Contacted(), charge, Contacted(), equalise, Contacted(), charge, Contacted()])

        # along x: the tie needs its well enclosure from the left edge, the far end its pSD margin
        lowest = NWELL_OVER_TIE + TAP + PSD_OVER_PGATE - strip.gates[0][0]
        highest = WIDTH - EDGE_PSD - PSD_OVER_P_IN_NWELL - strip.bounds[-1]
        if lowest > highest:
            raise SystemExit(f"precharge.charge, precharge.equalise: with l = {charge.l / 1000:g} and {equalise.l / 1000:g} um "
                             f"the strip is {(lowest - highest) / 1000:g} um too long for the {WIDTH / 1000:g} um column")
        self.x_pre = WIDTH // 2
        centred = self.x_pre - sum(strip.gates[1]) // 2
        shift = min(max(centred, lowest), highest)
        self.gates = [(start + shift, end + shift) for start, end in strip.gates]
        self.contacts = [x + shift for x in strip.contacts]
        self.bounds = [x + shift for x in strip.bounds]
        self.widths = strip.widths
        self.psd_left = self.gates[0][0] - PSD_OVER_PGATE
        self.tap_left = self.psd_left - TAP
        self.x_tap = self.psd_left - PSD_TO_N_CONTACT - HALF
        self.psd_right = self.bounds[-1] + PSD_OVER_P_IN_NWELL
        self.x_bl, self.x_blb, self.x_vdda = self.contacts[1], self.contacts[2], self.contacts[3]

        # substrate tie and its VSS stack beside it, under the bottom rail
        self.tie_psd = draw.Box(EDGE_PSD, EDGE_PSD, EDGE_PSD + TIE_PSD_WIDTH, EDGE_PSD + TIE_PSD_HEIGHT)
        left, bottom = self.tie_psd.left + PSD_OVER_P_IN_PWELL, self.tie_psd.bottom + PSD_OVER_P_IN_PWELL
        self.tie = draw.Box(left, bottom, left + TIE_WIDTH, bottom + TIE_HEIGHT)
        self.tie_contact = (self.tie.right - ACTIV_OVER_CONTACT - HALF, bottom + TIE_HEIGHT // 2)
        # Via1 and Via2 stack on the rail beside the contact, under Metal2 that stops short of the data track.
        m2_right = DATA_TRACKS[0][0] - M2.space
        self.vss_m2 = draw.Box(EDGE_M2, EDGE_M2, m2_right, EDGE_M2 + ceil_div(M2.area, m2_right - EDGE_M2))
        self.x_vss = on_grid(max(EDGE_M2 + VIA2.size // 2 + VIA2.below_end, EDGE_M1 + VIA1_PAD[0] // 2))
        if (self.tie_contact[0] - self.x_vss < HALF + VIA1.size // 2
                or self.vss_m2.top < RAIL_VIA + VIA2.size // 2 + VIA2.below):
            raise SystemExit("precharge: no room for the VSS via stack beside the substrate tie")
        self.vss_m1 = draw.Box(self.x_vss - VIA1_PAD[0] // 2, RAIL_VIA - VIA1_PAD[1] // 2,
                               self.tie_contact[0] + HALF + CONT.above_end, self.tie_contact[1] + HALF)

        # PRE_N: poly contact and Via1 stacked low in the middle, Metal2 up to its Metal3 line
        self.y_pre_line = RAIL + M3.space + M3.width // 2
        self.y_pre = max(EDGE_POLY + POLY_PAD // 2, EDGE_M2 + VIA1.size // 2 + VIA1.above)
        self.pre_m1 = draw.Box(self.x_pre - ceil_div(M1.area, VIA1_PAD[1]) // 2, self.y_pre - VIA1_PAD[1] // 2,
                               self.x_pre + ceil_div(M1.area, VIA1_PAD[1]) // 2, self.y_pre + VIA1_PAD[1] // 2)
        m2_half = VIA1.size // 2 + VIA1.above_end
        self.pre_m2 = draw.Box(self.x_pre - m2_half, self.y_pre - VIA1.size // 2 - VIA1.above,
                               self.x_pre + m2_half, self.y_pre_line + VIA2.size // 2 + VIA2.below)
        if self.pre_m2.left < DATA_TRACKS[0][1] + M2.space or self.pre_m2.right > DATA_TRACKS[1][0] - M2.space:
            raise SystemExit("precharge: the PRE_N Metal2 runs into a data track")

        # BL and BLB routes, clear of the VSS and PRE_N stacks below them
        self.y_route = max(self.vss_m2.top + M2.space + VIA1.size // 2 + VIA1.above_end,
                           self.vss_m1.top + M1.space + VIA1_PAD[1] // 2,
                           self.pre_m1.top + M1.space + VIA1_PAD[1] // 2)
        route_top = self.y_route + VIA1_PAD[1] // 2

        # the strip's centre line y0, above the substrate tie and the routes
        wide = max(self.widths)
        gate_w = max(charge.w, equalise.w)
        up_low = min(contact_rows(0, self.widths[index])[0] for index in (0, 6)) - HALF  # straps that go up
        self.y0 = on_grid(max(
            self.tie.top + NWELL_TO_TIE + NWELL_OVER_P + wide // 2,
            route_top + M1.space - up_low,
        ))
        self.activ_low, self.activ_high = self.y0 - wide // 2, self.y0 + wide // 2
        self.gate_high = self.y0 + gate_w // 2
        self.well_bottom = self.activ_low - NWELL_OVER_P
        psd_reach = max(wide // 2 + PSD_OVER_P_IN_NWELL, gate_w // 2 + PSD_OVER_PGATE)
        self.psd_low, self.psd_high = self.y0 - psd_reach, self.y0 + psd_reach
        # The strip's pSD comes closer to the tie's than their space, so a neck joins the two.
        self.psd_neck = draw.Box(self.psd_left, self.tie_psd.bottom, self.psd_left + PSD_WIDTH, self.psd_low)
        if self.psd_neck.left >= self.tie_psd.right:
            raise SystemExit("precharge: the strip's pSD misses the substrate tie's")
        self.bar_top = self.activ_low - POLY_TO_ACTIV
        self.bar_bottom = self.bar_top - POLY_WIDTH

        # VDDA bar above the strip, clear of the BL and BLB straps
        down_top = max(contact_rows(self.y0, self.widths[index])[-1] + HALF for index in (2, 4))
        self.y_bar = down_top + M1.space + VIA1_PAD[1] // 2
        self.height = on_grid(max(
            self.y_bar + VIA1_PAD[1] // 2 + EDGE_M1,
            self.psd_high + EDGE_PSD,
            self.gate_high + POLY_ENDCAP + EDGE_POLY,
            self.activ_high + EDGE_ACTIV,
            self.y_pre_line + M3.width // 2 + M3.space + RAIL,
        ))
        # The VDDA track runs on down over the strip until it meets the Metal2 area rule.
        self.vdda_low = min(self.y_bar - VIA1.size // 2 - VIA1.above_end, self.height - ceil_div(M2.area, M2.width))
        if self.vdda_low < self.pre_m2.top + M2.space:
            raise SystemExit("precharge: the VDDA track runs into the PRE_N Metal2")

    @property
    def area(self):
        return WIDTH * self.height / 1e6


def astuple(box):
    return box.left, box.bottom, box.right, box.top


def strap(canvas, x, low, high):
    """Metal1 over a column of contacts, its endcaps across."""
    canvas.rect("Metal1", x - STRAP // 2, low, x + STRAP // 2, high)


def contacts(canvas, x, rows):
    for y in rows:
        draw.contact(canvas, x, y)


def build(charge, equalise):
    cell = Cell(gate(charge, "charge"), gate(equalise, "equalise"))
    canvas = draw.Canvas(NAME)
    width, height, y0 = WIDTH, cell.height, cell.y0

    # PMOS strip: the n+ tie, CHARGE0's source, then the gates and contacted regions
    low, high = draw.across(y0, cell.widths[0], "centre")
    canvas.rect("Activ", cell.tap_left, low, cell.bounds[1], high)
    for index in range(1, len(cell.widths)):
        low, high = draw.across(y0, cell.widths[index], "centre")
        canvas.rect("Activ", cell.bounds[index], low, cell.bounds[index + 1], high)
    tap_rows = contact_rows(y0, cell.widths[0])
    contacts(canvas, cell.x_tap, tap_rows)
    rows = {index: contact_rows(y0, cell.widths[index]) for index in (2, 4, 6)}
    for index, x in zip((2, 4, 6), (cell.x_bl, cell.x_blb, cell.x_vdda)):
        contacts(canvas, x, rows[index])
    canvas.rect("pSD", cell.psd_left, cell.psd_low, cell.psd_right, cell.psd_high)
    canvas.rect("NWell", 0, cell.well_bottom, width, height)

    # gates down to a poly bar, and a stub to the PRE_N contact
    for (start, end), device in zip(cell.gates, (cell.charge, cell.equalise, cell.charge)):
        canvas.rect("GatPoly", start, cell.bar_bottom, end, draw.across(y0, device.w, "centre")[1] + POLY_ENDCAP)
    stub = POLY_WIDTH // 2
    canvas.rect("GatPoly", min(cell.gates[0][0], cell.x_pre - stub), cell.bar_bottom,
                max(cell.gates[-1][1], cell.x_pre + stub), cell.bar_top)
    canvas.rect("GatPoly", cell.x_pre - stub, cell.y_pre, cell.x_pre + stub, cell.bar_bottom)
    draw.square(canvas, "GatPoly", cell.x_pre, cell.y_pre, POLY_PAD)
    draw.contact(canvas, cell.x_pre, cell.y_pre)
    canvas.rect("Metal1", *astuple(cell.pre_m1))
    draw.square(canvas, "Via1", cell.x_pre, cell.y_pre, VIA1.size)
    canvas.rect("Metal2", *astuple(cell.pre_m2))
    draw.square(canvas, "Via2", cell.x_pre, cell.y_pre_line, VIA2.size)
    canvas.rect("Metal3", 0, cell.y_pre_line - M3.width // 2, width, cell.y_pre_line + M3.width // 2)

    # BL and BLB: straps down to routes that run out to their tracks
    route_low, route_high = cell.y_route - VIA1_PAD[1] // 2, cell.y_route + VIA1_PAD[1] // 2
    for x, track, index in ((cell.x_bl, BL_TRACK, 2), (cell.x_blb, BLB_TRACK, 4)):
        middle = sum(track) // 2
        strap(canvas, x, route_low, rows[index][-1] + HALF)
        outer = middle - VIA1_PAD[0] // 2 if middle < x else middle + VIA1_PAD[0] // 2
        inner = x + STRAP // 2 if middle < x else x - STRAP // 2
        canvas.rect("Metal1", outer, route_low, inner, route_high)
        draw.square(canvas, "Via1", middle, cell.y_route, VIA1.size)
        canvas.rect("Metal2", track[0], cell.y_route - VIA1.size // 2 - VIA1.above_end, track[1], height)

    # VDDA: the tie and CHARGE1's source up to a bar, and the bar to its track
    bar_low, bar_high = cell.y_bar - VIA1_PAD[1] // 2, cell.y_bar + VIA1_PAD[1] // 2
    strap(canvas, cell.x_tap, tap_rows[0] - HALF, bar_high)
    strap(canvas, cell.x_vdda, rows[6][0] - HALF, bar_high)
    canvas.rect("Metal1", cell.x_tap - STRAP // 2, bar_low, cell.x_vdda + STRAP // 2, bar_high)
    x_track = sum(VDDA_TRACK) // 2
    draw.square(canvas, "Via1", x_track, cell.y_bar, VIA1.size)
    canvas.rect("Metal2", VDDA_TRACK[0], cell.vdda_low, VDDA_TRACK[1], height)

    # substrate tie and its stack to the bottom rail
    canvas.rect("Activ", *astuple(cell.tie))
    canvas.rect("pSD", *astuple(cell.tie_psd))
    if cell.psd_low - cell.tie_psd.top < PSD_SPACE:
        canvas.rect("pSD", *astuple(cell.psd_neck))
    draw.contact(canvas, *cell.tie_contact)
    canvas.rect("Metal1", *astuple(cell.vss_m1))
    draw.square(canvas, "Via1", cell.x_vss, RAIL_VIA, VIA1.size)
    canvas.rect("Metal2", *astuple(cell.vss_m2))
    draw.square(canvas, "Via2", cell.x_vss, RAIL_VIA, VIA2.size)

    # VSS rails, joined by a Metal4 strap over the middle as in the bitcell
    middle = width // 2
    draw.vss_rails(canvas, width, height, strap=middle)

    # ports
    draw.label(canvas, "Metal2", "BL", sum(BL_TRACK) // 2, cell.y_route)
    draw.label(canvas, "Metal2", "BLB", sum(BLB_TRACK) // 2, cell.y_route)
    draw.label(canvas, "Metal2", "VDDA", x_track, cell.y_bar)
    draw.label(canvas, "Metal3", "PRE_N", cell.x_pre, cell.y_pre_line)
    draw.label(canvas, "Metal3", "VSS", middle, RAIL_VIA)

    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, cell


def main(argv=None):
    draw.command(NAME, "precharge", build, __doc__, argv)


if __name__ == "__main__":
    main()
