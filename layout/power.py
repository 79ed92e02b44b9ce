"""Draws the SHERD power cell (VDDA header, retention clamp, their break-before-make driver and the VDDA decap) from the
sizes file."""

import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import draw  # noqa: E402
from draw import (  # noqa: E402
    ACTIV_OVER_CONTACT, ACTIV_SPACE, CONTACT, CONTACT_SPACE, CONTACT_TO_GATE, CONTACT_TO_NARROW_GATE, CONTACTED,
    CUT, GRID, METAL, NWELL_OVER_P, NWELL_TO_N, NWELL_TO_TIE, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE, POLY_TO_ACTIV,
    PSD_OVER_PGATE, PSD_OVER_P_IN_NWELL, PSD_OVER_P_IN_PWELL, PSD_SPACE, PSD_TO_N, PSD_TO_NGATE, PSD_TO_N_IN_NWELL, on_grid,
)
from sherd import sizes  # noqa: E402

NAME = "sherd_power"
BLOCK = "power"
DEVICES = tuple(sizes.MODELS[BLOCK])

# Drawn range of each device: finger width and length in um, and finger counts
RANGES = {
    "header": ((1.0, 2.0), (0.13, 0.5), range(2, 65, 2)),
    "clamp": ((0.7, 2.0), (0.13, 0.5), range(1, 9)),
    "decap": ((2.0, 2.0), (2.0, 2.0), range(4, 49)),
    "drive_n": ((0.15, 0.5), (0.13, 0.13), range(1, 9)),
    "drive_p": ((0.15, 0.5), (0.13, 0.13), range(1, 9)),
    "gate_n": ((0.15, 0.5), (0.13, 0.13), range(1, 2)),
    "gate_p": ((0.15, 0.5), (0.13, 0.13), range(1, 2)),
    "delay_n": ((0.15, 0.5), (0.13, 1.0), range(1, 2)),
    "delay_p": ((0.15, 0.5), (0.13, 1.0), range(1, 2)),
}

M1, M2 = METAL["Metal1"], METAL["Metal2"]
CONT, VIA1, VIA2 = CUT["Cont"], CUT["Via1"], CUT["Via2"]
HALF = CONTACT // 2
REGION = HALF + ACTIV_OVER_CONTACT  # half a contacted region
POLY_PAD = HALF + POLY_OVER_CONTACT
CONT_END = HALF + CONT.above_end  # Metal1 over a contact, endcap side
VIA1_SIDE, VIA1_END = VIA1.size // 2 + VIA1.below, VIA1.size // 2 + VIA1.below_end  # Metal1 around Via1
M2_SIDE, M2_END = VIA1.size // 2 + VIA1.above, VIA1.size // 2 + VIA1.above_end  # Metal2 around Via1 or Via2
M3_END = VIA2.size // 2 + VIA2.above_end
CONTACT_PITCH = CONTACT + CONTACT_SPACE
EDGE_M1, EDGE_M2, EDGE_PSD = M1.space // 2, M2.space // 2, PSD_SPACE // 2
# Space kept from Metal2 and Metal3 lines wider than the wide-metal rule's width, with a little to spare
WIDE = draw.rule("Mn_e") + 2 * GRID
# Arrays of Via2 keep more than the large-array space between cuts both ways, so the deck never sees an array.
VIA_ARRAY_PITCH = VIA2.size + draw.rule("Vn_b1") + 2 * GRID
VIA1_PITCH = VIA1.size + VIA1.space

# Logic channel: Metal1 tracks between the NMOS and PMOS rows, drains joined on bars at either side
TRACK = 2 * VIA1_SIDE
TRACK_PITCH = max(TRACK + M1.space, VIA1_PITCH)  # an output's vias on its bar and its track may line up
# From the diffusion edge facing the channel to the centre of the drain bar, past the source pads
BAR_OFFSET = CONT_END - REGION + M1.space + VIA1_SIDE
STAGE_GAP = 2 * REGION + ACTIV_SPACE  # contact to contact across the break between stages

# Header rows: the zone between two rows holds a poly bar (VDDA side) or an n-well tie (VDD side)
TIE = CONTACTED
VDDA_ZONE = 2 * POLY_ENDCAP + 2 * POLY_PAD
VDD_ZONE = 2 * (PSD_OVER_PGATE + PSD_TO_N_IN_NWELL) + TIE
TIE_PITCH = 2 * CONTACT_PITCH
# Metal1 over each column of contacts is as wide as it may be before the wide-metal space applies between
# the columns, for the current of the fingers beside it.
HEADER_STRAP = draw.rule("M1_e_w")
STRAP_GAP = 300  # between the Metal3 straps
STRAP_PAIR = 8000  # about this wide for each VDD and VDDA pair of straps

