"""Draws the SHERD 6T bitcell from the sizes file."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACTED, CUT, GRID, METAL, NWELL_OVER_P, NWELL_OVER_TIE, NWELL_TO_N,
    POLY_CONTACT_TO_ACTIV, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE, POLY_TO_ACTIV, POLY_WIDTH, PSD_AREA,
    PSD_OVER_P_CONTACT, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_OVER_PGATE, PSD_OVER_TIE, PSD_TO_N_CONTACT,
    PSD_TO_NGATE, PSD_WIDTH, TIE_AREA, TIE_OVER_PSD, Contacted, Gate, on_grid,
)
from sherd import sizes  # noqa: E402

NAME = "sherd_bitcell"
RAIL = 200  # VSS rail on Metal1 along the top edge

HALF = CONTACT // 2
POLY_PAD = HALF + POLY_OVER_CONTACT  # half side of the poly around a contact
EDGE_CONTACT = draw.CONTACT_SPACE // 2 + HALF  # a contact beside an edge that a mirror shares
VIA1 = CUT["Via1"]
VIA2 = CUT["Via2"]
M1, M2, M3 = METAL["Metal1"], METAL["Metal2"], METAL["Metal3"]


def gate(device, name):
    if device.fingers != 1:
        raise SystemExit(f"bitcell.{name}: the bitcell draws one finger, not {device.fingers}")
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % GRID or l % GRID or l % (2 * GRID):
        raise SystemExit(f"bitcell.{name}: w and l must be multiples of {GRID} nm, and l of {2 * GRID} nm")
    return Gate(w, l)


def ceil_div(area, side):
    return on_grid(math.ceil(area / side))


@dataclass
class Cell:
    """Every position of the cell, in nm. The left half is drawn as planned and the right half as its mirror."""
    pd: Gate
    ax: Gate
    pu: Gate

    def __post_init__(self):
        pd, ax, pu = self.pd, self.ax, self.pu

        # NMOS column, lined up on its inner edge. The deck does not see the n-well tie, which has no
        # contact of its own, so it takes the wells of neighbouring columns for different nets (NW.b1).
        self.inner = on_grid(max(
            max(ax.w, pd.w) + POLY_ENDCAP + POLY_SPACE // 2,
            max(CONTACTED, ax.w, pd.w) + ACTIV_SPACE // 2,
            draw.rule("NW_b1") // 2 - NWELL_TO_N,
        ))
        self.line = self.inner - ACTIV_OVER_CONTACT - HALF
        self.column_items = [Contacted(), ax, Contacted(), pd, Contacted()]
        column = draw.plan(EDGE_CONTACT, self.column_items)

        # PMOS strip across the middle: Q, PU0, VDD with the n-well tie, PU1, QB
        self.strip_items = [Contacted(), pu, Contacted(between=CONTACTED + 2 * POLY_TO_ACTIV), pu, Contacted()]
        self.x_q = self.inner + NWELL_TO_N + NWELL_OVER_P + ACTIV_OVER_CONTACT + HALF
        strip = draw.plan(self.x_q, self.strip_items)
        self.x_vdd, self.x_qb = strip.contacts[1], strip.contacts[2]
        self.pu0, self.pu1 = strip.gates
        self.width = self.x_q + self.x_qb
        strip_half = on_grid(strip.widths[0] / 2)
        gate_half = on_grid(pu.w / 2)

        # lift the column where the poly below the strip would reach the bottom edge
        below = strip_half + POLY_CONTACT_TO_ACTIV + CONTACT + POLY_OVER_CONTACT + POLY_SPACE // 2
        lift = max(0, below - column.contacts[1], gate_half + POLY_ENDCAP + POLY_SPACE // 2 - column.contacts[1])
        self.first = EDGE_CONTACT + lift
        column = draw.plan(self.first, self.column_items)
        self.y_bl, self.y_q, self.y_vss = column.contacts
        (self.ax0, self.ax1), (self.pd0, self.pd1) = column.gates

        self.strip_low, self.strip_high = draw.across(self.y_q, strip.widths[0], "centre")
        self.gate_low, self.gate_high = draw.across(self.y_q, pu.w, "centre")

        # cross-coupling poly: QB over the strip to the left pull-down, Q under it to PU1
        self.y_qb_contact = self.strip_high + POLY_CONTACT_TO_ACTIV + HALF
        self.y_q_contact = self.strip_low - POLY_CONTACT_TO_ACTIV - HALF
        self.poly_rail = self.y_qb_contact - POLY_PAD
        self.x_pu1 = (self.pu1[0] + self.pu1[1]) // 2

        # implants and ties
        self.psd_top = max(self.gate_high + PSD_OVER_PGATE, self.strip_high + PSD_OVER_P_IN_NWELL,
                           self.y_q + HALF + PSD_OVER_P_CONTACT)
        self.psd_bottom = min(self.gate_low - PSD_OVER_PGATE, self.strip_low - PSD_OVER_P_IN_NWELL)
        self.well_tie_top = self.psd_top + max(TIE_OVER_PSD, ceil_div(TIE_AREA, CONTACTED)) + 2 * GRID
        self.tie_bottom = max(self.y_vss + HALF + PSD_TO_N_CONTACT, self.pd1 + PSD_TO_NGATE)
        tie_width = column.widths[-1]
        tie_length = max(PSD_OVER_TIE, ceil_div(TIE_AREA, tie_width) + 2 * GRID)

        # A p+ tie that reached the top edge would have no pSD around it in the cell alone, so it stops
        # half a diffusion space short and the pSD runs on to the edge.
        self.height = on_grid(max(
            self.tie_bottom + tie_length + ACTIV_SPACE // 2,
            self.tie_bottom + PSD_WIDTH,
            self.well_tie_top + NWELL_OVER_TIE,
            self.y_qb_contact + POLY_PAD + POLY_SPACE // 2,
            self.y_qb_contact + HALF + M1.space + RAIL,
        ))
        self.tie_psd_right = max(self.inner + PSD_OVER_P_IN_PWELL, ceil_div(PSD_AREA, self.height - self.tie_bottom))

        # word line contact in the gap between the column and the strip
        via_half = VIA1.size // 2
        self.wl_m1_half = via_half + VIA1.below_end
        bl_m1_right = self.line + via_half + VIA1.below
        bl_m2_right = self.line + M2.width // 2
        self.x_wl = on_grid(self.inner + max(
            POLY_CONTACT_TO_ACTIV + HALF,
            POLY_TO_ACTIV + POLY_PAD,
            bl_m1_right - self.inner + M1.space + self.wl_m1_half,
            bl_m2_right - self.inner + M2.space + M2.width // 2,
        ))
        self.wl_m3_half = on_grid(VIA2.size / 2 + VIA2.above_end)
        self.y_wl = on_grid(max(POLY_SPACE // 2 + POLY_PAD, M3.space / 2 + self.wl_m3_half))
        self.wl_m1_top = self.y_q - HALF - M1.space
        if self.wl_m1_top < self.y_wl + via_half + VIA1.below:
            raise SystemExit("bitcell: no room for the word line's Metal1 pad below the storage node")
        if self.x_wl + self.wl_m1_half + M1.space > self.x_q - HALF:
            raise SystemExit("bitcell: no room for the word line's Metal1 pad beside the PMOS strip")


def draw_side(canvas, cell, bit_line, riser):
    """The NMOS column, its substrate tie, word line contact and wiring, in the left half's coordinates.

    riser is the near edge of the pull-up gate that the pull-down's poly rail runs to."""
    inner, line = cell.inner, cell.line
    after = cell.height - ACTIV_SPACE // 2 - (cell.y_vss + HALF)
    draw.chain(canvas, cell.first, line, cell.column_items, vertical=True, align="high", before=cell.first - HALF, after=after)

    # substrate tie above the VSS source
    canvas.rect("pSD", 0, cell.tie_bottom, cell.tie_psd_right, cell.height)

    # word line: access gate poly out to a contact, then up to Metal3
    pad_bottom = min(cell.y_wl - POLY_PAD, cell.ax0)
    pad_top = max(cell.y_wl + POLY_PAD, cell.ax1)
    canvas.rect("GatPoly", inner, cell.ax0, cell.x_wl, cell.ax1)
    canvas.rect("GatPoly", cell.x_wl - POLY_PAD, pad_bottom, cell.x_wl + POLY_PAD, pad_top)
    draw.contact(canvas, cell.x_wl, cell.y_wl)
    draw.square(canvas, "Via1", cell.x_wl, cell.y_wl, VIA1.size)
    draw.square(canvas, "Via2", cell.x_wl, cell.y_wl, VIA2.size)
    m1_bottom = M1.space // 2
    m1_half = max(cell.wl_m1_half, on_grid(math.ceil(M1.area / (cell.wl_m1_top - m1_bottom)) / 2))
    canvas.rect("Metal1", cell.x_wl - m1_half, m1_bottom, cell.x_wl + m1_half, cell.wl_m1_top)
    m2_bottom = on_grid(M2.space / 2)
    m2_top = max(cell.y_wl + VIA1.size // 2 + VIA2.below_end, m2_bottom + ceil_div(M2.area, M2.width))
    canvas.rect("Metal2", cell.x_wl - M2.width // 2, m2_bottom, cell.x_wl + M2.width // 2, m2_top)

    # pull-down gate poly over to the strip's rail
    connector = inner + POLY_TO_ACTIV, inner + POLY_TO_ACTIV + POLY_WIDTH
    canvas.rect("GatPoly", inner, cell.pd0, connector[1], cell.pd1)
    canvas.rect("GatPoly", connector[0], min(cell.pd0, cell.poly_rail), connector[1], max(cell.pd1, cell.poly_rail + POLY_WIDTH))
    canvas.rect("GatPoly", connector[0], cell.poly_rail, riser, cell.poly_rail + POLY_WIDTH)

    # bit line, its via clear of the mirrored neighbour's
    via_half = VIA1.size // 2
    via_y = max(cell.y_bl, on_grid(VIA1.space / 2) + via_half)
    draw.square(canvas, "Via1", line, via_y, VIA1.size)
    bl_top = cell.y_q - HALF - M1.space
    bl_width = max(VIA1.size + 2 * VIA1.below, ceil_div(M1.area, bl_top))
    canvas.rect("Metal1", line + via_half + VIA1.below - bl_width, 0, line + via_half + VIA1.below, bl_top)
    canvas.rect("Metal2", line - M2.width // 2, 0, line + M2.width // 2, cell.height)
    draw.label(canvas, "Metal2", bit_line, line, on_grid(cell.height / 2))

    # storage node out to the strip, and the VSS source up to the rail
    end = CUT["Cont"].above_end
    canvas.rect("Metal1", line - HALF - end, cell.y_q - HALF, cell.x_q + HALF + end, cell.y_q + HALF)
    canvas.rect("Metal1", line - HALF, cell.y_vss - HALF - end, line + HALF, cell.height)


def build(pd, ax, pu):
    cell = Cell(gate(pd, "pd"), gate(ax, "ax"), gate(pu, "pu"))
    canvas = draw.Canvas(NAME)
    draw_side(canvas, cell, "BL", cell.pu0[1])
    draw_side(draw.Mirrored(canvas, cell.width), cell, "BLB", cell.width - cell.pu1[0])
    end = CUT["Cont"].above_end
    width, height = cell.width, cell.height

    # PMOS strip and the n-well tie above its VDD source
    draw.chain(canvas, cell.x_q, cell.y_q, cell.strip_items, vertical=False)
    canvas.rect("Activ", cell.x_vdd - CONTACTED // 2, cell.y_q, cell.x_vdd + CONTACTED // 2, cell.well_tie_top)
    canvas.rect("pSD", cell.x_q - HALF - ACTIV_OVER_CONTACT - PSD_OVER_P_IN_NWELL, cell.psd_bottom,
                cell.x_qb + HALF + ACTIV_OVER_CONTACT + PSD_OVER_P_IN_NWELL, cell.psd_top)
    canvas.rect("NWell", cell.inner + NWELL_TO_N, 0, width - cell.inner - NWELL_TO_N, height)

    # cross-coupling poly: PU0 up to the QB rail and pad, PU1 down to the Q pad
    canvas.rect("GatPoly", cell.pu0[0], cell.gate_low - POLY_ENDCAP, cell.pu0[1], cell.poly_rail + POLY_WIDTH)
    canvas.rect("GatPoly", cell.x_q - POLY_PAD, cell.poly_rail, cell.x_q + POLY_PAD, cell.poly_rail + 2 * POLY_PAD)
    draw.contact(canvas, cell.x_q, cell.y_qb_contact)
    canvas.rect("GatPoly", cell.pu1[0], cell.y_q_contact, cell.pu1[1], cell.poly_rail + POLY_WIDTH)
    canvas.rect("GatPoly", cell.x_pu1 - POLY_PAD, cell.y_q_contact - POLY_PAD, cell.x_pu1 + POLY_PAD, cell.y_q_contact + POLY_PAD)
    draw.contact(canvas, cell.x_pu1, cell.y_q_contact)

    # Q bridge under the strip, QB bridge over it
    canvas.rect("Metal1", cell.x_q - HALF, cell.y_q_contact - HALF, cell.x_q + HALF, cell.y_q)
    canvas.rect("Metal1", cell.x_q - HALF, cell.y_q_contact - HALF, cell.x_pu1 + HALF + end, cell.y_q_contact + HALF)
    canvas.rect("Metal1", cell.x_qb - HALF, cell.y_q, cell.x_qb + HALF, cell.y_qb_contact + HALF)
    canvas.rect("Metal1", cell.x_q - HALF - end, cell.y_qb_contact - HALF, cell.x_qb + HALF, cell.y_qb_contact + HALF)

    # VDD up to Metal2
    via_half = VIA1.size // 2
    draw.square(canvas, "Via1", cell.x_vdd, cell.y_q, VIA1.size)
    draw.pad(canvas, "Metal1", cell.x_vdd, cell.y_q, 2 * (via_half + VIA1.below_end), VIA1.size + 2 * VIA1.below)
    canvas.rect("Metal2", cell.x_vdd - M2.width // 2, 0, cell.x_vdd + M2.width // 2, height)
    draw.label(canvas, "Metal2", "VDD", cell.x_vdd, on_grid(height / 2))

    # VSS rail and word line
    canvas.rect("Metal1", 0, height - RAIL, width, height)
    draw.label(canvas, "Metal1", "VSS", on_grid(width / 2), height - RAIL // 2)
    canvas.rect("Metal3", 0, cell.y_wl - cell.wl_m3_half, width, cell.y_wl + cell.wl_m3_half)
    draw.label(canvas, "Metal3", "WL", on_grid(width / 2), cell.y_wl)

    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--sizes", default=str(sizes.SIZES), help="sizes file (default design/sizes.toml)")
    args = parser.parse_args(argv)
    try:
        table = sizes.load(args.sizes)
        devices = [sizes.device(table, "bitcell", name) for name in ("pd", "ax", "pu")]
    except sizes.SizesError as error:
        raise SystemExit(str(error)) from None
    canvas, cell = build(*devices)
    canvas.write(args.out)
    print(f"{NAME}: {cell.width / 1000:g} x {cell.height / 1000:g} um, {cell.width * cell.height / 1e6:.3f} um2 -> {args.out}")


if __name__ == "__main__":
    main()
