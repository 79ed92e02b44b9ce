"""Draws the SHERD row driver from the sizes file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACTED, CONTACT_SPACE, CONTACT_TO_GATE, CONTACT_TO_NARROW_GATE,
    CUT, GRID, METAL, NWELL_OVER_P, NWELL_OVER_TIE, NWELL_TO_N, POLY_CONTACT_TO_ACTIV, POLY_ENDCAP,
    POLY_OVER_CONTACT, POLY_SPACE, POLY_TO_ACTIV, PSD_AREA, PSD_OVER_PGATE, PSD_OVER_P_CONTACT,
    PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_OVER_TIE, PSD_SPACE, PSD_TO_N, PSD_TO_N_CONTACT, RAIL_VIA,
    TIE_OVER_PSD, on_grid,
)

NAME = "sherd_row_driver"

# Row pitch of the array, and its word line and VSS rails on Metal3
HEIGHT = 2175
WL_LOW, WL_HIGH = 930, 1130
WL_Y = (WL_LOW + WL_HIGH) // 2

M1, M2, M3 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
HALF = CONTACT // 2
REGION = HALF + ACTIV_OVER_CONTACT  # half the contacted width of diffusion
POLY_PAD = HALF + POLY_OVER_CONTACT  # half side of the poly around a gate contact
CONT_END = HALF + CONT.above_end  # Metal1 endcap half length over a contact
VIA1_END, VIA1_SIDE = VIA1.size // 2 + VIA1.below_end, VIA1.size // 2 + VIA1.below  # Metal1 around a Via1
VIA_M2_END, VIA_M2_SIDE = VIA1.size // 2 + VIA1.above_end, VIA1.size // 2 + VIA1.above  # Metal2 around Via1 or Via2
# Half spacings kept from an edge that a mirrored or unknown neighbour faces
EDGE_ACTIV, EDGE_POLY, EDGE_PSD = ACTIV_SPACE // 2, POLY_SPACE // 2, PSD_SPACE // 2
EDGE_M1, EDGE_M2, EDGE_M3 = M1.space // 2, M2.space // 2, M3.space // 2
# The NMOS row sits low enough that its gates' poly keeps half a poly space from the bottom edge.
N_LOW = EDGE_POLY + POLY_ENDCAP
# A PMOS stays inside the n-well that ends at the top and bottom edges in the lone cell.
P_MAX = HEIGHT - NWELL_OVER_P
# Butted tie along a row: from the end region's contact to the tie's own contact, and on to the end of the diffusion
TIE_CUT = HALF + max(PSD_TO_N_CONTACT, PSD_OVER_P_CONTACT)
TIE_CONTACT = TIE_CUT + max(PSD_TO_N_CONTACT, PSD_OVER_P_CONTACT) + HALF
TIE_END = max(TIE_CONTACT + REGION, TIE_CUT + max(PSD_OVER_TIE, TIE_OVER_PSD))


def gate(device, name):
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % (2 * GRID) or l % (2 * GRID):
        raise SystemExit(f"row_driver.{name}: w and l must be multiples of {2 * GRID} nm")
    return Gate(w, l, device.fingers)


@dataclass(frozen=True)
class Gate:
    w: int
    l: int
    fingers: int = 1


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


def to_gate(region, gate_width):
    """Contact centre to gate edge: a contact region wider than its gate stays clear of the gate's poly."""
    return HALF + (CONTACT_TO_NARROW_GATE if region > gate_width else CONTACT_TO_GATE)


def contacts_across(width):
    """How many contacts fit side by side across a contacted region."""
    return max(1, (width - 2 * ACTIV_OVER_CONTACT + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))


def contact_span(width):
    """Half the distance between the outer contacts across a region."""
    return (contacts_across(width) - 1) * (CONTACT + CONTACT_SPACE) // 2