# Decap rows above the header: the zone between two rows holds a VDDA poly bar or a substrate tie (VSS)
TIE_GAP = on_grid(max(ACTIV_SPACE, PSD_OVER_P_IN_PWELL + PSD_TO_NGATE, POLY_ENDCAP + POLY_TO_ACTIV))  # row to tie
TIE_ZONE = 2 * TIE_GAP + TIE
DECAP_BOTTOM = max(NWELL_TO_TIE + TIE + TIE_GAP, NWELL_TO_N)  # from the header's n-well to the first row
DECAP_TOP = {"VSS": TIE_GAP + TIE + PSD_OVER_P_IN_PWELL + EDGE_PSD,
             "VDDA": POLY_ENDCAP + 2 * POLY_PAD + max(EDGE_M1, POLY_SPACE // 2)}

# Left edge: the SLEEP pin down to the bottom edge, then HG up to the header
X_SLEEP = 300
X_HG = X_SLEEP + 2 * M2_SIDE + M2.space
LEFT = X_HG + 450  # first contact column of the logic and of the header
MARGIN = 300  # from the n-well and the rightmost diffusion to the right edge

# Bottom edge: VSS rail on Metal3 over a substrate tie strip
TIE_LOW = on_grid(EDGE_PSD + PSD_OVER_P_IN_PWELL)
Y_VSS = TIE_LOW + TIE // 2
RAIL_TOP = Y_VSS + M3_END
VSS_PAD = on_grid(math.ceil(M2.area / (2 * M2_END)))


@dataclass(frozen=True)
class Fet:
    """A checked device in nm."""
    w: int
    l: int
    fingers: int


def fet(device, name):
    (w_low, w_high), (l_low, l_high), counts = RANGES[name]
    where = f"{BLOCK}.{name}"
    if device.fingers not in counts:
        if name == "header":
            raise SystemExit(f"{where}: {device.fingers} fingers; the layout draws an even count from 2 to 64, so "
                             "that each row of fingers starts and ends on VDD")
        raise SystemExit(f"{where}: {device.fingers} fingers; the layout draws {counts.start} to {counts.stop - 1}")
    if not w_low - 1e-9 <= device.w <= w_high + 1e-9:
        raise SystemExit(f"{where}: w = {device.w:g} um is outside the drawn range {w_low:g} to {w_high:g} um")
    if not l_low - 1e-9 <= device.l <= l_high + 1e-9:
        raise SystemExit(f"{where}: l = {device.l:g} um is outside the drawn range {l_low:g} to {l_high:g} um")
    w, l = draw.nm(device.w), draw.nm(device.l)
    if w % (2 * GRID) or l % (2 * GRID):
        raise SystemExit(f"{where}: w and l must be multiples of {2 * GRID} nm")
    return Fet(w, l, device.fingers)


def down(value):
    return GRID * (value // GRID)


def spread(low, high, size, pitch):
    """Centres of cuts of the given size at the given pitch, centred in [low, high]; at least one."""
    count = max(1, (high - low - size) // pitch + 1)
    first = low + down((high - low - size - (count - 1) * pitch) // 2) + size // 2
    return [first + k * pitch for k in range(count)]


def contacts_in(width):
    """How many contacts fit in a column across a contacted region of the given width."""
    return max(1, (width - 2 * ACTIV_OVER_CONTACT + CONTACT_SPACE) // CONTACT_PITCH)


# Logic stages

@dataclass(frozen=True)
class Input:
    net: str
    n: int  # width in the NMOS row, 0 where the gate has no NMOS
    p: int
    l: int


@dataclass
class Stage:
    """Gates with contact columns between them. A column's net is "" where the diffusion carries no contact and
    None where the row has no diffusion."""
    gates: list
    n: list
    p: list
    outputs: list
    columns: list = field(default_factory=list)

    def gap(self, index):
        gate = self.gates[index]
        narrow = any(0 < width < CONTACTED for width in (gate.n, gate.p))
        return CONTACT_TO_NARROW_GATE if narrow else CONTACT_TO_GATE

    def place(self, first):
        self.columns = [first]
        for index, gate in enumerate(self.gates):
            self.columns.append(self.columns[-1] + CONTACT + 2 * self.gap(index) + gate.l)

    def gate_span(self, index):
        start = self.columns[index] + HALF + self.gap(index)
        return start, start + self.gates[index].l

    def gate_x(self, index):
        start, end = self.gate_span(index)
        return (start + end) // 2

    def output_column(self, net):
        both = [k for k in range(len(self.columns)) if self.n[k] == net and self.p[k] == net]
        return (both or [k for k in range(len(self.columns)) if self.p[k] == net])[0]


def logic_stages(clamp, drive_n, drive_p, gate_n, gate_p, delay_n, delay_p):
    logic = lambda net: Input(net, gate_n.w, gate_p.w, gate_n.l)
    delay = lambda net: Input(net, delay_n.w, delay_p.w, delay_n.l)
    count = max(drive_n.fingers, drive_p.fingers)

    def alternate(fingers, even, odd):
        return [(even if k % 2 == 0 else odd) if k <= fingers else None for k in range(count + 1)]

    return [
        # NOR: X = NOR(SLEEP, CD), the PMOS in series from VDD through XS
        Stage([logic("SLEEP"), logic("CD")], ["VSS", "X", "VSS"], ["VDD", "", "X"], ["X"]),
        Stage([Input("X", drive_n.w if k < drive_n.fingers else 0, drive_p.w if k < drive_p.fingers else 0, drive_n.l)
               for k in range(count)], alternate(drive_n.fingers, "VSS", "HG"), alternate(drive_p.fingers, "VDD", "HG"),
              ["HG"]),
        Stage([delay("HG"), delay("HD1")], ["HD1", "VSS", "HD"], ["HD1", "VDD", "HD"], ["HD1", "HD"]),
        # NAND: Y = NAND(SLEEP, HD), the NMOS in series from Y through YS; then GATE: CG = not Y
        Stage([logic("SLEEP"), logic("HD"), logic("Y")], ["Y", "", "VSS", "CG"], ["VDD", "Y", "VDD", "CG"], ["Y", "CG"]),
        Stage([delay("CG"), delay("CD1")], ["CD1", "VSS", "CD"], ["CD1", "VDD", "CD"], ["CD1", "CD"]),
        Stage([Input("CG", clamp.w, 0, clamp.l)] * clamp.fingers,
              ["VRET" if k % 2 == 0 else "VDDA" for k in range(clamp.fingers + 1)], [None] * (clamp.fingers + 1), []),
    ]


def pack(spans):
    """Tracks for the nets' spans along x by the left-edge rule: {net: track}, and the number of tracks."""
    ends, track = [], {}
    for net in sorted(spans, key=lambda net: spans[net]):
        low, high = spans[net]
        for index, end in enumerate(ends):
            if end + M1.space <= low:
                ends[index], track[net] = high, index
                break
        else:
            track[net] = len(ends)
            ends.append(high)
    return track, len(ends)


# Cell

@dataclass
class Cell:
    """Positions of the power cell in nm.

    From the bottom: the VSS rail over a substrate tie strip, the logic's NMOS row with the clamp at its right
    end, a channel of Metal1 tracks, the logic's PMOS row, and the header rows above it in the same VDD well.
    The logic runs left to right as NOR, DRIVE, two delay inverters, NAND and GATE, two more delay inverters,
    then the clamp. Every gate has its poly contact on the track of its input, and every output goes from the
    drain bars up Metal2 to its track. The header is folded into rows that face each other in turn, so that
    the rows share their VDD zones (n-well tie under a Metal2 bus) and their VDDA zones (HG poly bar under a
    Metal2 bus), and Metal3 straps over the rows take VDD and VDDA from the buses to the top edge. The decap
    sits above the header, out of the well, folded the same way: its rows share VSS zones (substrate tie) and
    VDDA zones (poly bar of its gates), each under a Metal2 bus. The VDDA buses meet the VDDA straps, and the
    VSS buses a Metal3 column down the left edge to the VSS rail."""
    header: Fet
    clamp: Fet
    decap: Fet
    drive_n: Fet
    drive_p: Fet
    gate_n: Fet
    gate_p: Fet
    delay_n: Fet
    delay_p: Fet

    def __post_init__(self):
        for first, second in (("drive_n", "drive_p"), ("gate_n", "gate_p"), ("delay_n", "delay_p")):
            if getattr(self, first).l != getattr(self, second).l:
                raise SystemExit(f"{BLOCK}.{second}: l must equal {first}'s, because the two share their gates")
        self.plan_logic()
        self.plan_logic_rows()
        # the folds of header and decap that keep the cell's longer side shortest, so a small header stays in one row
        def sides(folds):
            rows, decap_rows = folds
            return (max(self.fold_width(rows), self.decap_width(decap_rows)),
                    self.fold_height(rows) + self.decap_height(decap_rows))

        self.rows, self.decap_rows = min(itertools.product(self.folds(), self.decap_folds()),
                                         key=lambda folds: (max(sides(folds)), math.prod(sides(folds))))
        self.plan_header()
        self.plan_straps()
        self.plan_decap()

    # Logic

    def plan_logic(self):
        self.stages = logic_stages(self.clamp, self.drive_n, self.drive_p, self.gate_n, self.gate_p, self.delay_n,
                                   self.delay_p)
        first = LEFT
        for stage in self.stages:
            stage.place(first)
            first = stage.columns[-1] + STAGE_GAP
        self.clamp_stage = self.stages[-1]

        points = {"SLEEP": [X_SLEEP], "HG": [X_HG]}
        for stage in self.stages:
            for index, gate in enumerate(stage.gates):
                points.setdefault(gate.net, []).append(stage.gate_x(index))
            for net in stage.outputs:
                points.setdefault(net, []).append(stage.columns[stage.output_column(net)])
        self.spans = {net: (min(xs) - VIA1_END, max(xs) + VIA1_END) for net, xs in points.items()}
        self.track, self.tracks = pack(self.spans)

        edges = lambda row: [(stage.columns[k] - REGION, stage.columns[k] + REGION)
                             for stage in self.stages for k, net in enumerate(getattr(stage, row)) if net is not None]
        self.n_right = max(high for _, high in edges("n"))
        self.p_left, self.p_right = min(low for low, _ in edges("p")), max(high for _, high in edges("p"))

    def plan_logic_rows(self):
        n_gates = [gate.n for stage in self.stages for gate in stage.gates if gate.n]
        n_regions = [max([CONTACTED] + [gate.n for gate in stage.gates]) for stage in self.stages]
        self.clamp_contacts = contacts_in(self.clamp.w)
        if self.clamp_contacts < 2:
            raise SystemExit(f"{BLOCK}.clamp: w = {self.clamp.w} nm leaves no room for the VRET vias under the VDDA bar")

        # NMOS row, tops aligned at y_ntop, over the substrate tie
        tie_psd_top = TIE_LOW + TIE + PSD_OVER_P_IN_PWELL
        vss_top = Y_VSS + CONT_END
        # VRET's vias go on its sources from the second contact down, at the via pitch.
        drops = [REGION + CONTACT_PITCH + k * VIA1_PITCH for k in range(self.clamp_contacts - 1)]
        lowest_clamp = max(REGION + (self.clamp_contacts - 1) * CONTACT_PITCH, drops[-1])
        self.y_ntop = on_grid(max(
            tie_psd_top + PSD_TO_NGATE + max(n_gates),
            tie_psd_top + PSD_TO_N + max(n_regions),
            vss_top + M1.space + REGION + CONT_END,
            vss_top + M1.space + lowest_clamp + VIA1_END,
        ))
        self.y_nc = self.y_ntop - REGION
        self.clamp_rows = [self.y_nc - k * CONTACT_PITCH for k in range(self.clamp_contacts)]
        self.vret_vias = [self.y_ntop - drop for drop in drops]
        self.clamp_low = min(self.clamp_rows[-1] - CONT_END, self.vret_vias[-1] - VIA1_END)

        # channel
        self.y_nbar = self.y_ntop + BAR_OFFSET
        self.y_track = [self.y_nbar + (k + 1) * TRACK_PITCH for k in range(self.tracks)]
        self.y_pbar = self.y_nbar + (self.tracks + 1) * TRACK_PITCH
        self.y_pbot = self.y_pbar + BAR_OFFSET
        self.y_pc = self.y_pbot + REGION

        # PMOS row, bottoms aligned, and the n-well tie above it, where the header's first VDD zone is
        p_gates = [gate.p for stage in self.stages for gate in stage.gates if gate.p]
        p_regions = [max([CONTACTED] + [gate.p for gate in stage.gates]) for stage in self.stages[:-1]]
        self.p_psd_top = self.y_pbot + max(max(p_regions) + PSD_OVER_P_IN_NWELL, max(p_gates) + PSD_OVER_PGATE)
        self.y_tie = self.p_psd_top + PSD_TO_N_IN_NWELL + TIE // 2
        self.first_row = self.y_tie + TIE // 2 + PSD_TO_N_IN_NWELL + PSD_OVER_PGATE

        # VRET: a bar under the clamp from the vias below its top contacts to the right edge
        stage = self.clamp_stage
        self.vret = [stage.columns[k] for k, net in enumerate(stage.n) if net == "VRET"]
        self.vdda = [stage.columns[k] for k, net in enumerate(stage.n) if net == "VDDA"]
        self.vret_left = self.vret[0] - M2_END
        self.vret_low, self.vret_high = self.vret_vias[-1] - M2_END, self.vret_vias[0] + M2_END

    # Header

    def folds(self):
        """Row counts that leave an even number of fingers in every row."""
        half = self.header.fingers // 2
        return [rows for rows in range(1, half + 1) if half % rows == 0]

    def fold_width(self, rows):
        pitch = CONTACT + 2 * CONTACT_TO_GATE + self.header.l
        right = max(LEFT + self.header.fingers // rows * pitch + REGION + NWELL_OVER_P,
                    self.p_right + NWELL_OVER_P, self.n_right)
        return 2 * GRID * math.ceil((right + MARGIN) / (2 * GRID))

    def fold_height(self, rows):
        zones = [VDDA_ZONE if row % 2 == 0 else VDD_ZONE for row in range(rows)]
        return self.first_row + rows * self.header.w + sum(zones)

    def plan_header(self):
        header, w = self.header, self.header.w
        self.row_fingers = header.fingers // self.rows
        self.pitch = CONTACT + 2 * CONTACT_TO_GATE + header.l
        self.columns = [LEFT + k * self.pitch for k in range(self.row_fingers + 1)]
        self.diff_left, self.diff_right = LEFT - REGION, self.columns[-1] + REGION
        self.per_column = contacts_in(w)
        self.contact_span = self.per_column * CONTACT + (self.per_column - 1) * CONTACT_SPACE
        self.header_top = self.fold_height(self.rows)
        self.width = max(self.fold_width(self.rows), self.decap_width(self.decap_rows))
        self.height = self.header_top + self.decap_height(self.decap_rows)

        # rows from the bottom; the zone above an even row is VDDA (poly bar), above an odd row VDD (n-well tie)
        self.row_bottoms, self.y_bars, self.y_ties = [], [], [self.y_tie]
        bottom = self.first_row
        for row in range(self.rows):
            self.row_bottoms.append(bottom)
            top = bottom + w
            if row % 2 == 0:
                self.y_bars.append(top + VDDA_ZONE // 2)
                bottom = top + VDDA_ZONE
            else:
                self.y_ties.append(top + VDD_ZONE // 2)
                bottom = top + VDD_ZONE
        self.zone_nets = ["VDD" if zone % 2 == 0 else "VDDA" for zone in range(self.rows + 1)]

        # a Metal2 bus over each zone, reaching the middle of the rows beside it
        self.bus_left = X_HG + M2_SIDE + WIDE
        self.bus_right = self.width - EDGE_M2
        centres = [bottom + w // 2 for bottom in self.row_bottoms]
        self.buses = []
        for zone, net in enumerate(self.zone_nets):
            low = centres[zone - 1] + WIDE // 2 if zone else self.y_pbar + M2_END + WIDE
            high = centres[zone] - WIDE // 2 if zone < self.rows else self.header_top - EDGE_M2
            self.buses.append((net, on_grid(low), down(high)))

    def row_contacts(self, row):
        """Centres of the contacts in each column of a header row."""
        first = self.row_bottoms[row] + (self.header.w - self.contact_span) // 2 + HALF
        return [first + k * CONTACT_PITCH for k in range(self.per_column)]

    def plan_straps(self):
        span = self.bus_right - self.bus_left
        pairs = max(1, round(span / STRAP_PAIR))
        width = down((span - (2 * pairs - 1) * STRAP_GAP) // (2 * pairs))
        self.straps = []
        for index in range(2 * pairs):
            left = self.bus_left + index * (width + STRAP_GAP)
            self.straps.append(("VDD" if index % 2 == 0 else "VDDA", left, left + width))

    # Decap

    def decap_folds(self):
        """Row counts of the decap, whose last row may be shorter than the others."""
        count = self.decap.fingers
        return [rows for rows in range(1, count + 1) if (rows - 1) * math.ceil(count / rows) < count]

    def decap_width(self, rows):
        pitch = CONTACT + 2 * CONTACT_TO_GATE + self.decap.l
        right = LEFT + math.ceil(self.decap.fingers / rows) * pitch + REGION
        return 2 * GRID * math.ceil((right + MARGIN) / (2 * GRID))

    def decap_height(self, rows):
        inner = [TIE_ZONE if zone % 2 == 0 else VDDA_ZONE for zone in range(1, rows)]
        return DECAP_BOTTOM + rows * self.decap.w + sum(inner) + DECAP_TOP["VSS" if rows % 2 == 0 else "VDDA"]

    def plan_decap(self):
        decap, w, rows = self.decap, self.decap.w, self.decap_rows
        per_row = math.ceil(decap.fingers / rows)
        self.decap_fingers = [min(per_row, decap.fingers - row * per_row) for row in range(rows)]
        pitch = CONTACT + 2 * CONTACT_TO_GATE + decap.l
        self.decap_columns = [LEFT + k * pitch for k in range(per_row + 1)]
        self.decap_span = contacts_in(w) * CONTACT + (contacts_in(w) - 1) * CONTACT_SPACE

        # zones from the bottom: a tie under every even row, a poly bar above it
        first = self.header_top + DECAP_BOTTOM
        self.decap_bottoms, self.decap_ties, self.decap_bars = [], [first - TIE_GAP - TIE // 2], []
        bottom = first
        for row in range(rows):
            self.decap_bottoms.append(bottom)
            top = bottom + w
            if row % 2 == 0:
                self.decap_bars.append(top + VDDA_ZONE // 2)
                bottom = top + VDDA_ZONE
            else:
                self.decap_ties.append(top + TIE_GAP + TIE // 2)
                bottom = top + TIE_ZONE

        # a Metal2 bus over each zone, reaching the middle of the rows beside it; VSS runs on to the left edge
        self.vss_right = self.bus_left - WIDE
        centres = [bottom + w // 2 for bottom in self.decap_bottoms]
        self.decap_buses = []
        for zone in range(rows + 1):
            net = "VSS" if zone % 2 == 0 else "VDDA"
            low = centres[zone - 1] + WIDE // 2 if zone else self.header_top - EDGE_M2 + WIDE
            high = centres[zone] - WIDE // 2 if zone < rows else self.height - EDGE_M2
            self.decap_buses.append((net, EDGE_M2 if net == "VSS" else self.bus_left, on_grid(low), down(high)))

    def decap_contacts(self, row):
        """Centres of the contacts in each column of a decap row."""
        first = self.decap_bottoms[row] + (self.decap.w - self.decap_span) // 2 + HALF
        return [first + k * CONTACT_PITCH for k in range(contacts_in(self.decap.w))]

    @property
    def area(self):
        return self.width * self.height / 1e6


# Drawing

def via_array(canvas, name, left, bottom, right, top):
    """Cuts at the array pitch over a box of the metals above and below, with the endcap enclosure all round."""
    cut = CUT[name]
    margin = max(cut.below_end, cut.above_end)
    for x in spread(left + margin, right - margin, cut.size, VIA_ARRAY_PITCH):
        for y in spread(bottom + margin, top - margin, cut.size, VIA_ARRAY_PITCH):
            draw.square(canvas, name, x, y, cut.size)


def tie_strip(canvas, left, right, y, well):
    """Tie diffusion with contacts along it under a Metal1 strip; returns the contact centres."""
    canvas.rect("Activ", left, y - TIE // 2, right, y + TIE // 2)
    xs = spread(left + ACTIV_OVER_CONTACT, right - ACTIV_OVER_CONTACT, CONTACT, TIE_PITCH)
    for x in xs:
        draw.contact(canvas, x, y)
    canvas.rect("Metal1", left, y - CONT_END, right, y + CONT_END)
    if not well:
        canvas.rect("pSD", left - PSD_OVER_P_IN_PWELL, y - TIE // 2 - PSD_OVER_P_IN_PWELL,
                    right + PSD_OVER_P_IN_PWELL, y + TIE // 2 + PSD_OVER_P_IN_PWELL)
    return xs


def draw_logic(canvas, cell):
    y_ntop, y_pbot = cell.y_ntop, cell.y_pbot
    for stage in cell.stages:
        cols = stage.columns

        # diffusion: NMOS tops aligned at y_ntop, PMOS bottoms at y_pbot
        for row, contact_y in (("n", cell.y_nc), ("p", cell.y_pc)):
            widths = [getattr(gate, row) for gate in stage.gates]

            def across(width):
                return (y_ntop - width, y_ntop) if row == "n" else (y_pbot, y_pbot + width)

            for k, net in enumerate(getattr(stage, row)):
                if net:
                    low, high = across(max([CONTACTED] + [widths[i] for i in (k - 1, k) if 0 <= i < len(widths)]))
                    canvas.rect("Activ", cols[k] - REGION, low, cols[k] + REGION, high)
                    draw.contact(canvas, cols[k], contact_y)
            for index, width in enumerate(widths):
                if width:
                    canvas.rect("Activ", cols[index], across(width)[0], cols[index + 1], across(width)[1])

        # gate poly, from an endcap past each row that it crosses to its contact on the input's track
        for index, gate in enumerate(stage.gates):
            start, end = stage.gate_span(index)
            y = cell.y_track[cell.track[gate.net]]
            low = y_ntop - gate.n - POLY_ENDCAP if gate.n else y - POLY_PAD
            high = y_pbot + gate.p + POLY_ENDCAP if gate.p else y + POLY_PAD
            canvas.rect("GatPoly", start, low, end, high)
            x = stage.gate_x(index)
            canvas.rect("GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
            draw.contact(canvas, x, y)
        if stage is cell.clamp_stage:
            continue

        # sources down to VSS and up to VDD, drains into the channel
        for k, net in enumerate(stage.n):
            if net == "VSS":
                canvas.rect("Metal1", cols[k] - HALF, Y_VSS, cols[k] + HALF, cell.y_nc + CONT_END)
            elif net:
                canvas.rect("Metal1", cols[k] - HALF, cell.y_nc - CONT_END, cols[k] + HALF, cell.y_nbar)
        for k, net in enumerate(stage.p):
            if net == "VDD":
                canvas.rect("Metal1", cols[k] - HALF, cell.y_pc - CONT_END, cols[k] + HALF, cell.y_tie)
            elif net:
                canvas.rect("Metal1", cols[k] - HALF, cell.y_pbar, cols[k] + HALF, cell.y_pc + CONT_END)

        # each output: a bar over its drains on either side, Metal2 across the channel and a via onto its track
        for net in stage.outputs:
            out = cols[stage.output_column(net)]
            for nets, y in ((stage.n, cell.y_nbar), (stage.p, cell.y_pbar)):
                xs = [cols[k] for k, name in enumerate(nets) if name == net] + [out]
                canvas.rect("Metal1", min(xs) - VIA1_END, y - VIA1_SIDE, max(xs) + VIA1_END, y + VIA1_SIDE)
                draw.square(canvas, "Via1", out, y, VIA1.size)
            canvas.rect("Metal2", out - M2_SIDE, cell.y_nbar - M2_END, out + M2_SIDE, cell.y_pbar + M2_END)
            draw.square(canvas, "Via1", out, cell.y_track[cell.track[net]], VIA1.size)

    for net, (low, high) in cell.spans.items():
        y = cell.y_track[cell.track[net]]
        canvas.rect("Metal1", low, y - VIA1_SIDE, high, y + VIA1_SIDE)
    low, _ = cell.spans["CG"]
    draw.label(canvas, "Metal1", "CG", low + VIA1_END, cell.y_track[cell.track["CG"]])
    canvas.rect("pSD", cell.p_left - PSD_OVER_P_IN_NWELL, y_pbot - PSD_OVER_PGATE, cell.p_right + PSD_OVER_P_IN_NWELL,
                cell.p_psd_top)


def draw_clamp(canvas, cell):
    cols = cell.clamp_stage.columns
    rows = cell.clamp_rows
    for x in cols:
        for y in rows[1:]:
            draw.contact(canvas, x, y)

    # VRET: a via on each source below its top contact, onto the bar to the right edge
    for x in cell.vret:
        canvas.rect("Metal1", x - VIA1_SIDE, cell.clamp_low, x + VIA1_SIDE, cell.y_nc + CONT_END)
        for y in cell.vret_vias:
            draw.square(canvas, "Via1", x, y, VIA1.size)
    canvas.rect("Metal2", cell.vret_left, cell.vret_low, cell.width, cell.vret_high)
    draw.label(canvas, "Metal2", "VRET", cell.width - M2_END, (cell.vret_low + cell.vret_high) // 2)

    # VDDA: drains up to a bar, Metal2 over the channel above the clamp, and Metal3 over to the last strap
    for x in cell.vdda:
        canvas.rect("Metal1", x - VIA1_SIDE, cell.clamp_low, x + VIA1_SIDE, cell.y_nbar)
        draw.square(canvas, "Via1", x, cell.y_nbar, VIA1.size)
    canvas.rect("Metal1", cell.vdda[0] - VIA1_END, cell.y_nbar - VIA1_SIDE, cell.vdda[-1] + VIA1_END,
                cell.y_nbar + VIA1_SIDE)
    left, bottom, right, top = cols[0] - M2_END, cell.y_nbar - M2_END, cols[-1] + M2_END, cell.y_pbar + M2_END
    canvas.rect("Metal2", left, bottom, right, top)
    via_array(canvas, "Via2", left, bottom, right, top)
    _, strap_left, strap_right = cell.straps[-1]
    canvas.rect("Metal3", min(strap_left, left), bottom, max(strap_right, right), top)
    canvas.rect("Metal3", strap_left, bottom, strap_right, cell.height)


def draw_header(canvas, cell):
    cols, w, l = cell.columns, cell.header.w, cell.header.l

    # rows, their gates from the VDD-side endcap into the poly bar of the VDDA zone
    for row, bottom in enumerate(cell.row_bottoms):
        top = bottom + w
        canvas.rect("Activ", cell.diff_left, bottom, cell.diff_right, top)
        for x in cols:
            for y in cell.row_contacts(row):
                draw.contact(canvas, x, y)
        bar = cell.y_bars[row // 2]
        low, high = (bottom - POLY_ENDCAP, bar + POLY_PAD) if row % 2 == 0 else (bar - POLY_PAD, top + POLY_ENDCAP)
        for x in cols[:-1]:
            start = x + HALF + CONTACT_TO_GATE
            canvas.rect("GatPoly", start, low, start + l, high)

    # HG: each poly bar runs from the rows to a contact under the HG line
    half = on_grid(math.ceil(M1.area / (2 * VIA1_SIDE)) / 2)
    for y in cell.y_bars:
        canvas.rect("GatPoly", X_HG - POLY_PAD, y - POLY_PAD, cols[-2] + HALF + CONTACT_TO_GATE + l, y + POLY_PAD)
        draw.contact(canvas, X_HG, y)
        canvas.rect("Metal1", X_HG - VIA1_SIDE, y - half, X_HG + VIA1_SIDE, y + half)
        draw.square(canvas, "Via1", X_HG, y, VIA1.size)
    y = cell.y_track[cell.track["HG"]]
    draw.square(canvas, "Via1", X_HG, y, VIA1.size)
    canvas.rect("Metal2", X_HG - M2_SIDE, y - M2_END, X_HG + M2_SIDE, cell.y_bars[-1] + M2_END)
    draw.label(canvas, "Metal2", "HG", X_HG, y)

    # Metal1 over each column, across the zone on its own net's side, with vias up to the zone's bus
    for zone, (net, bus_low, bus_high) in enumerate(cell.buses):
        low = cell.row_contacts(zone - 1)[0] - VIA1_END if zone else cell.y_tie
        high = cell.row_contacts(zone)[-1] + VIA1_END if zone < cell.rows else cell.header_top - EDGE_M1
        for x in cols[0 if net == "VDD" else 1::2]:
            canvas.rect("Metal1", x - HEADER_STRAP // 2, low, x + HEADER_STRAP // 2, high)
            for y in spread(max(low, bus_low), min(high, bus_high), 2 * M2_END, VIA1_PITCH):
                draw.square(canvas, "Via1", x, y, VIA1.size)

    # n-well ties in the VDD zones, the first one also over the logic's PMOS row, with vias to the buses
    for index, y in enumerate(cell.y_ties):
        left = min(cell.diff_left, cell.p_left) if index == 0 else cell.diff_left
        right = max(cell.diff_right, cell.p_right) if index == 0 else cell.diff_right
        for x in tie_strip(canvas, left, right, y, well=True):
            clear = all(abs(x - column) >= VIA1_PITCH for column in cols)
            if clear and cell.bus_left + M2_END <= x <= cell.bus_right - M2_END:
                draw.square(canvas, "Via1", x, y, VIA1.size)

    # pSD over each pair of rows between two ties, and one n-well from the logic's PMOS row up
    ties = cell.y_ties + [None]
    for row in range(0, cell.rows, 2):
        bottom = ties[row // 2] + TIE // 2 + PSD_TO_N_IN_NWELL
        above = ties[row // 2 + 1]
        if above is None:
            top = max(cell.row_bottoms[-1] + w + PSD_OVER_PGATE, cell.y_bars[-1] + POLY_PAD)
        else:
            top = above - TIE // 2 - PSD_TO_N_IN_NWELL
        canvas.rect("pSD", cell.diff_left - PSD_OVER_P_IN_NWELL, bottom, cell.diff_right + PSD_OVER_P_IN_NWELL, top)
    canvas.rect("NWell", min(cell.diff_left, cell.p_left) - NWELL_OVER_P, cell.y_pbot - NWELL_OVER_P,
                max(cell.diff_right, cell.p_right) + NWELL_OVER_P, cell.header_top)

    # buses, and the straps that take them to the top edge
    for net, bottom, top in cell.buses:
        canvas.rect("Metal2", cell.bus_left, bottom, cell.bus_right, top)
        for strap, left, right in cell.straps:
            if strap == net:
                via_array(canvas, "Via2", left, bottom, right, top)
    labelled = set()
    for net, left, right in cell.straps:
        canvas.rect("Metal3", left, cell.buses[0][1], right, cell.height)
        if net not in labelled:
            draw.label(canvas, "Metal3", net, down((left + right) // 2), cell.height - M3_END)
            labelled.add(net)


def draw_decap(canvas, cell):
    cols, w, l = cell.decap_columns, cell.decap.w, cell.decap.l
    left, right = cols[0] - REGION, cols[-1] + REGION
    gate_left = cols[0] + HALF + CONTACT_TO_GATE
    gate_right = cols[-2] + HALF + CONTACT_TO_GATE + l

    # rows, each source and drain on Metal1 to its tie, each gate from its endcap into the poly bar
    for row, (bottom, fingers) in enumerate(zip(cell.decap_bottoms, cell.decap_fingers)):
        top = bottom + w
        canvas.rect("Activ", left, bottom, cols[fingers] + REGION, top)
        tie, bar = cell.decap_ties[(row + 1) // 2], cell.decap_bars[row // 2]
        contacts = cell.decap_contacts(row)
        for x in cols[:fingers + 1]:
            for y in contacts:
                draw.contact(canvas, x, y)
            canvas.rect("Metal1", x - HALF, min(tie, contacts[0] - CONT_END), x + HALF, max(tie, contacts[-1] + CONT_END))
        low, high = (bottom - POLY_ENDCAP, bar + POLY_PAD) if row % 2 == 0 else (bar - POLY_PAD, top + POLY_ENDCAP)
        for x in cols[:fingers]:
            start = x + HALF + CONTACT_TO_GATE
            canvas.rect("GatPoly", start, low, start + l, high)

    # VDDA: contacts all along each poly bar, under Metal1 with vias up to the bus
    for y in cell.decap_bars:
        canvas.rect("GatPoly", gate_left, y - POLY_PAD, gate_right, y + POLY_PAD)
        xs = spread(gate_left + POLY_OVER_CONTACT, gate_right - POLY_OVER_CONTACT, CONTACT, TIE_PITCH)
        for x in xs:
            draw.contact(canvas, x, y)
        canvas.rect("Metal1", xs[0] - CONT_END, y - CONT_END, xs[-1] + CONT_END, y + CONT_END)
        for x in spread(xs[0] - CONT_END + VIA1.below_end, xs[-1] + CONT_END - VIA1.below_end, VIA1.size, VIA1_PITCH):
            draw.square(canvas, "Via1", x, y, VIA1.size)

    # VSS: substrate ties between the rows, a via on each tie contact
    for y in cell.decap_ties:
        for x in tie_strip(canvas, left, right, y, well=False):
            draw.square(canvas, "Via1", x, y, VIA1.size)

    # buses onto the VDDA straps and the VSS column
    for net, bus_left, bottom, top in cell.decap_buses:
        canvas.rect("Metal2", bus_left, bottom, cell.bus_right, top)
        if net == "VSS":
            via_array(canvas, "Via2", bus_left, bottom, cell.vss_right, top)
        for strap, strap_left, strap_right in cell.straps:
            if strap == net:
                via_array(canvas, "Via2", strap_left, bottom, strap_right, top)
    column_top = max(top for net, _, _, top in cell.decap_buses if net == "VSS")
    canvas.rect("Metal3", 0, 0, cell.vss_right, column_top)


def draw_edges(canvas, cell):
    # VSS: substrate ties along the bottom, under the rail
    xs = tie_strip(canvas, TIE_LOW, cell.width - TIE_LOW, Y_VSS, well=False)
    canvas.rect("Metal3", 0, 0, cell.width, RAIL_TOP)
    draw.label(canvas, "Metal3", "VSS", cell.width // 2, RAIL_TOP // 2)
    lowest = X_SLEEP + M2_SIDE + M2.space + M2_END
    highest = cell.vret_left - WIDE - M2_END
    for x in xs[::2]:
        if lowest <= x <= highest:
            draw.square(canvas, "Via1", x, Y_VSS, VIA1.size)
            draw.square(canvas, "Via2", x, Y_VSS, VIA2.size)
            canvas.rect("Metal2", x - M2_END, Y_VSS - M2_END, x + M2_END, Y_VSS - M2_END + VSS_PAD)

    # SLEEP: from its track down to the bottom edge
    y = cell.y_track[cell.track["SLEEP"]]
    draw.square(canvas, "Via1", X_SLEEP, y, VIA1.size)
    canvas.rect("Metal2", X_SLEEP - M2_SIDE, 0, X_SLEEP + M2_SIDE, y + M2_END)
    draw.label(canvas, "Metal2", "SLEEP", X_SLEEP, RAIL_TOP + M2_END)


def build(header, clamp, decap, drive_n, drive_p, gate_n, gate_p, delay_n, delay_p):
    devices = (header, clamp, decap, drive_n, drive_p, gate_n, gate_p, delay_n, delay_p)
    cell = Cell(*(fet(device, name) for device, name in zip(devices, DEVICES)))
    canvas = draw.Canvas(NAME)
    draw_logic(canvas, cell)
    draw_clamp(canvas, cell)
    draw_header(canvas, cell)
    draw_decap(canvas, cell)
    draw_edges(canvas, cell)
    canvas.rect("prBoundary", 0, 0, cell.width, cell.height)
    return canvas, cell


def main(argv=None):
    draw.command(NAME, BLOCK, build, __doc__, argv)


if __name__ == "__main__":
    main()
