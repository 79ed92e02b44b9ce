"""Draws the SHERD 6T bitcell from the sizes file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACTED, CONTACT_TO_NARROW_GATE, CUT, GRID, METAL, NWELL_OVER_P,
    NWELL_OVER_TIE, NWELL_TO_N, NWELL_TO_TIE, POLY_CONTACT_TO_ACTIV, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE,
    POLY_TO_ACTIV, PSD_AREA, PSD_OVER_PGATE, PSD_OVER_P_CONTACT, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL,
    PSD_OVER_TIE, PSD_TO_NGATE, PSD_TO_N_CONTACT, PSD_TO_N_IN_NWELL, RAIL_VIA, TIE_OVER_PSD, Gate, on_grid,
)

NAME = "sherd_bitcell"

HALF = CONTACT // 2
POLY_PAD = HALF + POLY_OVER_CONTACT  # half side of the poly around a contact
REGION = HALF + ACTIV_OVER_CONTACT  # half length of a contacted diffusion region along its column
EDGE_CONTACT = draw.CONTACT_SPACE // 2 + HALF  # a contact that the mirrored neighbour repeats across the edge
# Every gate sits this far from the contacts beside it, which keeps a contact region wider than its gate
# clear of the gate's poly.
TO_GATE = HALF + CONTACT_TO_NARROW_GATE
# A poly contact just clear of the diffusion beside it
PAD_CONTACT = REGION + POLY_CONTACT_TO_ACTIV + HALF
M1, M2, M3 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
VIA1_PAD = (VIA1.size + 2 * VIA1.below_end, VIA1.size + 2 * VIA1.below)  # Metal1 under a via, endcaps along x
VSS_PAD = 300  # Metal2 landing of each VSS via stack


def gate(device, name):
    if device.fingers != 1:
        raise SystemExit(f"bitcell.{name}: the bitcell draws one finger, not {device.fingers}")
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % (2 * GRID) or l % GRID:
        raise SystemExit(f"bitcell.{name}: w must be a multiple of {2 * GRID} nm and l of {GRID} nm")
    return Gate(w, l)


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


@dataclass
class Cell:
    """Positions of the thin cell in nm.

    Columns from left to right: NMOS A (BL, AX0, Q, PD0, VSS), PMOS B (Q, PU0, VDD), PMOS C and NMOS D.
    C and D are B and A turned through 180 degrees about (width / 2, y0), where y0 is the row of the
    storage-node contacts. The substrate tie sits above A's VSS source and the n-well tie beside B's VDD
    source, so those two are drawn once, outside the turned half."""
    pd: Gate
    ax: Gate
    pu: Gate

    def __post_init__(self):
        pd, ax, pu = self.pd, self.ax, self.pu

        # across: A's gates line up on its inner edge, and PD0's poly ends half a poly space from the edge
        self.wide_n = max(CONTACTED, pd.w, ax.w)
        self.wide_p = max(CONTACTED, pu.w)
        # AX0's poly runs on to the edge, where it meets the neighbour's, but the lone cell still needs its endcap
        self.a_right = on_grid(max(pd.w + POLY_ENDCAP + POLY_SPACE // 2, ax.w + POLY_ENDCAP, ACTIV_SPACE // 2 + self.wide_n))
        self.a_left = self.a_right - self.wide_n
        self.x_a = self.a_left + self.wide_n // 2
        self.well_left = self.a_right + NWELL_TO_N
        self.b_left = self.well_left + NWELL_OVER_P
        self.b_right = self.b_left + self.wide_p
        self.x_b = self.b_left + self.wide_p // 2

        # n-well tie: an n+ strip butted to B's VDD source, clear of PU0's pSD, with its own contact
        self.tie_n_left = max(self.b_right + PSD_OVER_P_IN_NWELL, self.x_b + pu.w // 2 + PSD_OVER_PGATE)
        self.x_tie_n = self.tie_n_left + PSD_TO_N_CONTACT + HALF
        self.tie_n_right = max(self.x_tie_n + REGION, self.tie_n_left + TIE_OVER_PSD)

        # the word line's poly contact in the A-B gap, its Metal1 clear of the storage node's
        self.wl_m1_top = HALF + M1.space
        self.wl = self.wl_m1_top + VIA1_PAD[1] // 2
        self.wl_m1_bottom = self.wl_m1_top + ceil_div(M1.area, VIA1_PAD[0])
        self.bl_m1_half = VIA1_PAD[1] // 2
        self.x_wl = on_grid(max(self.a_right + POLY_CONTACT_TO_ACTIV + HALF,
                                self.x_a + self.bl_m1_half + M1.space + VIA1_PAD[0] // 2,
                                self.x_a + M2.width // 2 + M2.space + M2.width // 2))
        if self.x_wl + POLY_PAD + POLY_SPACE > self.x_b - POLY_PAD:
            raise SystemExit("bitcell: no room for the word line's poly contact beside the Q gate contact")

        # B to C: the diffusion space, widened where the n-well tie needs more well or where the tie's
        # Metal1 would come near the turned half's word line pad. The width stays a multiple of
        # 10 nm, so that the cell's middle is on the grid.
        strap_end = self.x_tie_n + HALF + CONT.above_end
        self.width = max(self.b_right + ACTIV_SPACE,
                         self.tie_n_right + NWELL_OVER_TIE - NWELL_OVER_P - self.wide_p,
                         strap_end + M1.space + self.x_wl + VIA1_PAD[0] // 2 - self.b_right) + self.b_right
        self.width = 2 * GRID * math.ceil(self.width / (2 * GRID))
        self.c_left = self.width - self.b_right
        self.x_c = self.width - self.x_b
        self.well_right = self.width - self.well_left

        # along: offsets from y0
        self.gate_low = TO_GATE  # near edge of a gate row
        self.vss = TO_GATE + pd.l + TO_GATE
        self.vdd = TO_GATE + pu.l + TO_GATE
        self.bl = TO_GATE + ax.l + TO_GATE
        self.pad = PAD_CONTACT  # the poly contact beside a PMOS column's drain
        pad_top = self.pad + POLY_PAD

        # n-well tie rows: above the gate contact that sits over C, and far enough below the top
        self.tie_n_low = pad_top + POLY_TO_ACTIV
        self.tie_n_mid = self.tie_n_low + ACTIV_OVER_CONTACT + HALF
        self.tie_n_high = self.tie_n_mid + REGION
        self.b_high = max(self.vdd + REGION, self.tie_n_low + draw.ACTIV_WIDTH)

        # substrate tie: p+ above A's VSS contact, stopping half a diffusion space short of the top edge
        self.tie_p_low = max(self.vss + HALF + PSD_TO_N_CONTACT, self.gate_low + pd.l + PSD_TO_NGATE)
        self.tie_p_high = self.tie_p_low + PSD_OVER_TIE

        below = max(
            self.bl + EDGE_CONTACT,
            self.vss + EDGE_CONTACT,  # D's VSS
            self.vdd + REGION + NWELL_OVER_P,  # C's VDD, inside the well
            self.pad + POLY_PAD + POLY_SPACE // 2,  # the Q gate contact under B
            self.wl_m1_bottom + M1.space // 2,
        )
        above = max(
            self.tie_p_high + ACTIV_SPACE // 2,
            self.b_high + NWELL_OVER_P,
            self.tie_n_high + NWELL_OVER_TIE,
            self.bl + EDGE_CONTACT,  # D's BLB
        )
        self.y0 = on_grid(below)
        self.height = on_grid(self.y0 + above)
        self.tie_p_psd = max(self.a_right + PSD_OVER_P_IN_PWELL,
                             ceil_div(PSD_AREA, self.height - self.y0 - self.tie_p_low))

        # pSD over both PMOS columns, cut back above C so the n-well tie stays n+
        self.psd_left = min(self.b_left - PSD_OVER_P_IN_NWELL, self.x_b - pu.w // 2 - PSD_OVER_PGATE)
        self.psd_split = REGION + PSD_OVER_P_IN_NWELL
        if self.psd_split + PSD_TO_N_IN_NWELL > self.tie_n_low:
            raise SystemExit("bitcell: the n-well tie runs into the pSD over C")
        if self.psd_left - self.a_right < draw.PSD_TO_N or self.tie_p_psd > self.psd_left:
            raise SystemExit("bitcell: the PMOS pSD runs into the NMOS column")

        # VSS via stack beside the bit line
        self.x_vss = self.x_a + M2.width // 2 + M2.space + VSS_PAD // 2
        if self.x_vss + VSS_PAD // 2 + M2.space > self.x_b - M2.width // 2:
            raise SystemExit("bitcell: no room for the VSS via stack between BL and VDD")

    @property
    def area(self):
        return self.width * self.height / 1e6


class Turned:
    """Draws through a half turn about (axis_x / 2, axis_y / 2)."""

    def __init__(self, canvas, axis_x, axis_y):
        self.canvas, self.axis_x, self.axis_y = canvas, axis_x, axis_y

    def rect(self, name, left, bottom, right, top):
        return self.canvas.rect(name, self.axis_x - right, self.axis_y - top, self.axis_x - left, self.axis_y - bottom)


def column(canvas, left, right, contacts, gates):
    """A vertical diffusion column: contacted regions [(y, low, high)] and gates [(y_low, length, g_left, g_right)]."""
    for y, low, high in contacts:
        canvas.rect("Activ", left, low, right, high)
        draw.square(canvas, "Cont", (left + right) // 2, y, CONTACT)
    for y_low, length, g_left, g_right in gates:
        canvas.rect("Activ", g_left, y_low - (TO_GATE - REGION), g_right, y_low + length + (TO_GATE - REGION))


def contact_pad(canvas, x, y, across):
    """Metal1 over a contact with its endcaps along x (across) or along y."""
    if across:
        return canvas.rect("Metal1", x - HALF - CONT.above_end, y - HALF, x + HALF + CONT.above_end, y + HALF)
    return canvas.rect("Metal1", x - HALF, y - HALF - CONT.above_end, x + HALF, y + HALF + CONT.above_end)


def draw_half(canvas, cell):
    """A, B and their wiring, with y measured from y0; the half turn of this gives C and D."""
    pd, ax, pu = cell.pd, cell.ax, cell.pu
    y0 = cell.y0
    a_left, a_right, x_a, x_b = cell.a_left, cell.a_right, cell.x_a, cell.x_b
    b_left, b_right = cell.b_left, cell.b_right

    # A: BL, AX0, Q, PD0, VSS
    y_bl, y_vss = y0 - cell.bl, y0 + cell.vss
    column(canvas, a_left, a_right,
           [(y_bl, y_bl - REGION, y_bl + REGION), (y0, y0 - REGION, y0 + REGION), (y_vss, y_vss - REGION, y_vss + REGION)],
           [(y0 - cell.gate_low - ax.l, ax.l, a_right - ax.w, a_right), (y0 + cell.gate_low, pd.l, a_right - pd.w, a_right)])

    # B: Q, PU0, VDD
    y_vdd = y0 + cell.vdd
    g_left, g_right = x_b - pu.w // 2, x_b + pu.w // 2
    column(canvas, b_left, b_right, [(y0, y0 - REGION, y0 + REGION), (y_vdd, y_vdd - REGION, y_vdd + REGION)],
           [(y0 + cell.gate_low, pu.l, g_left, g_right)])

    # QB gate: PD0 and PU0 on one poly row, out over C to its contact
    row = y0 + cell.gate_low
    middle = (a_right + b_left) // 2
    canvas.rect("GatPoly", a_right - pd.w - POLY_ENDCAP, row, middle, row + pd.l)
    canvas.rect("GatPoly", middle, row, cell.x_c + POLY_PAD, row + pu.l)
    pad_y = y0 + cell.pad
    canvas.rect("GatPoly", cell.x_c - POLY_PAD, row, cell.x_c + POLY_PAD, pad_y + POLY_PAD)
    draw.contact(canvas, cell.x_c, pad_y)

    # word line: AX0's poly from the edge, where it meets the neighbour's, to a contact in the A-B gap
    wl_row = y0 - cell.gate_low - ax.l
    y_wl = y0 - cell.wl
    canvas.rect("GatPoly", 0, wl_row, cell.x_wl, wl_row + ax.l)
    canvas.rect("GatPoly", cell.x_wl - POLY_PAD, min(y_wl - POLY_PAD, wl_row), cell.x_wl + POLY_PAD, max(y_wl + POLY_PAD, wl_row + ax.l))
    draw.contact(canvas, cell.x_wl, y_wl)
    canvas.rect("Metal1", cell.x_wl - VIA1_PAD[0] // 2, y0 - cell.wl_m1_bottom, cell.x_wl + VIA1_PAD[0] // 2, y0 - cell.wl_m1_top)
    draw.square(canvas, "Via1", cell.x_wl, y_wl, VIA1.size)
    draw.square(canvas, "Via2", cell.x_wl, y0, VIA2.size)
    m2_end = VIA1.size // 2 + VIA2.below_end
    m2_low = min(y_wl - m2_end, y0 + m2_end - ceil_div(M2.area, M2.width))
    canvas.rect("Metal2", cell.x_wl - M2.width // 2, m2_low, cell.x_wl + M2.width // 2, y0 + m2_end)

    # storage node: A's and B's drains, down to the contact on the Q gate under B
    q_pad = y0 - cell.pad
    contact_pad(canvas, x_a, y0, across=True)
    contact_pad(canvas, x_b, y0, across=True)
    canvas.rect("Metal1", x_a, y0 - HALF, x_b, y0 + HALF)
    canvas.rect("Metal1", x_b - HALF, q_pad, x_b + HALF, y0)
    contact_pad(canvas, x_b, q_pad, across=True)

    # bit line contact up to Metal2
    bl_top = y0 - HALF - M1.space
    canvas.rect("Metal1", x_a - cell.bl_m1_half, min(y_bl - VIA1_PAD[0] // 2, bl_top - ceil_div(M1.area, VIA1_PAD[1])),
                x_a + cell.bl_m1_half, bl_top)
    draw.square(canvas, "Via1", x_a, y_bl, VIA1.size)

    # VDD contact up to Metal2
    vdd_top = y_vdd + VIA1_PAD[0] // 2
    canvas.rect("Metal1", x_b - VIA1_PAD[1] // 2, vdd_top - ceil_div(M1.area, VIA1_PAD[1]), x_b + VIA1_PAD[1] // 2, vdd_top)
    draw.square(canvas, "Via1", x_b, y_vdd, VIA1.size)


def build(pd, ax, pu):
    cell = Cell(gate(pd, "pd"), gate(ax, "ax"), gate(pu, "pu"))
    canvas = draw.Canvas(NAME)
    width, height, y0 = cell.width, cell.height, cell.y0
    draw_half(canvas, cell)
    draw_half(Turned(canvas, width, 2 * y0), cell)

    # substrate tie above A's VSS source
    y_vss = y0 + cell.vss
    canvas.rect("Activ", cell.a_left, y_vss, cell.a_right, y0 + cell.tie_p_high)
    canvas.rect("pSD", 0, y0 + cell.tie_p_low, cell.psd_left, height)

    # n-well tie butted to B's VDD source, with a contact of its own so that the well has a net
    tie_low, tie_high = y0 + cell.tie_n_low, y0 + cell.tie_n_high
    canvas.rect("Activ", cell.b_left, tie_low, cell.tie_n_right, y0 + cell.b_high)
    canvas.rect("Activ", cell.tie_n_left, tie_low, cell.tie_n_right, tie_high)
    y_tie = y0 + cell.tie_n_mid
    draw.contact(canvas, cell.x_tie_n, y_tie)
    y_vdd = y0 + cell.vdd
    canvas.rect("Metal1", cell.x_b - VIA1_PAD[1] // 2, y_vdd, cell.x_b + VIA1_PAD[1] // 2, y_tie + HALF)
    canvas.rect("Metal1", cell.x_b - VIA1_PAD[1] // 2, y_tie - HALF, cell.x_tie_n + HALF + CONT.above_end, y_tie + HALF)

    # wells and implants
    canvas.rect("NWell", cell.well_left, 0, cell.well_right, height)
    psd_right = width - cell.psd_left
    # down to the bottom edge, where the mirrored neighbour's pSD meets it
    canvas.rect("pSD", cell.psd_left, 0, psd_right, y0 + cell.psd_split)
    canvas.rect("pSD", cell.psd_left, y0 + cell.psd_split, cell.tie_n_left, height)

    # bit lines and VDD on Metal2; VDD steps from B's column to C's at y0
    half = M2.width // 2
    canvas.rect("Metal2", cell.x_a - half, 0, cell.x_a + half, height)
    canvas.rect("Metal2", width - cell.x_a - half, 0, width - cell.x_a + half, height)
    canvas.rect("Metal2", cell.x_b - half, y0 - half, cell.x_b + half, height)
    canvas.rect("Metal2", cell.x_b - half, y0 - half, cell.x_c + half, y0 + half)
    canvas.rect("Metal2", cell.x_c - half, 0, cell.x_c + half, y0 + half)

    # VSS: A's source up to the top rail, D's down to the bottom rail
    m2_height = ceil_div(M2.area, VSS_PAD)
    via1_y = height - m2_height + VIA1.size // 2 + VIA1.above_end
    for turned in (False, True):
        target = Turned(canvas, width, height) if turned else canvas
        y_source = y0 + cell.vss if not turned else height - (y0 - cell.vss)
        target.rect("Metal1", cell.x_a - HALF, y_source - HALF - CONT.above_end, cell.x_a + HALF, height)
        target.rect("Metal1", cell.x_a - HALF, via1_y - VIA1_PAD[1] // 2, cell.x_vss + VIA1_PAD[0] // 2, height)
        draw.square(target, "Via1", cell.x_vss, via1_y, VIA1.size)
        target.rect("Metal2", cell.x_vss - VSS_PAD // 2, height - m2_height, cell.x_vss + VSS_PAD // 2, height)
        draw.square(target, "Via2", cell.x_vss, height - RAIL_VIA, VIA2.size)

    # Metal3: VSS rails and the word line, and a Metal4 strap that joins the rails across the word line
    draw.vss_rails(canvas, width, height, strap=width // 2)
    canvas.rect("Metal3", 0, y0 - M3.width // 2, width, y0 + M3.width // 2)

    # ports
    draw.label(canvas, "Metal2", "BL", cell.x_a, y0)
    draw.label(canvas, "Metal2", "BLB", width - cell.x_a, y0)
    draw.label(canvas, "Metal2", "VDD", cell.x_b, y0 + cell.vdd)
    draw.label(canvas, "Metal3", "WL", width // 2, y0)
    draw.label(canvas, "Metal3", "VSS", width // 2, height - RAIL_VIA)

    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, cell


def main(argv=None):
    draw.command(NAME, "bitcell", build, __doc__, argv)


if __name__ == "__main__":
    main()
