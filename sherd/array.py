"""The 8x8 array and its periphery on the gated rail VDDA, built from the schematic cell netlists.

The power sizing and the header study load the rail with it. Every control is a bench source on VDD,
as the macro's input gating will drive it: the address literals, PRE_N, WLE_N, WRITE, DIN and SLEEP.
"""

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, wrdata

ROWS = COLUMNS = 8
CELLS = ("sherd_bitcell", "sherd_precharge", "sherd_write_driver", "sherd_sense", "sherd_row_driver")
POWER = "sherd_power"
CYCLE_NS = 10.0
EDGE_NS = 0.05
# The load cycles: each writes the inverse of what a word holds, or reads it. The first only precharges, so
# that the operating point's settling stays out of the load.
CYCLES = (("idle", 0), ("write", 0), ("write", 1), ("read", 0), ("read", 1))
# Rail ramps of the capacitance run: up from VRET to VDD and back, each this long
RAMP_NS = 100.0
HOLD_NS = 20.0
# Fewest rows a trace must hold
MIN_POINTS = 50


class ArrayError(Exception):
    pass


def stored(row, column):
    """The checkerboard: words of even rows hold 0x55."""
    return (row + column) % 2


def literal(row, bit):
    return f"at{bit}" if (row >> bit) & 1 else f"an{bit}"


def array(netlists, power=False):
    """The cell subcircuits and the 8x8 array with its periphery, on nets vdda, vdd and 0, and with `power` the
    power cell between vdd, vret and vdda, driven by sleep."""
    lines = []
    for name in CELLS + ((POWER,) if power else ()):
        path = Path(netlists) / f"{name}.spice"
        if not path.is_file():
            raise ArrayError(f"{path}: no such netlist; run `make netlists`")
        lines.append(path.read_text())
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xc{row}_{column} bl{column} blb{column} wl{row} vdda 0 sherd_bitcell")
        lines.append(f"xr{row} {literal(row, 0)} {literal(row, 1)} {literal(row, 2)} wle_n wl{row} vdda 0 sherd_row_driver")
    for column in range(COLUMNS):
        lines.append(f"xp{column} bl{column} blb{column} pre_n vdda 0 sherd_precharge")
        lines.append(f"xw{column} bl{column} blb{column} din{column} write vdda 0 sherd_write_driver")
        lines.append(f"xs{column} bl{column} dout{column} sleep vdda vdd 0 sherd_sense")
    if power:
        lines.append(f"xpower sleep vdda vret vdd 0 {POWER}")
    return "\n".join(lines)


def nodesets(level, card=".nodeset"):
    """The checkerboard as nodesets, or with card=".ic" as initial conditions, which a transient without uic holds
    in its operating point."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            high = stored(row, column)
            lines.append(f"{card} v(xc{row}_{column}.q)={level * high:g} v(xc{row}_{column}.qb)={level * (1 - high):g}")
    return "\n".join(lines)


# A cell holds its data when its nodes lie apart by at least this share of the rail, in the stored sense.
HELD_SHARE = 0.8


def split_vectors():
    """Control lines that make split_R_C, the node difference of each cell in the sense of its stored data."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            one, other = ("q", "qb") if stored(row, column) else ("qb", "q")
            lines.append(f"let split_{row}_{column} = v(xc{row}_{column}.{one}) - v(xc{row}_{column}.{other})")
    return "\n".join(lines)


def split_names():
    return tuple(f"split_{row}_{column}" for row in range(ROWS) for column in range(COLUMNS))


def check_held(splits, rail, where):
    """Fails unless every cell's nodes lie apart by HELD_SHARE of `rail` in the sense of its data."""
    splits = np.asarray(splits, dtype=float)
    worst = float(splits.min())
    if worst < HELD_SHARE * rail:
        lost = int((splits < HELD_SHARE * rail).sum())
        raise ArrayError(f"{where}: {lost} of {splits.size} cells do not hold their data at a rail of {rail:g} V "
                         f"(smallest split {worst * 1e3:.0f} mV); the solution is not the stable state")
    return worst


def retention_controls(vdd):
    """Every control at its retention level: literals, WRITE and DIN at 0, PRE_N at 0, WLE_N and SLEEP at VDD."""
    lines = [f"v{name} {name} 0 dc 0" for name in
             [f"at{bit}" for bit in range(3)] + [f"an{bit}" for bit in range(3)] + ["pre_n", "write"]]
    lines += [f"vdin{column} din{column} 0 dc 0" for column in range(COLUMNS)]
    lines += [f"vwle_n wle_n 0 dc {vdd:g}", f"vsleep sleep 0 dc {vdd:g}"]
    return "\n".join(lines)


