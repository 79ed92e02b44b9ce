"""Draws the SHERD sense cell (bit line inverter and sleep NOR) from the sizes file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, CONTACT, CONTACTED, CONTACT_TO_NARROW_GATE, CUT, GRID, METAL, NWELL_OVER_P,
    NWELL_OVER_TIE, NWELL_TO_N, NWELL_TO_TIE, POLY_CONTACT_TO_ACTIV, POLY_ENDCAP, POLY_OVER_CONTACT,
    POLY_TO_ACTIV, POLY_WIDTH, PSD_AREA, PSD_OVER_PGATE, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_SPACE,
    PSD_TO_N, PSD_TO_NGATE, PSD_TO_N_CONTACT, PSD_TO_N_IN_NWELL, RAIL, RAIL_VIA, Gate, on_grid,
)

NAME = "sherd_sense"
BLOCK = "sense"
DEVICES = ("sense_n", "sense_p", "gate_n", "gate_p")
# Widths in um that this layout has been checked over, one finger each
RANGES = {"sense_n": (0.15, 0.6), "sense_p": (0.15, 1.0), "gate_n": (0.15, 0.6), "gate_p": (0.3, 1.0)}

M1, M2, M3 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
HALF = CONTACT // 2
REGION = HALF + ACTIV_OVER_CONTACT  # half length of a contacted region along its row
POLY_PAD = HALF + POLY_OVER_CONTACT
PAD_END = HALF + CONT.above_end  # Metal1 over a contact, endcap side
PITCH = 2 * (HALF + CONTACT_TO_NARROW_GATE)  # contact to contact across one gate, less its length
VIA1_SIDE = VIA1.size // 2 + VIA1.below  # Metal1 under a via, half width
VIA1_END = VIA1.size // 2 + VIA1.below_end
M2_END = VIA1.size // 2 + VIA1.above_end
TIE = draw.tie_side()

# Column tracks, fixed by the array above and the macro around
WIDTH = 2890
BL_X = 270
VDDA_X = 1700
DOUT_X = 985
DIN = (2010, 2210)  # Metal2 kept free for the macro's data input
# The right-hand Metal2 column between DIN and the side edge, for the VDD, SLEEP and VSS stacks
COLUMN = (DIN[1] + M2.space, WIDTH - M2.space // 2 - GRID)
COLUMN_X = (COLUMN[0] + COLUMN[1]) // 2
VDD_TIE_X = 475
# A shape that the mirrored neighbour does not meet on the same net keeps half a space from the side edges.
P_EDGE = max(NWELL_OVER_P, PSD_SPACE // 2 + PSD_OVER_P_IN_NWELL)  # p+ in a well that ends at the edge

STRAP = WIDTH // 2  # Metal4 strap that joins the rails, where the bitcell has its own

# The substrate tie's pSD is tall and narrow so that it fits between the NOR's SLEEP gate and the edge.
TIE_PSD_WIDTH = TIE + 2 * PSD_OVER_P_IN_PWELL
TIE_PSD_HEIGHT = on_grid(math.ceil(PSD_AREA / TIE_PSD_WIDTH))


def gate(device, name):
    low, high = RANGES[name]
    if device.fingers != 1:
        raise SystemExit(f"{BLOCK}.{name}: the sense cell draws one finger, not {device.fingers}")
    if not low - 1e-9 <= device.w <= high + 1e-9:
        raise SystemExit(f"{BLOCK}.{name}: w = {device.w:g} um is outside the drawn range {low:g} to {high:g} um")
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % (2 * GRID) or l % (2 * GRID):
        raise SystemExit(f"{BLOCK}.{name}: w and l must be multiples of {2 * GRID} nm")
    return Gate(w, l)


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


def contacted(*widths):
    return max(CONTACTED, *widths)


@dataclass
class Cell:
    """Positions of the sense cell in nm.

    Four rows from the bottom: the NOR's PMOS pair in the VDD well, one NMOS row in the p-well, and the
    inverter's PMOS in the VDDA well at the top. The NMOS row is one diffusion with contacts c0 to c3:
    READ_N | BL | VSS | READ_N | DOUT | SLEEP | VSS, so SENSE_N and GATE_N0 share their VSS source. The
    PMOS rows keep the gate columns: SENSE_P is READ_N | BL | VDDA over c0 and c1, and the NOR's pair is
    DOUT | READ_N | HELD | SLEEP | VDD over c1 to c3. The two wells are on different nets, so the kit's
    1.8 um between them sets the height, and the routing fits in the gaps it leaves. The exception is a
    narrow NOR PMOS under a wide NMOS: the SLEEP stack then lifts the NMOS row, and the substrate tie above
    it pushes the VDDA well up by at most 60 nm."""
    sense_n: Gate
    sense_p: Gate
    gate_n: Gate
    gate_p: Gate

    def __post_init__(self):
        sn, sp, gn, gp = self.sense_n, self.sense_p, self.gate_n, self.gate_p
        if sn.l != sp.l:
            raise SystemExit(f"{BLOCK}.sense_p: l must equal sense_n's, because the two share one gate")
        if gn.l != gp.l:
            raise SystemExit(f"{BLOCK}.gate_p: l must equal gate_n's, because the NOR's gates cross both rows")

        # across: contact columns. c0 keeps READ_N's strap a metal space from the BL pad under BL's track.
        self.c0 = max(BL_X + VIA1_SIDE + M1.space + HALF, P_EDGE + REGION)
        self.c1 = self.c0 + PITCH + sn.l
        self.c2 = self.c1 + PITCH + gn.l
        self.c3 = self.c2 + PITCH + gn.l
        if self.c3 + REGION > WIDTH - P_EDGE:
            raise SystemExit(f"{BLOCK}.sense_n, {BLOCK}.gate_n: l = {sn.l} and {gn.l} nm make the NMOS row "
                             "too long for the column")
        self.bl_gate = self.c0 + HALF + CONTACT_TO_NARROW_GATE
        self.a_gate = self.c1 + HALF + CONTACT_TO_NARROW_GATE  # READ_N
        self.b_gate = self.c2 + HALF + CONTACT_TO_NARROW_GATE  # SLEEP
        self.x_a = self.a_gate + gn.l // 2
        # SLEEP's poly contact sits right of its gate, a metal space clear of DOUT's strap on c2
        self.x_b = self.c2 + HALF + M1.space + HALF
        # VDDA tie right of SENSE_P's pSD, clear of the via on VDDA's track and of READ_N's gate contact,
        # which its tall Metal1 pad passes
        beside_psd = max(PSD_TO_N_IN_NWELL + TIE // 2, PSD_TO_N_CONTACT + HALF)
        self.x_vdda_tie = max(self.c1 + REGION + PSD_OVER_P_IN_NWELL + beside_psd,
                              VDDA_X + VIA1.size // 2 + HALF,
                              self.x_a + PAD_END + M1.space + HALF)
        # substrate tie against the right edge; its pSD keeps the NFET gate rule to SLEEP's gate
        self.x_tie = WIDTH - PSD_SPACE // 2 - TIE_PSD_WIDTH // 2
        reach = self.x_tie - TIE_PSD_WIDTH // 2 - (self.b_gate + gn.l)
        self.tie_gate_rise = on_grid(math.sqrt(max(0, PSD_TO_NGATE ** 2 - reach ** 2)))

        # along: heights of the rows' contacted regions
        self.h_gp = contacted(gp.w)
        self.h_sp = contacted(sp.w)
        self.h_c0 = contacted(sn.w)
        self.h_c1 = contacted(sn.w, gn.w)
        self.h_c3 = contacted(gn.w)
        self.h_n = max(self.h_c0, self.h_c1, self.h_c3)

        # VDD well and the NOR's PMOS pair
        self.y_p = NWELL_OVER_P + self.h_gp // 2
        gp_top = self.y_p + self.h_gp // 2
        self.well_vdd = gp_top + NWELL_OVER_P
        self.y_vdd = max(RAIL + M3.space + M3.width // 2, self.y_p)
        low_tie, high_tie = NWELL_OVER_TIE + TIE // 2, self.well_vdd - NWELL_OVER_TIE - TIE // 2
        self.y_vdd_tie = max(low_tie, min(self.y_vdd, high_tie))
        vdd_m1_top = max(self.y_p + PAD_END, self.y_vdd + VIA1_SIDE)
        self.dout_top = max(self.y_p + M2_END, ceil_div(M2.area, M2.width))

        # SLEEP: poly contact in the gap above the PMOS pair, stacked up to Metal3 in the right column
        self.y_sleep = max(gp_top + POLY_CONTACT_TO_ACTIV + HALF,
                           vdd_m1_top + M1.space + PAD_END,
                           self.y_vdd + 2 * M2_END + M2.space,
                           self.y_vdd + M3.width + M3.space)

        # NMOS row
        self.y_n = max(self.well_vdd + NWELL_TO_N + self.h_n // 2,
                       self.y_sleep + PAD_END + M1.space + PAD_END,
                       self.y_sleep + HALF + POLY_CONTACT_TO_ACTIV + self.h_n // 2,
                       self.dout_top + M2.space + M2_END,
                       self.y_p + max(VIA1_SIDE, PAD_END) + M1.space + VIA1_END)
        n_top = self.y_n + self.h_n // 2

        # READ_N's strap to the contact on the NOR's READ_N gate, and BL's poly contact, in the gap above
        self.y_read = max(self.y_n + VIA1_END + M1.space + M1.width // 2,
                          self.y_n + PAD_END + M1.space + M1.width // 2,
                          n_top + POLY_CONTACT_TO_ACTIV + HALF)
        self.y_bl = max(self.y_read, n_top + POLY_TO_ACTIV + POLY_PAD,
                        self.y_vdd + self.vdd_tie_m2_half() + M2.space + M2_END)

        # substrate tie, the bottom of its diffusion as low as the NFET rules let it
        self.tie_psd_low = max(self.y_n + self.h_c3 // 2 + PSD_TO_N, self.y_n + gn.w // 2 + self.tie_gate_rise)
        self.y_tie = self.tie_psd_low + PSD_OVER_P_IN_PWELL + TIE // 2
        tie_top = self.y_tie + TIE // 2

        # VDDA well and SENSE_P
        sp_low = max(self.well_vdd + draw.rule("NW_b1") + NWELL_OVER_P,
                     n_top + NWELL_TO_N + NWELL_OVER_P,
                     max(tie_top + NWELL_TO_TIE, self.tie_psd_low + TIE_PSD_HEIGHT) + NWELL_OVER_P,
                     self.y_read + POLY_PAD + POLY_TO_ACTIV,
                     self.y_bl + POLY_PAD + POLY_TO_ACTIV)
        self.y_sp = max(sp_low + self.h_sp // 2, self.y_read + M1.width // 2 + M1.space + PAD_END)
        self.well_vdda = self.y_sp - self.h_sp // 2 - NWELL_OVER_P
        self.height = self.y_sp + self.h_sp // 2 + NWELL_OVER_P

    @staticmethod
    def stack_half():
        """Half height of a Via1 and Via2 pad in the right column, which meets the Metal2 area rule."""
        return on_grid(math.ceil(M2.area / (COLUMN[1] - COLUMN[0])) / 2)

    @staticmethod
    def vdd_tie_m2_half():
        return on_grid(math.ceil(M2.area / M2.width) / 2)

    @property
    def area(self):
        return WIDTH * self.height / 1e6


def contact_pad(canvas, x, y):
    """Metal1 over a contact, with its endcaps along y."""
    return canvas.rect("Metal1", x - HALF, y - PAD_END, x + HALF, y + PAD_END)


def poly_contact(canvas, x, y, pad=True):
    """A contact on a poly pad; without pad, the caller's Metal1 strap must give the endcaps."""
    canvas.rect("GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
    draw.contact(canvas, x, y)
    if pad:
        contact_pad(canvas, x, y)


def half_pad(area, side):
    """Half the length of a pad of the given width that meets an area rule."""
    return on_grid(math.ceil(area / side) / 2)


def stack(canvas, x, y, upwards):
    """Via1 and Via2 at one point on a Metal2 pad as wide as the right column.

    The pad meets the area rule by running on from the vias upwards or downwards, so that the VDD and
    SLEEP stacks can face each other with their short ends."""
    draw.square(canvas, "Via1", x, y, VIA1.size)
    draw.square(canvas, "Via2", x, y, VIA2.size)
    length = 2 * Cell.stack_half()
    if upwards:
        canvas.rect("Metal2", COLUMN[0], y - M2_END, COLUMN[1], y - M2_END + length)
    else:
        canvas.rect("Metal2", COLUMN[0], y + M2_END - length, COLUMN[1], y + M2_END)


def row(canvas, y, contacts, gates):
    """Diffusion along x: contacted regions [(x, height)] and gates [(start, length, width)] between them.

    Each contacted region reaches a contact-to-gate gap from its contact, and each gate's own width
    runs across to the regions beside it, so a wider region stays a poly gap clear of a narrower gate."""
    for x, height in contacts:
        canvas.rect("Activ", x - REGION, y - height // 2, x + REGION, y + height // 2)
        draw.contact(canvas, x, y)
    gap = CONTACT_TO_NARROW_GATE - ACTIV_OVER_CONTACT
    for start, length, width in gates:
        canvas.rect("Activ", start - gap, y - width // 2, start + length + gap, y + width // 2)


def substrate_tie(canvas, x, psd_low):
    """A p+ tie with its diffusion at the bottom of a tall, narrow pSD; returns the contact's y."""
    y = psd_low + PSD_OVER_P_IN_PWELL + TIE // 2
    draw.square(canvas, "Activ", x, y, TIE)
    draw.contact(canvas, x, y)
    canvas.rect("pSD", x - TIE_PSD_WIDTH // 2, psd_low, x + TIE_PSD_WIDTH // 2, psd_low + TIE_PSD_HEIGHT)
    return y


def build(sense_n, sense_p, gate_n, gate_p):
    cell = Cell(gate(sense_n, "sense_n"), gate(sense_p, "sense_p"), gate(gate_n, "gate_n"), gate(gate_p, "gate_p"))
    sn, sp, gn, gp = cell.sense_n, cell.sense_p, cell.gate_n, cell.gate_p
    c0, c1, c2, c3 = cell.c0, cell.c1, cell.c2, cell.c3
    y_p, y_n, y_sp, height = cell.y_p, cell.y_n, cell.y_sp, cell.height
    canvas = draw.Canvas(NAME)

    # diffusion rows; the PMOS pair is one strip as wide as its gates, with HELD between them uncontacted
    row(canvas, y_p, [(c1, cell.h_gp), (c3, cell.h_gp)], [])
    canvas.rect("Activ", c1, y_p - gp.w // 2, c3, y_p + gp.w // 2)
    row(canvas, y_n, [(c0, cell.h_c0), (c1, cell.h_c1), (c2, cell.h_c3), (c3, cell.h_c3)],
        [(cell.bl_gate, sn.l, sn.w), (cell.a_gate, gn.l, gn.w), (cell.b_gate, gn.l, gn.w)])
    row(canvas, y_sp, [(c0, cell.h_sp), (c1, cell.h_sp)], [(cell.bl_gate, sp.l, sp.w)])

    # wells and implants; each well runs to the side edges, where the mirrored neighbour's well of the
    # same supply meets it
    canvas.rect("NWell", 0, 0, WIDTH, cell.well_vdd)
    canvas.rect("NWell", 0, cell.well_vdda, WIDTH, height)
    for (left, right), y, h, w in (((c1, c3), y_p, cell.h_gp, gp.w), ((c0, c1), y_sp, cell.h_sp, sp.w)):
        reach = max(h // 2 + PSD_OVER_P_IN_NWELL, w // 2 + PSD_OVER_PGATE)
        margin = REGION + PSD_OVER_P_IN_NWELL
        canvas.rect("pSD", left - margin, y - reach, right + margin, y + reach)

    # gates: BL from SENSE_N up through SENSE_P; READ_N and SLEEP from the PMOS pair up through the NMOS row
    gp_low = y_p - gp.w // 2 - POLY_ENDCAP
    canvas.rect("GatPoly", cell.bl_gate, y_n - sn.w // 2 - POLY_ENDCAP,
                cell.bl_gate + sn.l, y_sp + sp.w // 2 + POLY_ENDCAP)
    canvas.rect("GatPoly", cell.a_gate, gp_low, cell.a_gate + gn.l, cell.y_read)
    canvas.rect("GatPoly", cell.b_gate, gp_low, cell.b_gate + gn.l, y_n + gn.w // 2 + POLY_ENDCAP)

    # BL: poly contact under BL's track, fed along poly that passes under READ_N's strap
    poly_contact(canvas, BL_X, cell.y_bl)
    canvas.rect("GatPoly", BL_X, cell.y_bl - POLY_WIDTH // 2, cell.bl_gate + sn.l, cell.y_bl + POLY_WIDTH // 2)
    bl_pad = half_pad(M1.area, 2 * VIA1_SIDE)
    canvas.rect("Metal1", BL_X - VIA1_SIDE, cell.y_bl - bl_pad, BL_X + VIA1_SIDE, cell.y_bl + bl_pad)
    draw.square(canvas, "Via1", BL_X, cell.y_bl, VIA1.size)
    canvas.rect("Metal2", BL_X - M2.width // 2, cell.y_bl - M2_END, BL_X + M2.width // 2, height)

    # READ_N: both drains on c0, over to the NOR's READ_N gate
    contact_pad(canvas, c0, y_n)
    contact_pad(canvas, c0, y_sp)
    canvas.rect("Metal1", c0 - HALF, y_n, c0 + HALF, y_sp)
    # the strap runs on past the contact by an endcap, so the contact needs no pad of its own
    poly_contact(canvas, cell.x_a, cell.y_read, pad=False)
    canvas.rect("Metal1", c0 - HALF, cell.y_read - M1.width // 2, cell.x_a + PAD_END, cell.y_read + M1.width // 2)

    # VDDA: SENSE_P's source to the tie and up VDDA's track
    contact_pad(canvas, c1, y_sp)
    canvas.rect("Metal1", c1 - HALF, y_sp - M1.width // 2, VDDA_X, y_sp + M1.width // 2)
    draw.well_tie(canvas, cell.x_vdda_tie, y_sp)
    canvas.rect("Metal1", VDDA_X - VIA1_END, y_sp - VIA1_SIDE, cell.x_vdda_tie + HALF, y_sp + VIA1_SIDE)
    draw.square(canvas, "Via1", VDDA_X, y_sp, VIA1.size)
    vdda_low = min(y_sp - M2_END, height - ceil_div(M2.area, M2.width))
    canvas.rect("Metal2", VDDA_X - M2.width // 2, vdda_low, VDDA_X + M2.width // 2, height)

    # DOUT: the PMOS drain on c1 and the NMOS drain on c2, down DOUT's track to the bottom edge
    contact_pad(canvas, c1, y_p)
    canvas.rect("Metal1", DOUT_X - VIA1_END, y_p - VIA1_SIDE, c1 + HALF, y_p + VIA1_SIDE)
    canvas.rect("Metal1", c1, y_p - M1.width // 2, c2 + HALF, y_p + M1.width // 2)
    canvas.rect("Metal1", c2 - HALF, y_p - M1.width // 2, c2 + HALF, y_n + PAD_END)
    draw.square(canvas, "Via1", DOUT_X, y_p, VIA1.size)
    canvas.rect("Metal2", DOUT_X - M2.width // 2, 0, DOUT_X + M2.width // 2, cell.dout_top)

    # SLEEP: poly contact beside its gate, out to the right column and up to its line
    poly_contact(canvas, cell.x_b, cell.y_sleep)
    canvas.rect("GatPoly", cell.b_gate, cell.y_sleep - POLY_PAD, cell.x_b, cell.y_sleep + POLY_PAD)
    y_sleep = cell.y_sleep
    canvas.rect("Metal1", cell.x_b - HALF, y_sleep - M1.width // 2, COLUMN_X + VIA1_END, y_sleep + M1.width // 2)
    canvas.rect("Metal1", COLUMN_X - VIA1_END, y_sleep - VIA1_SIDE, COLUMN_X + VIA1_END, y_sleep + VIA1_SIDE)
    stack(canvas, COLUMN_X, cell.y_sleep, upwards=True)

    # VDD: the PMOS source on c3 to the right column, and the well tie to a stack of its own
    contact_pad(canvas, c3, y_p)
    vdd = cell.y_vdd
    canvas.rect("Metal1", c3 - HALF, min(y_p - PAD_END, vdd - VIA1_SIDE),
                c3 + HALF, max(y_p + PAD_END, vdd + VIA1_SIDE))
    canvas.rect("Metal1", c3 - HALF, vdd - VIA1_SIDE, COLUMN_X + VIA1_END, vdd + VIA1_SIDE)
    stack(canvas, COLUMN_X, vdd, upwards=False)
    draw.well_tie(canvas, VDD_TIE_X, cell.y_vdd_tie)
    low = min(cell.y_vdd_tie - PAD_END, vdd - VIA1_END)
    high = max(cell.y_vdd_tie + PAD_END, vdd + VIA1_END, low + ceil_div(M1.area, 2 * VIA1_SIDE))
    canvas.rect("Metal1", VDD_TIE_X - VIA1_SIDE, low, VDD_TIE_X + VIA1_SIDE, high)
    draw.square(canvas, "Via1", VDD_TIE_X, vdd, VIA1.size)
    draw.square(canvas, "Via2", VDD_TIE_X, vdd, VIA2.size)
    half = cell.vdd_tie_m2_half()
    canvas.rect("Metal2", VDD_TIE_X - M2.width // 2, vdd - half, VDD_TIE_X + M2.width // 2, vdd + half)

    # VSS: the shared source on c1 straight up to the top rail, and c3 with the substrate tie up the right column
    draw.square(canvas, "Via1", c1, y_n, VIA1.size)
    vss_pad = half_pad(M1.area, 2 * VIA1_END)
    canvas.rect("Metal1", c1 - vss_pad, y_n - VIA1_END, c1 + vss_pad, y_n + VIA1_END)
    rail_via = height - RAIL_VIA
    rail_top = rail_via + VIA2.size // 2 + VIA2.below_end
    canvas.rect("Metal2", c1 - M2.width // 2, y_n - M2_END, c1 + M2.width // 2, rail_top)
    draw.square(canvas, "Via2", c1, rail_via, VIA2.size)
    y_tie = substrate_tie(canvas, cell.x_tie, cell.tie_psd_low)
    contact_pad(canvas, c3, y_n)
    canvas.rect("Metal1", c3 - HALF, y_n, c3 + HALF, y_tie + VIA1_END)
    canvas.rect("Metal1", c3 - HALF, y_tie - VIA1_END, cell.x_tie + VIA1_SIDE, y_tie + VIA1_END)
    draw.square(canvas, "Via1", cell.x_tie, y_tie, VIA1.size)
    canvas.rect("Metal2", cell.x_tie - M2.width // 2, y_tie - M2_END, cell.x_tie + M2.width // 2, rail_top)
    draw.square(canvas, "Via2", cell.x_tie, rail_via, VIA2.size)

    # Metal3: VSS rails, VDD and SLEEP lines across the width, and a Metal4 strap that joins the rails
    draw.vss_rails(canvas, WIDTH, height, strap=STRAP)
    canvas.rect("Metal3", 0, vdd - M3.width // 2, WIDTH, vdd + M3.width // 2)
    canvas.rect("Metal3", 0, cell.y_sleep - M3.width // 2, WIDTH, cell.y_sleep + M3.width // 2)

    # ports
    draw.label(canvas, "Metal2", "BL", BL_X, height - RAIL)
    draw.label(canvas, "Metal2", "VDDA", VDDA_X, height - RAIL)
    draw.label(canvas, "Metal2", "DOUT", DOUT_X, RAIL)
    draw.label(canvas, "Metal3", "SLEEP", WIDTH // 2, cell.y_sleep)
    draw.label(canvas, "Metal3", "VDD", WIDTH // 2, vdd)
    draw.label(canvas, "Metal3", "VSS", WIDTH // 2, height - RAIL_VIA)

    canvas.rect("prBoundary", 0, 0, WIDTH, height)
    return canvas, cell


def main(argv=None):
    draw.command(NAME, BLOCK, build, __doc__, argv)


if __name__ == "__main__":
    main()
