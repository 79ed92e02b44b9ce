"""`sherd size periphery`: precharge, write driver, word-line driver and sense threshold from the EKV devices.

Each sized device is the smallest of its grid that meets its target at every corner with the guard band,
on the bitline and word-line loads measured on the extracted bitcell. The other periphery devices keep
the sizes of design/sizes.toml, which the datasheet explains.
"""

import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cell, corners, loads, size, sizes, spec

GUARD = size.GUARD
REPORT = sizes.ROOT / "doc" / "periphery.md"

# Targets within the 10 ns cycle: PCH_N low from 0 to 4 ns, WLE high from 5 to 8 ns
RESTORE_NS = 2.0  # bitline from 0 V to within RESTORE_LEFT of VDDA, half the precharge phase
RESTORE_LEFT = 0.02
WRITE_NS = 1.0  # bitline from VDDA down to the write-margin limit, a third of the word-line window
RISE_NS = 0.3  # word line from 0 to 90 % of VDDA, a tenth of the window
FALL_NS = 0.3  # word line from VDDA to 20 % of VDDA, which sets the hold time after WLE falls
FALL_RAILS = (1.2, 0.6)  # VDDA in active mode and low in the wake
SENSE_WINDOW = (0.4, 0.6)  # sense trip as a share of VDDA
# Points of each integral over the voltage swing
POINTS = 400

# The devices that the sizing chooses, by block
SIZED = {
    "precharge": ("charge", "equalise"),
    "write_driver": ("enable", "data"),
    "row_driver": ("drive_p", "drive_n"),
    "sense": ("sense_n", "sense_p"),
}


class PeripheryError(Exception):
    pass


# Grid

@dataclass(frozen=True)
class Grid:
    charge: tuple
    stack: tuple
    drive_p: tuple  # (finger width, fingers)
    drive_n: tuple
    sense_n: tuple
    sense_p: tuple
    length: float = 0.13

    def geometries(self):
        """(model, width, length) of every choice, for the sweeps."""
        found = {(sizes.PMOS, w, self.length) for w in self.charge}
        found |= {(sizes.NMOS, w, self.length) for w in self.stack + self.drive_n + self.sense_n}
        found |= {(sizes.PMOS, w, self.length) for w, _ in self.drive_p}
        found |= {(sizes.PMOS, w, self.length) for w in self.sense_p}
        return found


def _widths(table, block, key, path):
    try:
        values = tuple(float(value) for value in table["periphery"][block][key])
    except (KeyError, TypeError, ValueError) as error:
        raise PeripheryError(f"{path}: periphery.{block}.{key} must be a list of widths in um ({error!r})") from None
    if not values:
        raise PeripheryError(f"{path}: periphery.{block}.{key} is empty")
    for value in values:
        if value < 0.15 - 1e-9 or abs(value / sizes.WIDTH_STEP - round(value / sizes.WIDTH_STEP)) > 1e-6:
            raise PeripheryError(f"{path}: periphery.{block}.{key} width {value:g} um is below 0.15 um or off the grid")
    return tuple(sorted(set(values)))