def _pwl(name, node, levels, vdd):
    """A source that takes levels[i] (0 or 1, of VDD) over each interval [t_i, t_i+1) of (time ns, level)."""
    points = [f"0 {levels[0][1] * vdd:g}"]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        if after != before:
            points.append(f"{time:g}n {before * vdd:g} {time + EDGE_NS:g}n {after * vdd:g}")
    return f"v{name} {node} 0 pwl {' '.join(points)}"


def cycle_controls(vdd, cycles=CYCLES):
    """The controls of the load cycles: PRE_N low from 0 to 4 ns, WLE_N low from 5 to 8 ns, WRITE with WLE in a
    write, the address and DIN from the start of each cycle."""
    lines = ["vsleep sleep 0 dc 0"]
    pre, wle, write, literals, data = [], [], [], {bit: [] for bit in range(3)}, {c: [] for c in range(COLUMNS)}
    for index, (kind, row) in enumerate(cycles):
        start = index * CYCLE_NS
        pre += [(start, 0), (start + 4, 1)]
        wle += [(start, 1), (start + 5, int(kind == "idle")), (start + 8, 1)]
        write += [(start, 0), (start + 5, int(kind == "write")), (start + 8, 0)]
        for bit in range(3):
            literals[bit].append((start, (row >> bit) & 1))
        for column in range(COLUMNS):
            data[column].append((start, 1 - stored(row, column) if kind == "write" else 0))
    lines.append(_pwl("pre_n", "pre_n", pre, vdd))
    lines.append(_pwl("wle_n", "wle_n", wle, vdd))
    lines.append(_pwl("write", "write", write, vdd))
    for bit in range(3):
        lines.append(_pwl(f"at{bit}", f"at{bit}", literals[bit], vdd))
        lines.append(_pwl(f"an{bit}", f"an{bit}", [(time, 1 - level) for time, level in literals[bit]], vdd))
    for column in range(COLUMNS):
        lines.append(_pwl(f"din{column}", f"din{column}", data[column], vdd))
    return "\n".join(lines)


def _head(title, corner):
    return f"""* {title} at {corner.name}
.lib {spice.models() / 'cornerMOSlv.lib'} mos_{corner.process}
.temp {corner.temp:g}
"""


def retention_deck(corner, netlists, vdd):
    """The array in retention on a rail swept down from 0.8 V to below VRET, so that each point follows the
    stable state of the one before; a single operating point can land on cells near their metastable point."""
    return f"""{_head('sherd array in retention', corner)}vsupply vdd 0 dc {vdd:g}
vrail vdda 0 dc 0.8
{retention_controls(vdd)}
{array(netlists)}
{nodesets(0.5)}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
dc vrail 0.8 {corner.vret - 0.1:g} -0.002
let held = -i(vrail)
let supply = -i(vsupply)
{split_vectors()}
wrdata rail.txt held supply {' '.join(split_names())}
{spice.SHOWMOD}.endc
.end
"""


def cycles_deck(corner, netlists, vdd):
    """The load cycles on a rail held at VDD: the current drawn from it, every 10 ps."""
    stop = len(CYCLES) * CYCLE_NS
    return f"""{_head('sherd array load cycles', corner)}vsupply vdd 0 dc {vdd:g}
vrail vdda 0 dc {vdd:g}
{cycle_controls(vdd)}
{array(netlists)}
{nodesets(vdd)}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:g}n 0 10p
let drawn = -i(vrail)
wrdata load.txt drawn
{spice.SHOWMOD}.endc
.end
"""


def ramp_deck(corner, netlists, vdd):
    """The rail in retention, ramped from VRET up to VDD and back: the charge over each ramp gives C_rail."""
    up, top = RAMP_NS, RAMP_NS + HOLD_NS
    stop = top + RAMP_NS
    return f"""{_head('sherd array rail ramps', corner)}vsupply vdd 0 dc {vdd:g}
vrail vdda 0 pwl 0 {corner.vret:g} {up:g}n {vdd:g} {top:g}n {vdd:g} {stop:g}n {corner.vret:g}
{retention_controls(vdd)}
{array(netlists)}
{nodesets(corner.vret)}
{spice.MARK}
.control
set wr_singlescale
set wr_vecnames
tran 0.2n {stop:g}n 0 0.2n
let drawn = -i(vrail)
wrdata ramp.txt v(vdda) drawn
{spice.SHOWMOD}.endc
.end
"""


