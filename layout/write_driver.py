"""Draws the SHERD write driver, one column's bitline pull-downs and its data inverter, from the sizes file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACTED, CONTACT_TO_GATE, CUT, GRID, METAL, NWELL_OVER_P,
    NWELL_OVER_TIE, NWELL_TO_N, POLY_CONTACT_TO_ACTIV, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE, POLY_TO_ACTIV,
    PSD_AREA, PSD_OVER_PGATE, PSD_OVER_P_CONTACT, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_OVER_TIE,
    PSD_SPACE, PSD_TO_NGATE, PSD_TO_N_CONTACT, RAIL, RAIL_VIA, TIE_OVER_PSD, Contacted, Gate, on_grid,
)

NAME = "sherd_write_driver"
DEVICES = ("invert_n", "invert_p", "enable", "data")

# Column conventions: the bitcell's pitch and the Metal2 tracks that meet the array and the sense cell
PITCH = 2890
BL_X, VDDA_X, DIN_X = 270, 1700, 2110
BLB_X = PITCH - BL_X

HALF = CONTACT // 2
POLY_PAD = HALF + POLY_OVER_CONTACT  # half side of the poly around a contact
PAD_CLEAR = HALF + POLY_CONTACT_TO_ACTIV  # a poly contact's centre from the diffusion beside it
REGION = HALF + ACTIV_OVER_CONTACT  # half a contacted region
M1, M2, M3 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
TRACK = M2.width
VIA1_SIDE = VIA1.size // 2 + VIA1.below  # Metal1 around a via, on its sides
VIA1_END = VIA1.size // 2 + VIA1.below_end  # and at its ends
# Half of each layer's spacing, kept from the cell's edges by every shape that doesn't run through them
EDGE_ACTIV, EDGE_POLY, EDGE_M1, EDGE_PSD = ACTIV_SPACE // 2, POLY_SPACE // 2, M1.space // 2, PSD_SPACE // 2
# VSS rails on Metal3, as in the bitcell. Butted rails make a line wider than the wide-metal rule's width, so
# WRITE keeps the wide-metal space from them.
RAIL_TO_WRITE = draw.rule("Mn_e")


def gate(device, name, fingers=(1,)):
    w, l = draw.nm(device.w), draw.nm(device.l)
    if device.fingers not in fingers:
        raise SystemExit(f"write_driver.{name}: draws {' or '.join(map(str, fingers))} fingers, not {device.fingers}")
    if w % (2 * GRID) or l % GRID:
        raise SystemExit(f"write_driver.{name}: w must be a multiple of {2 * GRID} nm and l of {GRID} nm")
    return Gate(w, l)


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


def span(centre, width):
    low = centre - on_grid(width / 2)
    return low, low + width


@dataclass
class Cell:
    """Positions of the write driver in nm.

    The pull-downs run in one strip across the column under the array: BL, ENABLE0, DATA0, VSS, DATA1, ENABLE1,
    BLB, with a LOW node between each enable and data gate. With two fingers the strip is drawn twice, one row
    above the other, and the rows share their gate lines. The WRITE contacts sit above the strip. Below it, the
    data inverter: INVERT_N stands upright at the left with a butted substrate tie under it, and INVERT_P lies at
    the right in an n-well that reaches the right edge, with a butted n-well tie on its VDDA side. One poly line
    carries DIN from INVERT_N's gate under DATA0's contact to INVERT_P's gate, and DATA1 drops onto it."""
    invert_n: Gate
    invert_p: Gate
    enable: Gate
    data: Gate
    fingers: int

    def __post_init__(self):
        en, da, n, p = self.enable, self.data, self.invert_n, self.invert_p
        for device, name in ((en, "enable"), (da, "data")):
            if device.w < CONTACTED:
                raise SystemExit(f"write_driver.{name}: the strip draws w of {CONTACTED / 1000:g} um or more")

        # strip along x: contacts on BL, LOW0, VSS, LOW1 and BLB, with a gate between each pair
        step = CONTACT_TO_GATE + HALF
        self.x_bl = BL_X
        self.en0 = (self.x_bl + step, self.x_bl + step + en.l)
        self.x_low0 = self.en0[1] + step
        self.data0 = (self.x_low0 + step, self.x_low0 + step + da.l)
        self.x_vss = self.data0[1] + step
        self.data1 = (self.x_vss + step, self.x_vss + step + da.l)
        self.x_low1 = self.data1[1] + step
        self.en1 = (self.x_low1 + step, self.x_low1 + step + en.l)
        self.x_blb = self.en1[1] + step
        self.strip = (self.x_bl - REGION, self.x_blb + REGION)
        if self.x_vss + TRACK // 2 + M2.space > VDDA_X - TRACK // 2:
            raise SystemExit("write_driver.enable, write_driver.data: at l above 0.13 um the VSS spine runs into VDDA")
        self.row = max(en.w, da.w)  # height of one strip row
        self.x_data0 = (self.data0[0] + self.data0[1]) // 2
        self.x_en0 = (self.en0[0] + self.en0[1]) // 2
        self.x_en1 = (self.en1[0] + self.en1[1]) // 2

        # INVERT_P: VDDA, gate, DIN_N along x, as far right as its pSD may go. The n+ tie continues the
        # VDDA region to the left, past the pSD edge.
        items = [Contacted(), p, Contacted()]
        layout = draw.plan(0, items)
        psd_right = max(layout.bounds[-1] + PSD_OVER_P_IN_NWELL, layout.gates[0][1] + PSD_OVER_PGATE)
        shift = PITCH - EDGE_PSD - psd_right
        self.p_layout = draw.plan(shift, items)
        self.x_vdd, self.x_pdrain = self.p_layout.contacts
        self.p_gate = self.p_layout.gates[0]
        self.x_pgate = (self.p_gate[0] + self.p_gate[1]) // 2
        self.p_psd = (min(self.x_vdd - HALF - PSD_OVER_P_CONTACT, self.p_gate[0] - PSD_OVER_PGATE), psd_right + shift)
        self.x_ntie = self.p_psd[0] - PSD_TO_N_CONTACT - HALF
        self.ntie_left = min(self.x_ntie - REGION, self.p_psd[0] - TIE_OVER_PSD)
        self.well_left = self.ntie_left - NWELL_OVER_TIE
        self.p_height = max(p.w, CONTACTED)

        # INVERT_N: an upright chain of VSS, gate, DIN_N, whose gate line runs on to the right as DIN
        self.n_width = max(n.w, CONTACTED)
        self.x_n = max(EDGE_POLY + POLY_ENDCAP + n.w // 2, EDGE_ACTIV + self.n_width // 2)
        n_right = self.x_n - self.n_width // 2 + self.n_width
        if n_right + NWELL_TO_N > self.well_left:
            raise SystemExit("write_driver.invert_n: too wide for the room left of INVERT_P's n-well")
        self.n_layout = draw.plan(0, [Contacted(), n, Contacted()])
        # the gate's and the drain contact's offsets from the VSS contact
        n_gate = self.n_layout.gates[0][0]
        n_drain = self.n_layout.contacts[1]

        # along y, from the bottom: the DIN contact under INVERT_P and its via to DIN's track
        self.y_din = EDGE_POLY + POLY_PAD
        din_top = self.y_din + VIA1_SIDE
        self.din_m1 = (DIN_X - VIA1_END, EDGE_M1, din_top)
        # INVERT_P over it: its diffusion clear of the DIN contact, its contacts' Metal1 clear of the DIN pad
        p_low = self.y_din + max(PAD_CLEAR, POLY_PAD + POLY_TO_ACTIV)
        self.y_p = max(p_low + self.p_height // 2, din_top + M1.space + HALF)
        self.p_bottom = self.y_p - self.p_height // 2
        self.p_top = self.p_bottom + self.p_height

        # INVERT_N's column: p+ tie, pSD edge, VSS contact, gate, DIN_N contact
        tie_low = EDGE_PSD + PSD_OVER_P_IN_PWELL
        self.y_ptie = tie_low + REGION
        self.psd_top = self.y_ptie + HALF + PSD_OVER_P_CONTACT
        if self.psd_top - tie_low < PSD_OVER_TIE:
            self.psd_top = tie_low + PSD_OVER_TIE
        y_nvss = max(self.psd_top + PSD_TO_N_CONTACT + HALF, self.psd_top + PSD_TO_NGATE - n_gate)

        # DIN line: INVERT_N's gate, clear above INVERT_P and its tie
        self.y_line = max(y_nvss + n_gate, self.p_top + POLY_TO_ACTIV)
        self.y_nvss = self.y_line - n_gate
        self.y_ndrain = self.y_nvss + n_drain
        self.n_top = self.n_layout.bounds[-1] + self.y_nvss
        self.n_bottom = tie_low

        # strip: DATA0's contact under it clears the DIN line, INVERT_N clears EN0's endcap, and the strip
        # keeps its distance from the n-well
        self.y_data0 = self.y_line + n.l + POLY_SPACE + POLY_PAD
        self.y_strip = max(self.y_data0 + PAD_CLEAR,
                           self.n_top + POLY_ENDCAP + POLY_TO_ACTIV,
                           self.n_top + ACTIV_SPACE,
                           self.p_top + NWELL_OVER_P + NWELL_TO_N)
        self.y_data0 = self.y_strip - PAD_CLEAR
        self.rows = [self.y_strip]
        if self.fingers == 2:
            self.rows.append(self.y_strip + self.row + ACTIV_SPACE)
        self.y_contacts = [row + REGION for row in self.rows]
        self.strip_top = self.rows[-1] + self.row
        self.y_mid = (self.y_contacts[0] + self.y_contacts[-1]) // 2

        # BL's via pad: with one row it grows as tall as DIN_N's Metal1 below allows, and long enough for the
        # area rule; with two it sits on the strap. WRITE's via stack goes between it and the VSS spine.
        self.bl_half = VIA1_SIDE
        self.bl_right = BL_X + VIA1_END
        if self.fingers == 1:
            self.bl_half = self.y_mid - HALF - M1.space - self.y_data0
            self.bl_right = max(EDGE_M1 + ceil_div(M1.area, 2 * self.bl_half), self.bl_right)
        self.x_write = max(BL_X + TRACK + M2.space, self.bl_right + M1.space + VIA1_END)
        if self.x_write + TRACK // 2 + M2.space > self.x_vss - TRACK // 2:
            raise SystemExit("write_driver: no room for WRITE's Metal2 beside the VSS spine")

        # WRITE contacts above the strip, and the cell's top edge. WRITE's Metal1 keeps a whole Metal1 space
        # from it, because the bitcell's VSS Metal1 reaches its bottom edge.
        self.y_write = self.strip_top + PAD_CLEAR
        self.height = on_grid(max(self.y_write + POLY_PAD + EDGE_POLY, self.y_write + HALF + M1.space))
        self.y_write_m3 = self.height - RAIL - RAIL_TO_WRITE - M3.width // 2

        if self.y_data0 - HALF - M1.space < self.y_p + HALF:
            raise SystemExit("write_driver: DIN_N's Metal1 runs into INVERT_P's contacts")

    @property
    def area(self):
        return PITCH * self.height / 1e6


def contact_pad(canvas, x, y, across=True):
    """Metal1 over a contact with its endcaps along x (across) or along y."""
    if across:
        return canvas.rect("Metal1", x - HALF - CONT.above_end, y - HALF, x + HALF + CONT.above_end, y + HALF)
    return canvas.rect("Metal1", x - HALF, y - HALF - CONT.above_end, x + HALF, y + HALF + CONT.above_end)


def poly_contact(canvas, x, y):
    draw.square(canvas, "GatPoly", x, y, 2 * POLY_PAD)
    draw.contact(canvas, x, y)


def draw_strip(canvas, cell):
    en, da = cell.enable, cell.data
    left, right = cell.strip
    for row in cell.rows:
        low = min(en.w, da.w)
        canvas.rect("Activ", left, row, right, row + low)
        # the wider device's gates keep their extra width clear of the narrower one's poly
        if en.w > da.w:
            canvas.rect("Activ", left, row, cell.data0[0] - POLY_TO_ACTIV, row + en.w)
            canvas.rect("Activ", cell.data1[1] + POLY_TO_ACTIV, row, right, row + en.w)
        elif da.w > en.w:
            canvas.rect("Activ", cell.en0[1] + POLY_TO_ACTIV, row, cell.en1[0] - POLY_TO_ACTIV, row + da.w)
        for x in (cell.x_bl, cell.x_vss, cell.x_blb):
            draw.contact(canvas, x, row + REGION)
        if cell.fingers == 2:
            for x in (cell.x_low0, cell.x_low1):
                draw.contact(canvas, x, row + REGION)

    # enable gates run up to the WRITE contacts, data gates stop at their endcaps on top
    for start, end in (cell.en0, cell.en1):
        canvas.rect("GatPoly", start, cell.rows[0] - POLY_ENDCAP, end, cell.y_write)
    data_top = cell.rows[-1] + da.w + POLY_ENDCAP
    canvas.rect("GatPoly", cell.data0[0], cell.y_data0, cell.data0[1], data_top)
    canvas.rect("GatPoly", cell.data1[0], cell.y_line, cell.data1[1], data_top)

    # strip contacts to their tracks: BL and VSS straight up, BLB along the strip to its track
    y_c = cell.y_contacts
    y = cell.y_mid
    if cell.fingers == 1:
        canvas.rect("Metal1", EDGE_M1, y - cell.bl_half, cell.bl_right, y + cell.bl_half)
        wide = max(2 * VIA1_END, ceil_div(M1.area, 2 * VIA1_SIDE))
        canvas.rect("Metal1", cell.x_vss - wide // 2, y - VIA1_SIDE, cell.x_vss + wide // 2, y + VIA1_SIDE)
    else:
        # The rows' contacts are joined: BL, VSS and BLB in blocks that take their vias, LOW0 and LOW1 by
        # straps, so that the two fingers share their LOW nodes.
        for x in (cell.x_low0, cell.x_low1):
            canvas.rect("Metal1", x - HALF, y_c[0], x + HALF, y_c[-1])
            for y_row in y_c:
                contact_pad(canvas, x, y_row)
        for x in (cell.x_bl, cell.x_vss, cell.x_blb):
            canvas.rect("Metal1", x - VIA1_END, y_c[0] - HALF, x + VIA1_END, y_c[-1] + HALF)
    canvas.rect("Metal1", cell.x_blb - HALF - CONT.above_end, y - VIA1_SIDE, BLB_X + VIA1_END, y + VIA1_SIDE)
    for x in (BL_X, cell.x_vss, BLB_X):
        draw.square(canvas, "Via1", x, y, VIA1.size)

    # WRITE: a contact on each enable gate, joined on Metal1, down to its Metal3 line through Metal2
    y = cell.y_write
    for x in (cell.x_en0, cell.x_en1):
        poly_contact(canvas, x, y)
    canvas.rect("Metal1", cell.x_en0 - HALF - CONT.above_end, y - HALF, cell.x_en1 + HALF + CONT.above_end, y + HALF)
    canvas.rect("Metal1", cell.x_write - VIA1_END, y - VIA1_SIDE, cell.x_write + VIA1_END, y + VIA1_SIDE)
    draw.square(canvas, "Via1", cell.x_write, y, VIA1.size)
    top = y + VIA1.size // 2 + VIA1.above_end
    bottom = min(cell.y_write_m3 - VIA2.size // 2 - VIA2.below_end, top - ceil_div(M2.area, TRACK))
    canvas.rect("Metal2", cell.x_write - TRACK // 2, bottom, cell.x_write + TRACK // 2, top)
    draw.square(canvas, "Via2", cell.x_write, cell.y_write_m3, VIA2.size)


def draw_inverter(canvas, cell):
    n, p = cell.invert_n, cell.invert_p

    # INVERT_N with the p+ tie under its VSS contact
    x = cell.x_n
    draw.chain(canvas, cell.y_nvss, x, [Contacted(), n, Contacted()], vertical=True,
               before=cell.y_nvss - HALF - cell.n_bottom)
    draw.contact(canvas, x, cell.y_ptie)
    tie_left, tie_right = span(x, cell.n_width)
    psd_wide = max(tie_right - tie_left + 2 * PSD_OVER_P_IN_PWELL, ceil_div(PSD_AREA, cell.psd_top - EDGE_PSD))
    canvas.rect("pSD", tie_left - PSD_OVER_P_IN_PWELL, EDGE_PSD, tie_left - PSD_OVER_P_IN_PWELL + psd_wide, cell.psd_top)

    # INVERT_P, its butted n-well tie, pSD and n-well
    y = cell.y_p
    draw.chain(canvas, cell.x_vdd, y, [Contacted(), p, Contacted()], vertical=False,
               before=cell.x_vdd - HALF - cell.ntie_left)
    draw.contact(canvas, cell.x_ntie, y)
    gate_low, gate_high = draw.across(y, p.w, "centre")
    p_low, p_high = cell.p_bottom, cell.p_top
    canvas.rect("pSD", cell.p_psd[0], min(p_low - PSD_OVER_P_IN_NWELL, gate_low - PSD_OVER_PGATE),
                cell.p_psd[1], max(p_high + PSD_OVER_P_IN_NWELL, gate_high + PSD_OVER_PGATE))
    canvas.rect("NWell", cell.well_left, p_low - NWELL_OVER_P, PITCH, p_high + NWELL_OVER_P)

    # DIN: the line from INVERT_N's gate to INVERT_P's, and INVERT_P's gate down to the contact under it
    start, end = cell.p_gate
    canvas.rect("GatPoly", cell.x_n - n.w // 2 - POLY_ENDCAP, cell.y_line, end, cell.y_line + n.l)
    canvas.rect("GatPoly", start, cell.y_din, end, cell.y_line + n.l)
    poly_contact(canvas, cell.x_pgate, cell.y_din)
    din_left, din_bottom, din_top = cell.din_m1
    din_right = max(cell.x_pgate + HALF + CONT.above_end, DIN_X + VIA1_END,
                    din_left + ceil_div(M1.area, din_top - din_bottom))
    canvas.rect("Metal1", din_left, din_bottom, din_right, din_top)
    draw.square(canvas, "Via1", DIN_X, cell.y_din, VIA1.size)
    canvas.rect("Metal2", DIN_X - TRACK // 2, 0, DIN_X + TRACK // 2,
                max(cell.y_din + VIA1.size // 2 + VIA1.above_end, ceil_div(M2.area, TRACK)))

    # DATA0's contact, and DIN_N on Metal1 from INVERT_N's drain through it to INVERT_P's drain
    poly_contact(canvas, cell.x_data0, cell.y_data0)
    y = cell.y_data0
    canvas.rect("Metal1", cell.x_n - HALF, y - HALF, cell.x_pdrain + HALF, y + HALF)
    canvas.rect("Metal1", cell.x_n - HALF, cell.y_ndrain - HALF - CONT.above_end, cell.x_n + HALF, y)
    contact_pad(canvas, cell.x_pdrain, cell.y_p)
    canvas.rect("Metal1", cell.x_pdrain - HALF, cell.y_p, cell.x_pdrain + HALF, y)

    # VDDA: the n-well tie and INVERT_P's source, up to VDDA's track
    y = cell.y_p
    canvas.rect("Metal1", cell.x_ntie - HALF - CONT.above_end, y - HALF, cell.x_vdd + HALF + CONT.above_end, y + HALF)
    canvas.rect("Metal1", VDDA_X - VIA1_END, y - VIA1_SIDE, VDDA_X + VIA1_END, y + VIA1_SIDE)
    draw.square(canvas, "Via1", VDDA_X, y, VIA1.size)

    # VSS: INVERT_N's source and the p+ tie, across to the spine at the bottom rail's via
    canvas.rect("Metal1", x - HALF, cell.y_ptie - HALF - CONT.above_end, x + HALF, cell.y_nvss + HALF + CONT.above_end)
    canvas.rect("Metal1", x - HALF, RAIL_VIA - VIA1_SIDE, cell.x_vss + VIA1_END, RAIL_VIA + VIA1_SIDE)
    draw.square(canvas, "Via1", cell.x_vss, RAIL_VIA, VIA1.size)


def build(invert_n, invert_p, enable, data):
    fingers = enable.fingers
    if data.fingers != fingers:
        raise SystemExit(f"write_driver.data: draws as many fingers as write_driver.enable ({fingers}), not {data.fingers}")
    cell = Cell(gate(invert_n, "invert_n"), gate(invert_p, "invert_p"), gate(enable, "enable", (1, 2)),
                gate(data, "data", (1, 2)), fingers)
    canvas = draw.Canvas(NAME)
    width, height = PITCH, cell.height
    draw_strip(canvas, cell)
    draw_inverter(canvas, cell)

    # Metal2 tracks: BL, VDDA, BLB and the VSS spine through the whole height
    half = TRACK // 2
    for x in (BL_X, VDDA_X, BLB_X, cell.x_vss):
        canvas.rect("Metal2", x - half, 0, x + half, height)

    # Metal3: VSS rails on both edges, joined by the spine, and WRITE
    draw.vss_rails(canvas, width, height)
    for y in (RAIL_VIA, height - RAIL_VIA):
        draw.square(canvas, "Via2", cell.x_vss, y, VIA2.size)
    canvas.rect("Metal3", 0, cell.y_write_m3 - M3.width // 2, width, cell.y_write_m3 + M3.width // 2)

    # ports
    draw.label(canvas, "Metal2", "BL", BL_X, cell.y_mid)
    draw.label(canvas, "Metal2", "BLB", BLB_X, cell.y_mid)
    draw.label(canvas, "Metal2", "VDDA", VDDA_X, cell.y_p)
    draw.label(canvas, "Metal2", "DIN", DIN_X, cell.y_din)
    draw.label(canvas, "Metal3", "WRITE", width // 2, cell.y_write_m3)
    draw.label(canvas, "Metal3", "VSS", width // 2, height - RAIL_VIA)

    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, cell


def main(argv=None):
    draw.command(NAME, "write_driver", build, __doc__, argv)


if __name__ == "__main__":
    main()