def load_grid(path=sizes.SEARCH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PeripheryError(f"{path}: {error}") from None
    fingers = table.get("periphery", {}).get("row_driver", {}).get("drive_p_fingers")
    if not isinstance(fingers, list) or not fingers or not all(isinstance(n, int) and n >= 1 for n in fingers):
        raise PeripheryError(f"{path}: periphery.row_driver.drive_p_fingers must be a list of finger counts")
    drive_p = tuple((w, n) for n in sorted(set(fingers)) for w in _widths(table, "row_driver", "drive_p", path))
    return Grid(charge=_widths(table, "precharge", "charge", path),
                stack=_widths(table, "write_driver", "stack", path),
                drive_p=tuple(sorted(drive_p, key=lambda item: (item[0] * item[1], item[1]))),
                drive_n=_widths(table, "row_driver", "drive_n", path),
                sense_n=_widths(table, "sense", "sense_n", path),
                sense_p=_widths(table, "sense", "sense_p", path))


def search_geometries(path=sizes.SEARCH):
    """Every geometry that the periphery search may draw, or none where the search file has no periphery."""
    table = tomllib.loads(Path(path).read_text())
    if "periphery" not in table:
        return set()
    return load_grid(path).geometries()


# Device currents

class Devices:
    """The fitted devices of one corner, by (model, width), each of length `length`."""

    def __init__(self, fits, corner, length):
        self.fits, self.corner, self.length = fits, corner, length

    def __call__(self, model, w):
        entry = self.fits.get((model, w, self.length, self.corner))
        if entry is None:
            raise PeripheryError(f"the fit has no entry for {model} {w:g}/{self.length:g} at {self.corner}; "
                                 "run `sherd sweep` and `sherd fit` with the search grid")
        return cell.Device.from_fit(entry)


def _bisect(below, low, high):
    """The point between low and high (arrays) where below(x), true under it, turns false."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(cell.STEPS):
        middle = (low + high) / 2
        under = below(middle)
        low = np.where(under, middle, low)
        high = np.where(under, high, middle)
    return (low + high) / 2


def nmos_stack(top, bottom, gate_top, gate_bottom, drain):
    """Current down two NMOS in series from `drain` to 0 V, the middle node solved."""
    def below(middle):
        return top.into_drain(gate_top, drain, middle, 0.0) > bottom.into_drain(gate_bottom, middle, 0.0, 0.0)

    middle = _bisect(below, np.zeros_like(drain), drain)
    return bottom.into_drain(gate_bottom, middle, 0.0, 0.0)


def pmos_stack(top, bottom, fingers, supply, drain):
    """Current up two PMOS in series, both gates at 0 V, from `supply` into `drain`, the middle node solved."""
    def below(middle):
        return -top.into_drain(0.0, middle, supply, supply) > -bottom.into_drain(0.0, drain, middle, supply)

    middle = _bisect(below, drain, np.full_like(drain, supply))
    return -fingers * bottom.into_drain(0.0, drain, middle, supply)


def travel_time(capacitance, start, end, current):
    """Time to move a node of `capacitance` from start to end with current(v) pushing it that way; inf if it stalls."""
    volts = np.linspace(start, end, POINTS + 1)
    drive = np.asarray(current(volts), dtype=float)
    if np.any(drive <= 0):
        return float("inf")
    return float(abs(np.trapezoid(capacitance / drive, volts)))


def cell_devices(devices, table):
    """The bitcell of the sizes file as a one-row stack, as the cell model solves it."""
    found = {}
    for name in size.DEVICES:
        device = sizes.device(table, "bitcell", name)
        if device.l != devices.length:
            raise PeripheryError(f"bitcell.{name} has L = {device.l:g} um; the periphery sizing reads the cell at "
                                 f"{devices.length:g} um only")
        found[name] = cell.Device.stack([devices(sizes.MODELS["bitcell"][name], device.w)])
    return cell.Cell(found["pd"], found["ax"], found["pu"])


# Figures, one function for each sized device

def restore_ns(devices, width, load, supply):
    charge = devices(sizes.PMOS, width)
    time = travel_time(load, 0.0, supply - RESTORE_LEFT,
                       lambda v: -charge.into_drain(0.0, v, supply, supply))
    return 1e9 * time


def write_ns(devices, width, load, the_cell, supply, level):
    """Bitline from the supply down to `level`, the stack against the current that the cell's node at 1 feeds it."""
    stack = devices(sizes.NMOS, width)

    def net(bitline):
        bitline = np.asarray(bitline, dtype=float)
        pulled = nmos_stack(stack, stack, supply, supply, bitline)
        node = the_cell.node(0.0, bitline, supply, supply)[0]
        fed = the_cell.ax.into_drain(supply, node, bitline, 0.0)[0]
        return pulled - fed

    return 1e9 * travel_time(load, supply, level, net)


def rise_ns(devices, finger, fingers, load, supply):
    pmos = devices(sizes.PMOS, finger)
    return 1e9 * travel_time(load, 0.0, 0.9 * supply, lambda v: pmos_stack(pmos, pmos, fingers, supply, v))


def fall_ns(devices, width, load, rail, gate):
    nmos = devices(sizes.NMOS, width)
    return 1e9 * travel_time(load, rail, 0.2 * rail, lambda v: nmos.into_drain(gate, v, 0.0, 0.0))


def trip_share(devices, width_n, width_p, supply):
    nmos, pmos = devices(sizes.NMOS, width_n), devices(sizes.PMOS, width_p)

    def below(v):
        return nmos.into_drain(v, v, 0.0, 0.0) < -pmos.into_drain(v, v, supply, supply)

    return float(_bisect(below, 0.0, supply)) / supply


# Choice

@dataclass
class Choice:
    block: str
    devices: tuple
    size: tuple  # (w, fingers) or ((w_n, w_p))
    figure: str
    unit: str
    target: str
    worst: float
    corner: str
    # (size, worst, corner) of each smaller choice, refused
    refused: list = field(default_factory=list)


def _worst(values, larger_is_worse=True):
    """(value, corner) of the worst entry of {corner: value}; ties go to the first corner listed."""
    items = list(values.items())
    pick = max if larger_is_worse else min
    corner, value = pick(items, key=lambda item: item[1])
    return value, corner


def pick(options, corner_names, evaluate, bar):
    """The first option, in the order given, whose worst figure over the corners is at most `bar`.

    Returns (option, worst, corner, refused), refused holding (option, worst, corner) of each earlier option.
    """
    refused = []
    for option in options:
        worst, where = _worst({name: evaluate(option, name) for name in corner_names})
        if worst <= bar:
            return option, worst, where, refused
        refused.append((option, worst, where))
    return None, None, None, refused


def pick_pair(pairs, corner_names, share, middle, reach):
    """The sense pair whose trip stays within `reach` of `middle` at every corner: the smallest in total width,
    then the one whose trip strays least from the middle.

    Returns (pair, worst share, its corner, refused), refused holding (pair, worst share, corner) of each pair
    smaller than the first that stays inside.
    """
    kept, refused = [], []
    for pair in sorted(pairs, key=lambda pair: (round(sum(pair), 6), pair)):
        shares = {name: share(pair, name) for name in corner_names}
        low, low_corner = _worst(shares, larger_is_worse=False)
        high, high_corner = _worst(shares)
        value, where = (low, low_corner) if middle - low >= high - middle else (high, high_corner)
        if middle - reach <= low and high <= middle + reach:
            kept.append((round(sum(pair), 6), abs(value - middle), pair, value, where))
        elif not kept:
            refused.append((pair, value, where))
    if not kept:
        return None, None, None, refused
    _, _, pair, value, where = min(kept)
    return pair, value, where, refused


def choose(grid, fits, corner_list, table, measured, write_level):
    """Every sized device, each the smallest choice that meets its target at every corner."""
    by_corner = {corner.name: Devices(fits, corner.name, grid.length) for corner in corner_list}
    by_name = {corner.name: corner for corner in corner_list}
    limit = 1 + GUARD
    choices = []

    def smallest(block, names, options, figure, unit, target, evaluate, bound):
        option, worst, where, refused = pick(options, list(by_name),
                                             lambda option, name: evaluate(by_corner[name], option, by_name[name]),
                                             bound / limit)
        if option is None:
            raise PeripheryError(f"no {block} size of the grid meets {target} at every corner "
                                 f"(the largest gives {refused[-1][1]:.3g} {unit} at {refused[-1][2]})")
        choices.append(Choice(block, names, option, figure, unit,
                              f"{target} ({bound / limit:.3g} {unit} within the guard band)", worst, where, refused))

    # The equaliser takes the charge devices' width; the restore below leaves it out.
    smallest("precharge", ("charge", "equalise"), grid.charge, "bitline restore", "ns",
             f"at most {RESTORE_NS:g} ns", lambda devices, w, corner: restore_ns(devices, w, measured.bitline, corner.vdd),
             RESTORE_NS)

    smallest("write_driver", ("enable", "data"), grid.stack, f"bitline to {1e3 * write_level:g} mV", "ns",
             f"at most {WRITE_NS:g} ns",
             lambda devices, w, corner: write_ns(devices, w, measured.bitline, cell_devices(devices, table),
                                                 corner.vdd, write_level),
             WRITE_NS)

    smallest("row_driver", ("drive_p",), grid.drive_p, "word line rise to 90 %", "ns", f"at most {RISE_NS:g} ns",
             lambda devices, option, corner: rise_ns(devices, *option, measured.wordline, corner.vdd), RISE_NS)

    # The word line falls through the NMOS whose gate WLE_N swings to VDD, whatever VDDA is.
    smallest("row_driver", ("drive_n",), grid.drive_n, "word line fall to 20 %", "ns",
             f"at most {FALL_NS:g} ns at VDDA of {' and '.join(f'{v:g} V' for v in FALL_RAILS)}",
             lambda devices, w, corner: max(fall_ns(devices, w, measured.wordline, rail * corner.vdd / FALL_RAILS[0],
                                                    corner.vdd) for rail in FALL_RAILS),
             FALL_NS)

    middle = sum(SENSE_WINDOW) / 2
    reach = (SENSE_WINDOW[1] - middle) / limit
    pairs = [(n, p) for n in grid.sense_n for p in grid.sense_p]
    pair, value, where, refused = pick_pair(
        pairs, list(by_name), lambda pair, name: trip_share(by_corner[name], *pair, by_name[name].vdd), middle, reach)
    if pair is None:
        raise PeripheryError(f"no sense pair of the grid keeps its trip within {middle - reach:.3g} to "
                             f"{middle + reach:.3g} of VDDA at every corner")
    choices.append(Choice("sense", ("sense_n", "sense_p"), pair, "sense trip, share of VDDA", "",
                          f"{SENSE_WINDOW[0]:g} to {SENSE_WINDOW[1]:g} ({middle - reach:.3g} to {middle + reach:.3g} "
                          "within the guard band)", value, where, refused))
    return choices


# Outputs

def with_choices(table, choices, length):
    table = json.loads(json.dumps(table))
    for choice in choices:
        if choice.block == "sense":
            values = dict(zip(choice.devices, ({"w": w, "l": length} for w in choice.size)))
        elif choice.devices == ("drive_p",):
            w, fingers = choice.size
            values = {"drive_p": {"w": w, "l": length, "fingers": fingers}}
        else:
            values = {name: {"w": choice.size, "l": length} for name in choice.devices}
        for name, entry in values.items():
            table.setdefault(choice.block, {})[name] = entry
    for block in SIZED:
        for name in sizes.MODELS[block]:
            sizes.device(table, block, name)
    return table


def size_text(choice):
    if choice.block == "sense":
        return f"N {choice.size[0]:g}, P {choice.size[1]:g}"
    if isinstance(choice.size, tuple):
        return f"{choice.size[1]} x {choice.size[0]:g}"
    return f"{choice.size:g}"


def report(choices, measured):
    lines = ["# Periphery sizing",
             "",
             "Generated by `sherd size periphery` from the EKV fit, the search grid of `design/search.toml` and the "
             "loads below. Do not edit.",
             "",
             "Each sized device is the smallest choice of its grid that meets its target at every corner with the "
             f"guard band of {GUARD:.0%}. Widths are in um at L = 0.13 um; a drive of N x W is N fingers of W.",
             "",
             "| Load | Value | Measured on |",
             "|---|---|---|",
             f"| Bitline | {measured.bitline * 1e15:.2f} fF | eight extracted bitcells and the column periphery, tt |",
             f"| Word line | {measured.wordline * 1e15:.2f} fF | eight extracted bitcells, tt |",
             "",
             "| Block | Devices | Chosen | Figure | Target | Worst | Corner | Next smaller |",
             "|---|---|---|---|---|---|---|---|"]
    for choice in choices:
        smaller = "none in the grid"
        if choice.refused:
            option, value, corner = choice.refused[-1]
            probe = Choice(choice.block, choice.devices, option, "", "", "", value, corner)
            reached = f"{value:.3g} {choice.unit}".strip() if np.isfinite(value) else "never reached"
            smaller = f"{size_text(probe)}: {reached} at {corner}"
        lines.append(f"| {choice.block} | {', '.join(choice.devices)} | {size_text(choice)} | {choice.figure} | "
                     f"{choice.target} | {f'{choice.worst:.3g} {choice.unit}'.strip()} | {choice.corner} | {smaller} |")
    return "\n".join(lines) + "\n"


def size_periphery(fits_path, limits, search, sizes_path, bitcell, netlists, work):
    try:
        corner_list = corners.load(limits)
        grid = load_grid(search)
        table = sizes.load(sizes_path)
        measured = loads.measure(work, bitcell, netlists)
    except (corners.CornerError, sizes.SizesError, loads.LoadError) as error:
        raise PeripheryError(str(error)) from None
    fits = size.load_fits(fits_path, corner_list)
    return table, choose(grid, fits, corner_list, table, measured, write_level(limits)), measured, grid


def write_level(limits):
    """The bitline level a write must reach: the write-margin row's limit, which a cell at that limit needs."""
    try:
        _, rows = spec.load_rows(limits)
    except spec.SpecError as error:
        raise PeripheryError(str(error)) from None
    row = rows.get("write_margin")
    if row is None or row.min is None:
        raise PeripheryError(f"{limits}: no write_margin row with a minimum, which sets the write driver's level")
    return row.min / 1e3


def write(table, choices, measured, grid, sizes_out, report_path):
    contents = {Path(sizes_out): size.sizes_text(with_choices(table, choices, grid.length)),
                Path(report_path): report(choices, measured)}
    for path, content in contents.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != content:
            path.write_text(content)
    return list(contents)