def run_deck(folder, name, text, output=None, columns=None):
    """Writes and runs a deck in `folder`: ngspice's stdout, or with `output` the table of `columns` it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    stdout, _ = spice.run(folder, name)
    if output is None:
        return stdout
    table = wrdata.read(folder / output, columns, ArrayError)
    if len(table) < MIN_POINTS:
        raise ArrayError(f"{folder / output}: {len(table)} rows, fewer than {MIN_POINTS}")
    return table


def retention(corner, netlists, work, vdd):
    """(current drawn from VDDA at VRET, current drawn from VDD there), in A, with VDD at `vdd`."""
    table = run_deck(work, "retention.sp", retention_deck(corner, netlists, vdd), "rail.txt",
                 ("rail", "held", "supply") + split_names())
    return retention_figures(table, corner.vret, f"{work}: retention at {corner.name}")


def retention_figures(table, vret, where):
    """(held current, VDD's current) at `vret` from a swept rail's rows of rail, held, supply and the cells' splits,
    once every cell is seen to hold its data at the swept point nearest `vret`."""
    table = table[np.argsort(table[:, 0])]
    rail = table[:, 0]
    if not rail[0] <= vret <= rail[-1]:
        raise ArrayError(f"{where}: the swept rail from {rail[0]:g} V to {rail[-1]:g} V misses VRET")
    at = int(np.argmin(abs(rail - vret)))
    check_held(table[at, 3:], rail[at], where)
    return float(np.interp(vret, rail, table[:, 1])), float(np.interp(vret, rail, table[:, 2]))


def load_cycles(corner, netlists, work, vdd, step=1e-11):
    """(time s, current A) drawn from a rail held at `vdd` over the load cycles after the first, on a uniform
    time step from the start of the second cycle."""
    table = run_deck(work, "cycles.sp", cycles_deck(corner, netlists, vdd), "load.txt", ("time", "drawn"))
    start, stop = CYCLE_NS * 1e-9, len(CYCLES) * CYCLE_NS * 1e-9
    if table[-1, 0] < stop * (1 - 1e-6):
        raise ArrayError(f"{work}: the load trace ends at {table[-1, 0]:g} s, before {stop:g} s")
    time = np.arange(start, stop, step)
    return time - start, np.interp(time, table[:, 0], table[:, 1])


def read_current(time, current):
    """Average current (A) of the read cycles, the last two of the load cycles."""
    reads = [index for index, (kind, _) in enumerate(CYCLES) if kind == "read"]
    start, stop = (reads[0] - 1) * CYCLE_NS * 1e-9, reads[-1] * CYCLE_NS * 1e-9
    inside = (time >= start) & (time < stop)
    if inside.sum() < MIN_POINTS:
        raise ArrayError(f"the load trace holds {inside.sum()} points in the read cycles")
    return float(current[inside].mean())


def charge_per_volt(time, rail, current, start, stop):
    """C_rail (F): the charge drawn between `start` and `stop` (s) over the rail's change there."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < MIN_POINTS:
        raise ArrayError(f"the ramp from {start:g} s to {stop:g} s holds {inside.sum()} points")
    swing = float(np.interp(stop, time, rail) - np.interp(start, time, rail))
    if abs(swing) < 1e-3:
        raise ArrayError(f"the rail moves only {swing * 1e3:.3g} mV over the ramp")
    return float(np.trapezoid(current[inside], time[inside])) / swing


def rail_capacitance(corner, netlists, work, vdd):
    """C_rail (F): the mean of the charge per volt over the ramp up and over the ramp down. The array's leakage
    adds to one and takes from the other, so the mean leaves it out."""
    table = run_deck(work, "ramp.sp", ramp_deck(corner, netlists, vdd), "ramp.txt", ("time", "rail", "drawn"))
    time, rail, current = table[:, 0], table[:, 1], table[:, 2]
    up = charge_per_volt(time, rail, current, 0.0, RAMP_NS * 1e-9)
    top = (RAMP_NS + HOLD_NS) * 1e-9
    down = charge_per_volt(time, rail, current, top, top + RAMP_NS * 1e-9)
    return (up + down) / 2