@dataclass
class Cell:
    """Positions of the row driver in nm.

    The decoder NAND3 is drawn in two rows with vertical gates, the NMOS row at the bottom and the PMOS row at
    the top, mirrored so that its VSS and VDDA ends face the left edge and carry the butted ties. The word line
    driver is drawn in columns with horizontal gates on the right: the DRIVE_P columns, one for each finger, and
    the DRIVE_N column beside the right edge, whose word line contact sits right under the Metal3 word line.
    Gate contacts sit in the gap between the NAND rows, between the NAND and the drivers (DEC_N) and between the
    driver columns (WLE_N)."""
    decode_n: Gate
    decode_p: Gate
    drive_n: Gate
    drive_p: Gate

    def __post_init__(self):
        dn, dp, vn, vp = self.decode_n, self.decode_p, self.drive_n, self.drive_p
        for name, device in (("decode_n", dn), ("decode_p", dp), ("drive_n", vn)):
            if device.fingers != 1:
                raise SystemExit(f"row_driver.{name}: drawn with one finger, not {device.fingers}")
        if dn.l != dp.l or vn.l != vp.l:
            raise SystemExit("row_driver: decode_n and decode_p, and drive_n and drive_p, share their gates, so each "
                             "pair needs one length")

        # NAND gate pitch; the lone Via1 pad on the VDDA drain between the DEC_N drains grows sideways to meet the
        # Metal1 area rule
        gap = max(to_gate(max(CONTACTED, dn.w), dn.w), to_gate(max(CONTACTED, dp.w), dp.w))
        self.nand_pitch = 2 * gap + dn.l
        self.vdda_end = self.nand_pitch - CONT_END - M1.space
        self.vdda_side = max(VIA1_SIDE, ceil_div(M1.area, 4 * self.vdda_end))
        if self.vdda_end < VIA1_END:
            raise SystemExit("row_driver.decode_n, decode_p: the NAND gate pitch leaves no room for the VDDA pad")

        # NAND rows across y, low edges aligned
        self.wn = max(CONTACTED, dn.w)
        self.wp = max(CONTACTED, dp.w)
        self.n_top = N_LOW + self.wn
        self.y_n = N_LOW + REGION
        # The PMOS row sits low enough for the DEC_N strap above it and high enough for the wells and the tie
        # implants, and lower still if that keeps its pSD off the top edge. Where it can't, the pSD runs to the
        # edge, where the mirrored neighbour's meets it.
        self.p_low = min(P_MAX - self.wp, HEIGHT - EDGE_M1 - M1.width - M1.space - self.vdda_side - REGION)
        least = max(self.n_top + NWELL_TO_N + NWELL_OVER_P,
                    self.n_top + PSD_OVER_P_IN_PWELL + PSD_SPACE + PSD_OVER_PGATE)
        if self.p_low < least:
            raise SystemExit(f"row_driver.decode_n, decode_p: widths of {dn.w} and {dp.w} nm don't fit in the row "
                             f"height ({least - self.p_low} nm short)")
        self.p_low = max(least, min(self.p_low, HEIGHT - EDGE_PSD - max(dp.w + PSD_OVER_PGATE,
                                                                         self.wp + PSD_OVER_P_IN_NWELL)))
        self.y_p = self.p_low + REGION
        self.p_top = self.p_low + self.wp
        self.strap_low = self.y_p + self.vdda_side + M1.space
        self.strap_high = self.strap_low + M1.width

        # NAND along x: x0 (VSS, VDDA and the ties), A2, x1, A1, x2, A0, x3 (DEC_N)
        self.x0 = TIE_END + NWELL_OVER_TIE
        self.x = [self.x0 + k * self.nand_pitch for k in range(4)]
        self.a = [x + gap for x in self.x[:3]]  # gate starts: A2, A1, A0
        self.a_l = dn.l
        # gate contacts, pushed left off the DEC_N strap at x3 and then off each other
        self.y_a = on_grid((self.n_top + self.p_low) / 2)
        pad_pitch = 2 * POLY_PAD + POLY_SPACE
        self.a_contact = [0, 0, min(self.a[2] + dn.l // 2, self.x[3] - HALF - M1.space - VIA1_SIDE)]
        for k in (1, 0):
            self.a_contact[k] = min(self.a[k] + dn.l // 2, self.a_contact[k + 1] - pad_pitch)
        for k in (1, 2):
            if self.a_contact[k] - POLY_PAD < self.a[k - 1] + dn.l + POLY_SPACE:
                raise SystemExit("row_driver.decode_n, decode_p: no room for the address gate contacts between "
                                 "the NAND gates")
        self.a_m1_low = self.y_n + HALF + M1.space
        self.a_m1_high = self.y_p - self.vdda_side - M1.space
        if self.a_m1_high - self.a_m1_low < ceil_div(M1.area, 2 * VIA1_SIDE) or not (
                self.a_m1_low + VIA1_END <= self.y_a <= self.a_m1_high - VIA1_END) or not (
                self.n_top + POLY_CONTACT_TO_ACTIV + HALF <= self.y_a <= self.p_low - POLY_CONTACT_TO_ACTIV - HALF):
            raise SystemExit("row_driver.decode_n, decode_p: no room for the address gate contacts between the "
                             "NAND rows")
        self.x_end = self.x[3] + REGION

        # driver columns along y: WL, W gate (WLE_N), R, D gate (DEC_N), VDDA for DRIVE_P; VSS, WL, VSS for DRIVE_N
        self.wv = max(CONTACTED, vp.w)
        self.wd = max(CONTACTED, vn.w)
        # half widths of the Metal1 straps over a row of contacts across a column
        self.v_span = max(VIA1_END, contact_span(self.wv) + CONT_END)
        self.d_span = max(VIA1_END, contact_span(self.wd) + CONT_END)
        gap = max(to_gate(self.wv, vp.w), to_gate(self.wd, vn.w))
        self.drive_pitch = 2 * gap + vn.l
        # the columns centred on the word line, or a little above it to keep their pSD off the bottom edge
        middle = WL_Y + max(0, EDGE_PSD + PSD_OVER_P_IN_NWELL + REGION + self.drive_pitch - WL_Y)
        self.r = [middle - self.drive_pitch, middle, middle + self.drive_pitch]
        self.column_low, self.column_high = self.r[0] - REGION, self.r[2] + REGION
        if self.column_low < NWELL_OVER_P or self.column_high > P_MAX:
            raise SystemExit(f"row_driver.drive_n, drive_p: gates of length {vn.l} nm make the driver columns "
                             f"longer than the row")
        self.w_gate = self.r[0] + gap
        self.d_gate = self.r[1] + gap
        self.y_w = self.w_gate + vn.l // 2
        self.y_d = self.d_gate + vn.l // 2

        # between the NAND and the DRIVE_P columns: the DEC_N gate contact and the VDDA track
        self.x_d = self.x_end + max(POLY_TO_ACTIV + POLY_PAD, POLY_CONTACT_TO_ACTIV + HALF)
        column = max(
            self.x_end + NWELL_TO_N + NWELL_OVER_P,
            self.x_end + PSD_TO_N + PSD_OVER_PGATE,
            self.x_d + max(POLY_PAD + POLY_TO_ACTIV, HALF + POLY_CONTACT_TO_ACTIV),
            self.x_d + CONT_END + M1.space + self.v_span - self.wv // 2,
            self.a_contact[2] + 2 * (VIA_M2_SIDE + M2.space) + VIA_M2_SIDE + M2.width // 2 - self.wv // 2,
        )
        self.column_pitch = self.wv + ACTIV_SPACE
        self.columns = [column + k * self.column_pitch for k in range(vp.fingers)]  # left edges
        self.x_v = on_grid((self.a_contact[2] + VIA_M2_SIDE + M2.space + M2.width // 2
                            + self.columns[0] + self.wv // 2 - VIA_M2_SIDE - M2.space - M2.width // 2) / 2)
        self.p_right = self.columns[-1] + self.wv

        # between the DRIVE_P and DRIVE_N columns: the WLE_N gate contact and track
        last = self.columns[-1] + self.wv // 2
        low = max(self.p_right + POLY_CONTACT_TO_ACTIV + HALF, self.p_right + POLY_TO_ACTIV + POLY_PAD,
                  last + self.v_span + M1.space + VIA1_SIDE,
                  last + VIA_M2_SIDE + M2.space + M2.width // 2)
        self.n_left = max(self.p_right + NWELL_OVER_P + NWELL_TO_N,
                          self.p_right + PSD_OVER_PGATE + PSD_TO_N,
                          low + VIA1_SIDE + M1.space + self.d_span - self.wd // 2,
                          low + M2.width // 2 + M2.space + VIA_M2_END - self.wd // 2,
                          low + max(POLY_CONTACT_TO_ACTIV + HALF, POLY_TO_ACTIV + POLY_PAD))
        self.x_n = self.n_left + self.wd // 2
        high = min(self.n_left - POLY_CONTACT_TO_ACTIV - HALF, self.n_left - POLY_TO_ACTIV - POLY_PAD,
                   self.x_n - self.d_span - M1.space - VIA1_SIDE, self.x_n - VIA_M2_END - M2.space - M2.width // 2)
        self.x_w = on_grid((low + high) / 2)
        self.width = max(self.x_n + vn.w // 2 + POLY_ENDCAP + EDGE_POLY, self.n_left + self.wd + EDGE_ACTIV,
                         self.x_n + self.d_span + EDGE_M1)
        self.width = 2 * GRID * math.ceil(self.width / (2 * GRID))

    @property
    def area(self):
        return self.width * HEIGHT / 1e6


# Drawing

def strip(canvas, vertical, line, align, regions, gates):
    """A straight diffusion strip whose contacts lie on line, with pieces aligned as in draw.chain.

    regions: (start, end, contact centres along the strip or []) for each contacted or open region, gates: (start,
    length, width) between them. A region is as wide as the widest of its gates (and CONTACTED where contacted),
    and stops short of a narrower gate's poly, whose own width runs on past it. Only a centred strip gets more
    than one contact across."""
    def box(name, along, crosswise):
        canvas.rect(name, *draw.orient(vertical, along, crosswise))

    widths = []
    for index, (start, end, contacts) in enumerate(regions):
        beside = [gates[k][2] for k in (index - 1, index) if 0 <= k < len(gates)]
        widths.append(max([CONTACTED] * bool(contacts) + beside))
    for index, (start, end, contacts) in enumerate(regions):
        if index > 0 and widths[index] > gates[index - 1][2]:
            start += POLY_TO_ACTIV
        if index < len(gates) and widths[index] > gates[index][2]:
            end -= POLY_TO_ACTIV
        box("Activ", (start, end), draw.across(line, widths[index], align))
        count = contacts_across(widths[index]) if align == "centre" else 1
        for along in contacts:
            for k in range(count):
                offset = (2 * k - count + 1) * (CONTACT + CONTACT_SPACE) // 2
                draw.contact(canvas, *((line + offset, along) if vertical else (along, line)))
    for index, (start, length, width) in enumerate(gates):
        low = start - (POLY_TO_ACTIV if widths[index] > width else 0)
        high = start + length + (POLY_TO_ACTIV if widths[index + 1] > width else 0)
        box("Activ", (low, high), draw.across(line, width, align))
    return widths


def build(decode_n, decode_p, drive_n, drive_p):
    cell = Cell(gate(decode_n, "decode_n"), gate(decode_p, "decode_p"), gate(drive_n, "drive_n"),
                gate(drive_p, "drive_p"))
    canvas = draw.Canvas(NAME)
    draw_nand(canvas, cell)
    draw_drivers(canvas, cell)
    draw_wells(canvas, cell)
    draw_rails(canvas, cell)
    canvas.rect("prBoundary", 0, 0, cell.width, HEIGHT)
    return canvas, cell


def draw_nand(canvas, cell):
    dn, dp = cell.decode_n, cell.decode_p
    x, a, l = cell.x, cell.a, cell.a_l
    tie = cell.x0 - TIE_CONTACT

    # NMOS row: VSS, A2, A1, A0 in series, DEC_N; the inner nodes carry no contact
    strip(canvas, False, cell.y_n, "low",
          [(cell.x0 - TIE_END, a[0], [x[0]]), (a[0] + l, a[1], []), (a[1] + l, a[2], []),
           (a[2] + l, cell.x_end, [x[3]])],
          [(start, l, dn.w) for start in a])
    # PMOS row: VDDA, DEC_N, VDDA, DEC_N between the same gates
    strip(canvas, False, cell.y_p, "low",
          [(cell.x0 - TIE_END, a[0], [x[0]]), (a[0] + l, a[1], [x[1]]), (a[1] + l, a[2], [x[2]]),
           (a[2] + l, cell.x_end, [x[3]])],
          [(start, l, dp.w) for start in a])
    for start in a:
        canvas.rect("GatPoly", start, N_LOW - POLY_ENDCAP, start + l, cell.p_low + dp.w + POLY_ENDCAP)

    # butted ties at the left end: p+ under the NMOS row's VSS, n+ beside the PMOS row's VDDA
    draw.contact(canvas, tie, cell.y_n)
    draw.contact(canvas, tie, cell.y_p)
    cut = cell.x0 - TIE_CUT
    psd_low, psd_high = EDGE_PSD, cell.p_low - PSD_OVER_PGATE - PSD_SPACE
    psd_width = max(TIE_END - TIE_CUT + PSD_OVER_P_IN_PWELL, ceil_div(PSD_AREA, psd_high - psd_low))
    canvas.rect("pSD", cut - psd_width, psd_low, cut, psd_high)

    # address gate contacts with Metal2 pins, in the gap between the rows
    for k, start in enumerate(a):
        cx = cell.a_contact[k]
        canvas.rect("GatPoly", min(cx - POLY_PAD, start), cell.y_a - POLY_PAD, max(cx + POLY_PAD, start + l),
                    cell.y_a + POLY_PAD)
        draw.contact(canvas, cx, cell.y_a)
        canvas.rect("Metal1", cx - VIA1_SIDE, cell.a_m1_low, cx + VIA1_SIDE, cell.a_m1_high)
        draw.square(canvas, "Via1", cx, cell.y_a, VIA1.size)
    pin_high = cell.y_p - VIA_M2_SIDE - M2.space
    pin_low = pin_high - ceil_div(M2.area, M2.width)
    if pin_low > cell.y_a - VIA_M2_END:
        pin_low, pin_high = cell.y_a - VIA_M2_END, cell.y_a - VIA_M2_END + ceil_div(M2.area, M2.width)
    for k, name in enumerate(("A2", "A1", "A0")):
        cx = cell.a_contact[k]
        canvas.rect("Metal2", cx - M2.width // 2, pin_low, cx + M2.width // 2, pin_high)
        draw.label(canvas, "Metal2", name, cx, cell.y_a)

    # VSS: the NMOS row's source and the tie, down to the bottom rail
    canvas.rect("Metal1", tie - VIA1_END, cell.y_n - HALF, x[0] + CONT_END, cell.y_n + HALF)
    canvas.rect("Metal1", tie - VIA1_END, RAIL_VIA - VIA1_SIDE, tie + VIA1_END, cell.y_n + HALF)
    draw.square(canvas, "Via1", tie, RAIL_VIA, VIA1.size)
    draw.square(canvas, "Via2", tie, RAIL_VIA, VIA2.size)
    canvas.rect("Metal2", tie - VIA_M2_END, EDGE_M2, tie + VIA_M2_END, EDGE_M2 + ceil_div(M2.area, 2 * VIA_M2_END))

    # VDDA: the PMOS row's sources and the tie, up to Metal2
    canvas.rect("Metal1", tie - CONT_END, cell.y_p - VIA1_SIDE, x[0] + VIA1_END, cell.y_p + VIA1_SIDE)
    canvas.rect("Metal1", x[2] - cell.vdda_end, cell.y_p - cell.vdda_side, x[2] + cell.vdda_end,
                cell.y_p + cell.vdda_side)
    for along in (x[0], x[2]):
        draw.square(canvas, "Via1", along, cell.y_p, VIA1.size)
    canvas.rect("Metal2", x[0] - VIA_M2_END, cell.y_p - VIA_M2_SIDE, cell.x_v, cell.y_p + VIA_M2_SIDE)

    # DEC_N: the NMOS drain up the right end, the PMOS drains over a strap above the row, out to the drivers' gate
    canvas.rect("Metal1", x[3] - CONT_END, cell.y_n - HALF, x[3] + CONT_END, cell.y_n + HALF)
    canvas.rect("Metal1", x[3] - HALF, cell.y_n - HALF, x[3] + HALF, cell.strap_high)
    for along in (x[1], x[3]):
        canvas.rect("Metal1", along - CONT_END, cell.y_p - HALF, along + CONT_END, cell.y_p + HALF)
    canvas.rect("Metal1", x[1] - HALF, cell.y_p, x[1] + HALF, cell.strap_high)
    canvas.rect("Metal1", x[1] - HALF, cell.strap_low, x[3] + HALF, cell.strap_high)
    canvas.rect("Metal1", x[3] - HALF, cell.y_d - HALF, cell.x_d + CONT_END, cell.y_d + HALF)
    canvas.rect("Metal1", x[3] - HALF, cell.y_d, x[3] + CONT_END, cell.y_p)  # no notch between strap and drain
    draw.contact(canvas, cell.x_d, cell.y_d)
    canvas.rect("GatPoly", cell.x_d - POLY_PAD, cell.y_d - POLY_PAD, cell.x_d + POLY_PAD, cell.y_d + POLY_PAD)

    # implants
    psd_top = max(cell.p_low + dp.w + PSD_OVER_PGATE, cell.p_top + PSD_OVER_P_IN_NWELL)
    if psd_top > HEIGHT - EDGE_PSD:
        psd_top = HEIGHT  # the mirrored neighbour's pSD meets it
    canvas.rect("pSD", cut, cell.p_low - PSD_OVER_PGATE, cell.columns[0], psd_top)


def draw_drivers(canvas, cell):
    vn, vp = cell.drive_n, cell.drive_p
    r, l = cell.r, vn.l
    top = cell.column_high
    centres = [left + cell.wv // 2 for left in cell.columns]

    def column(centre, middle, width):
        strip(canvas, True, centre, "centre",
              [(cell.column_low, cell.w_gate, [r[0]]), (cell.w_gate + l, cell.d_gate, middle),
               (cell.d_gate + l, top, [r[2]])],
              [(cell.w_gate, l, width), (cell.d_gate, l, width)])

    # DRIVE_P columns: WL, WLE_N gate, RISE, DEC_N gate, VDDA; RISE needs a contact only to join fingers
    rise = [r[1]] if vp.fingers > 1 else []
    for centre in centres:
        column(centre, rise, vp.w)
    # DRIVE_N column: VSS, WLE_N gate, WL, DEC_N gate, VSS
    column(cell.x_n, [r[1]], vn.w)

    # gate lines: DEC_N from its contact beside the NAND, WLE_N from its contact between the columns
    first = centres[0] - vp.w // 2
    end = cell.x_n + vn.w // 2 + POLY_ENDCAP
    canvas.rect("GatPoly", cell.x_d, cell.d_gate, end, cell.d_gate + l)
    canvas.rect("GatPoly", first - POLY_ENDCAP, cell.w_gate, end, cell.w_gate + l)
    canvas.rect("GatPoly", cell.x_w - POLY_PAD, cell.y_w - POLY_PAD, cell.x_w + POLY_PAD, cell.y_w + POLY_PAD)
    draw.contact(canvas, cell.x_w, cell.y_w)
    w_m1 = ceil_div(M1.area, 2 * VIA1_SIDE) // 2
    canvas.rect("Metal1", cell.x_w - VIA1_SIDE, cell.y_w - w_m1, cell.x_w + VIA1_SIDE, cell.y_w + w_m1)
    draw.square(canvas, "Via1", cell.x_w, cell.y_w, VIA1.size)
    canvas.rect("Metal2", cell.x_w - M2.width // 2, 0, cell.x_w + M2.width // 2, HEIGHT)
    draw.label(canvas, "Metal2", "WLE_N", cell.x_w, cell.y_w)

    # DRIVE_P Metal1 straps: WL at the bottom, RISE in the middle, VDDA at the top
    left, right = centres[0], centres[-1]
    # WL grows downwards and VDDA upwards where a lone column leaves them short of the Metal1 area.
    span = cell.v_span
    grow = max(0, ceil_div(M1.area, right - left + 2 * span) - 2 * VIA1_SIDE)
    canvas.rect("Metal1", left - span, r[0] - VIA1_SIDE - grow, right + span, r[0] + VIA1_SIDE)
    if rise:
        canvas.rect("Metal1", left - span, r[1] - HALF, right + span, r[1] + HALF)
    canvas.rect("Metal1", left - span, r[2] - VIA1_SIDE, right + span, r[2] + VIA1_SIDE + grow)

    # WL: every DRIVE_P column up to the Metal3 word line, and the DRIVE_N drain right under it
    for centre in centres:
        draw.square(canvas, "Via1", centre, r[0], VIA1.size)
        draw.square(canvas, "Via2", centre, WL_Y, VIA2.size)
        canvas.rect("Metal2", centre - VIA_M2_SIDE, r[0] - VIA_M2_END, centre + VIA_M2_SIDE, WL_Y + VIA_M2_END)
    span = cell.d_span
    wl_side = max(VIA1_SIDE, ceil_div(M1.area, 4 * span))
    canvas.rect("Metal1", cell.x_n - span, min(WL_Y - wl_side, r[1] - HALF), cell.x_n + span,
                max(WL_Y + wl_side, r[1] + HALF))
    draw.square(canvas, "Via1", cell.x_n, WL_Y, VIA1.size)
    draw.square(canvas, "Via2", cell.x_n, WL_Y, VIA2.size)
    pad_right = cell.width - EDGE_M2
    pad_left = cell.x_n - VIA_M2_END
    height = max(2 * VIA_M2_END, 2 * ceil_div(M2.area, 2 * (pad_right - pad_left)))
    canvas.rect("Metal2", pad_left, WL_Y - height // 2, pad_right, WL_Y + height // 2)

    # VSS: DRIVE_N's sources down to the bottom rail and up to the top rail
    canvas.rect("Metal1", cell.x_n - span, RAIL_VIA - VIA1_SIDE, cell.x_n + span, r[0] + HALF)
    canvas.rect("Metal1", cell.x_n - span, r[2] - HALF, cell.x_n + span, HEIGHT - RAIL_VIA + VIA1_SIDE)
    height = max(2 * VIA_M2_END, ceil_div(M2.area, pad_right - pad_left))
    for y, low in ((RAIL_VIA, EDGE_M2), (HEIGHT - RAIL_VIA, HEIGHT - EDGE_M2 - height)):
        draw.square(canvas, "Via1", cell.x_n, y, VIA1.size)
        draw.square(canvas, "Via2", cell.x_n, y, VIA2.size)
        canvas.rect("Metal2", pad_left, low, pad_right, low + height)

    # VDDA: DRIVE_P's sources to the track, which the NAND's strap meets from the left
    draw.square(canvas, "Via1", left, r[2], VIA1.size)
    canvas.rect("Metal2", cell.x_v, r[2] - VIA_M2_SIDE, left + VIA_M2_SIDE, r[2] + VIA_M2_SIDE)
    canvas.rect("Metal2", left - VIA_M2_SIDE, r[2] - VIA_M2_END, left + VIA_M2_SIDE, r[2] + VIA_M2_END)
    canvas.rect("Metal2", cell.x_v - M2.width // 2, 0, cell.x_v + M2.width // 2, HEIGHT)
    draw.label(canvas, "Metal2", "VDDA", cell.x_v, WL_Y)

    # implant over the DRIVE_P columns
    low = cell.column_low - PSD_OVER_P_IN_NWELL
    high = cell.column_high + PSD_OVER_P_IN_NWELL
    low = 0 if low < EDGE_PSD else low
    canvas.rect("pSD", cell.columns[0] - PSD_OVER_PGATE, low, cell.p_right + PSD_OVER_PGATE, high)


def draw_wells(canvas, cell):
    # one n-well: over the NAND's PMOS row and its tie, and over the DRIVE_P columns from edge to edge
    column_well = cell.columns[0] - NWELL_OVER_P
    canvas.rect("NWell", 0, cell.p_low - NWELL_OVER_P, max(column_well, cell.x_end + NWELL_OVER_P), HEIGHT)
    canvas.rect("NWell", column_well, 0, cell.p_right + NWELL_OVER_P, HEIGHT)


def draw_rails(canvas, cell):
    width = cell.width
    draw.vss_rails(canvas, width, HEIGHT)
    # the two rails meet in the cell, on a Metal3 strap along the left edge
    canvas.rect("Metal3", EDGE_M3, 0, EDGE_M3 + M3.width, HEIGHT)
    first = cell.columns[0] + cell.wv // 2
    canvas.rect("Metal3", first - VIA_M2_END, WL_LOW, width, WL_HIGH)
    draw.label(canvas, "Metal3", "WL", width - M3.width // 2, WL_Y)
    draw.label(canvas, "Metal3", "VSS", EDGE_M3 + M3.width // 2, WL_Y)


def main(argv=None):
    draw.command(NAME, "row_driver", build, __doc__, argv)


if __name__ == "__main__":
    main()
