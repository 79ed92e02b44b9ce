"""`sherd size power`: the PMOS header, the NMOS clamp and the header's gate driver from the EKV devices."""

import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import array, corners, periphery, power, size, sizes, spec, spice


class SwitchError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    # (finger width, length, fingers) of every choice, and the finger widths of the gate driver with its counts
    header: tuple
    clamp: tuple
    decap: tuple
    drive_w: float
    drive_fingers: tuple

    @property
    def lengths(self):
        return tuple(sorted({l for _, l, _ in self.header}))

    def geometries(self):
        """(model, width, length) of every choice and of the halved header, for the sweeps."""
        found = {(sizes.PMOS, w, l) for w, l, _ in self.header}
        found |= {(sizes.PMOS, round(w / 2, 6), l) for w, l, _ in self.header}
        found |= {(sizes.NMOS, w, l) for w, l, _ in self.clamp}
        found |= {(model, self.drive_w, 0.13) for model in (sizes.NMOS, sizes.PMOS)}
        return found


def _numbers(entry, key, where, kind=float):
    values = entry.get(key)
    if not isinstance(values, list) or not values:
        raise SwitchError(f"{where}.{key} must be a non-empty list")
    try:
        found = tuple(kind(value) for value in values)
    except (TypeError, ValueError) as error:
        raise SwitchError(f"{where}.{key} holds {values!r} ({error})") from None
    if kind is int and any(value != original for value, original in zip(found, values)):
        raise SwitchError(f"{where}.{key} must hold whole numbers, not {values!r}")
    return found


def _choices(table, name, path, even):
    where = f"{path}: power.{name}"
    entry = table.get("power", {}).get(name)
    if not isinstance(entry, dict):
        raise SwitchError(f"{where} is missing")
    widths, lengths = _numbers(entry, "w", where), _numbers(entry, "l", where)
    fingers = _numbers(entry, "fingers", where, int)
    for value, step in [(w, sizes.WIDTH_STEP) for w in widths] + [(l, sizes.LENGTH_STEP) for l in lengths]:
        if value < 0.13 - 1e-9 or abs(value / step - round(value / step)) > 1e-6:
            raise SwitchError(f"{where} size {value:g} um is below the kit's minimum or off the {step * 1000:g} nm grid")
    if any(count < 1 for count in fingers):
        raise SwitchError(f"{where}.fingers must be positive, not {list(fingers)}")
    if even and any(count % 2 for count in fingers):
        raise SwitchError(f"{where}.fingers must be even, so that the halved header is drawn alike, not {list(fingers)}")
    if even and any(w < 2 * 0.15 - 1e-9 for w in widths):
        raise SwitchError(f"{where}.w must be at least twice the minimum width of 0.15 um, so that its half can be drawn")
    return tuple(sorted((w, l, n) for w in set(widths) for l in set(lengths) for n in set(fingers)))


def load_grid(path=sizes.SEARCH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SwitchError(f"{path}: {error}") from None
    drive = table.get("power", {}).get("drive")
    if not isinstance(drive, dict):
        raise SwitchError(f"{path}: power.drive is missing")
    widths = _numbers(drive, "w", f"{path}: power.drive")
    if len(widths) != 1:
        raise SwitchError(f"{path}: power.drive takes one finger width, not {list(widths)}")
    decap = _choices(table, "decap", path, even=False)
    if len({(w, l) for w, l, _ in decap}) != 1:
        raise SwitchError(f"{path}: power.decap takes one finger width and one length")
    header = _choices(table, "header", path, even=True)
    if len({w for w, _, _ in header}) != 1:
        raise SwitchError(f"{path}: power.header takes one finger width")
    return Grid(header=header, clamp=_choices(table, "clamp", path, even=False), decap=decap,
                drive_w=widths[0], drive_fingers=tuple(sorted(set(_numbers(drive, "fingers", f"{path}: power.drive", int)))))


def search_geometries(path=sizes.SEARCH):
    """Every geometry that the power sizing may draw, or none where the search file has no power part."""
    table = tomllib.loads(Path(path).read_text())
    if "power" not in table:
        return set()
    return load_grid(path).geometries()


# Droop

# Points of the header's current table over the rail, from VDD down by DROOP_SPAN
TABLE_POINTS = 400
DROOP_SPAN = 0.6
# Times the load cycles run back to back, so that the rail reaches its periodic state
REPEATS = 3


def droop(capacitance, table_rail, table_current, time, load, repeats=REPEATS):
    """Largest dip (V) of a rail of `capacitance` below its start, table_rail[-1], fed by a header whose current
    is `table_current` at each of `table_rail` (ascending) and drawn by `load` (A) at each of `time` (s, uniform).

    Each step holds the load and takes the header's current as linear about the rail, and moves the rail
    exactly for that: stable for any header, however strong. The rail starts at its top, and the load
    repeats `repeats` times. Current beyond the table's ends is held at the end's value.
    """
    time, load = np.asarray(time, dtype=float), np.asarray(load, dtype=float)
    table_rail, table_current = np.asarray(table_rail, dtype=float), np.asarray(table_current, dtype=float)
    if len(time) < 2 or time.shape != load.shape or not np.all(np.isfinite(load)):
        raise SwitchError("the load trace is empty, of unequal length or not a number somewhere")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise SwitchError("the load trace is not on a uniform time step")
    if capacitance <= 0 or not np.isfinite(capacitance):
        raise SwitchError(f"the rail capacitance must be positive, not {capacitance!r}")
    slope = np.gradient(table_current, table_rail)
    top = table_rail[-1]
    rail, lowest, dt = top, top, steps[0]
    for drawn in np.tile(load, repeats):
        feed = np.interp(rail, table_rail, table_current)
        conductance = -np.interp(rail, table_rail, slope)
        net = feed - drawn
        if conductance > 0:
            rail += net / conductance * (1 - np.exp(-conductance * dt / capacitance))
        else:
            rail += net * dt / capacitance
        lowest = min(lowest, rail)
    return top - lowest


# Device figures from ngspice: what the EKV fit does not hold

# The supply range of the crossing study: the header's leakage is bounded at its top, the clamp settles at its foot.
SUPPLY_HIGH = 1.32
SUPPLY_LOW = 1.08
RAMP_NS = 100.0
# The decap's capacitance near VDD is taken over its top TOP_SPAN of swing.
TOP_SPAN = 0.05
DEVICE_FIGURES = ("leak", "decap_leak", "decap_swing", "decap_top", "gate")


@dataclass(frozen=True)
class Unit:
    """One corner's figures of a header finger of each length, and of one decap finger."""
    leak: dict  # length -> header finger's current into the rail (A), off, VDD at SUPPLY_HIGH, rail at VRET
    gate: dict  # length -> header finger's gate capacitance (F), gate swung from VDD to 0
    decap_leak: float  # decap finger's gate current at VRET (A)
    decap_swing: float  # decap finger's capacitance (F) over VRET to VDD
    decap_top: float  # decap finger's capacitance (F) near VDD


def device_deck(corner, header_w, lengths, decap):
    """Header fingers off at SUPPLY_HIGH with the rail at VRET, header gates and the decap ramped, at one corner."""
    width, length = decap
    lines = [f"* sherd power switch units at {corner.name}",
             f".lib {spice.models() / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f"vhigh high 0 dc {SUPPLY_HIGH:g}",
             f"vsupply vdd 0 dc {corner.vdd:g}",
             f"vgate hg 0 pwl 0 {corner.vdd:g} {RAMP_NS:g}n 0",
             f"vdecap cap 0 pwl 0 {corner.vret:g} {RAMP_NS:g}n {corner.vdd:g} {2 * RAMP_NS:g}n {corner.vret:g}",
             f"xdecap 0 cap 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1"]
    for index, l in enumerate(lengths):
        lines += [f"vrail{index} rail{index} 0 dc {corner.vret:g}",
                  f"xleak{index} rail{index} high high high sg13_lv_pmos w={header_w:g}u l={l:g}u ng=1",
                  f"vg{index} hg g{index} dc 0",
                  f"xgate{index} vdd g{index} vdd vdd sg13_lv_pmos w={header_w:g}u l={l:g}u ng=1"]
    top = RAMP_NS * (1 - TOP_SPAN / (corner.vdd - corner.vret))
    lines += [".control", "op"]
    lines += [f"let leak{index} = i(vrail{index})" for index in range(len(lengths))]
    lines += ["let decap_leak = -i(vdecap)", f"print {' '.join(f'leak{index}' for index in range(len(lengths)))} decap_leak",
              f"tran 0.1n {2 * RAMP_NS:g}n 0 0.1n",
              "let decap_charge = integ(-i(vdecap))",
              f"meas tran decap_all find decap_charge at={RAMP_NS:g}n",
              f"meas tran decap_part find decap_charge at={top:g}n",
              f"meas tran decap_back find decap_charge at={2 * RAMP_NS - top:g}n",
              f"meas tran decap_end find decap_charge at={2 * RAMP_NS:g}n"]
    lines += [f"let gate_charge{index} = integ(-i(vg{index}))" for index in range(len(lengths))]
    lines += [f"meas tran gate_all{index} find gate_charge{index} at={RAMP_NS:g}n" for index in range(len(lengths))]
    # The mean of the ramp up and the ramp down, which leaves the gate's leakage out
    lines += [f"let decap_swing = (2 * decap_all - decap_end) / {2 * (corner.vdd - corner.vret):g}",
              f"let decap_top = (2 * decap_all - decap_part - decap_back) / {2 * TOP_SPAN:g}"]
    lines += [f"let gate{index} = gate_all{index} / {corner.vdd:g}" for index in range(len(lengths))]
    lines += [f"print decap_swing decap_top {' '.join(f'gate{index}' for index in range(len(lengths)))}",
              spice.SHOWMOD.rstrip(), ".endc", spice.MARK.rstrip(), ".end", ""]
    return "\n".join(lines)


def printed(stdout, names, where):
    """The value of each of `names` that ngspice printed as `name = value`, each exactly once."""
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line.lower())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SwitchError(f"{where}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SwitchError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SwitchError(f"{where}: ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SwitchError(f"{where}: {', '.join(bad)} not finite")
    return found


def units(corner, header_w, lengths, decap, work):
    folder = Path(work) / f"units_{corner.name}"
    stdout = array.run_deck(folder, "units.sp", device_deck(corner, header_w, lengths, decap))
    names = [f"leak{index}" for index in range(len(lengths))] + [f"gate{index}" for index in range(len(lengths))]
    values = printed(stdout, names + ["decap_leak", "decap_swing", "decap_top"], folder / "units.sp")
    unit = Unit(leak={l: values[f"leak{index}"] for index, l in enumerate(lengths)},
                gate={l: values[f"gate{index}"] for index, l in enumerate(lengths)},
                decap_leak=values["decap_leak"], decap_swing=values["decap_swing"], decap_top=values["decap_top"])
    for name, value in [("decap capacitance", unit.decap_swing), ("decap capacitance near VDD", unit.decap_top)] + \
            [(f"header gate capacitance at L {l:g}", value) for l, value in unit.gate.items()]:
        if value <= 0:
            raise SwitchError(f"{folder}: the {name} is {value:g} F, not positive")
    return unit


# Loads of the schematic array

@dataclass
class Measured:
    load: dict  # corner -> (time s, current A) of the load cycles on a rail held at VDD
    read: dict  # corner -> average current (A) of the read cycles
    rail: dict  # corner -> C_rail (F) of the bare array
    retention: dict  # corner -> array current (A) at VRET, VDD at the corner's supply
    retention_high: dict  # hot corner -> array current (A) at VRET, VDD at SUPPLY_HIGH
    units: dict  # corner -> Unit


def measure(netlists, corner_list, droop_names, hot_names, grid, work, jobs=1):
    """Every load that the power sizing reads, from the schematic array and lone devices, `jobs` runs at a time."""
    work = Path(work)
    tasks = []
    for corner in corner_list:
        tasks.append(("retention", corner, lambda c=corner: array.retention(c, netlists, work / f"retention_{c.name}", c.vdd)))
        tasks.append(("units", corner, lambda c=corner: units(c, grid.header[0][0], grid.lengths, grid.decap[0][:2],
                                                              work)))
        if corner.name in hot_names:
            tasks.append(("retention_high", corner, lambda c=corner: array.retention(
                c, netlists, work / f"retention_high_{c.name}", SUPPLY_HIGH)))
        if corner.name in droop_names:
            tasks.append(("load", corner, lambda c=corner: array.load_cycles(c, netlists, work / f"cycles_{c.name}", c.vdd)))
            tasks.append(("rail", corner, lambda c=corner: array.rail_capacitance(c, netlists, work / f"ramp_{c.name}", c.vdd)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda task: task[2](), tasks))
    found = {kind: {} for kind in ("load", "rail", "retention", "retention_high", "units")}
    for (kind, corner, _), result in zip(tasks, results):
        found[kind][corner.name] = result[0] if kind in ("retention", "retention_high") else result
    read = {name: array.read_current(*trace) for name, trace in found["load"].items()}
    return Measured(read=read, **found)


# Choice

GUARD = size.GUARD
DROP = 0.010  # the clamp's drop below VRET at the array's current
SETTLE_NS = 150.0  # the clamp's settling from VDD to VRET + 5 mV, half of the dwell
EDGE_NS = 0.5  # the header's gate from rail to 10 % or 90 % of VDD
DROOP_ROW = "active_droop"


@dataclass
class Choice:
    part: str
    size: tuple  # (finger width, length, fingers)
    figures: dict  # name -> (worst value, its corner, bound, unit)
    refused: tuple = None  # (size, name of the figure that failed, its worst value, its corner) of the next smaller


def _worst(values, larger_is_worse=True):
    """(value, corner) of the worst of {corner: value}; ties go to the first corner listed."""
    pick = max if larger_is_worse else min
    corner, value = pick(values.items(), key=lambda item: item[1])
    return value, corner


def _area(option):
    w, l, n = option
    return (round(w * l * n, 9), n, l)


def header_table(device, fingers, supply, points=TABLE_POINTS):
    """(rail, current) of a header of `fingers` fitted fingers from `supply` down by DROOP_SPAN, rail ascending."""
    rail = np.linspace(supply - DROOP_SPAN, supply, points)
    return rail, fingers * np.asarray(power.header_current(device, 1, supply)(rail), dtype=float)


def judge(option, checks):
    """{figure: (worst, corner, bound, unit)} of `option`, and the first figure over its bound or None.

    `checks` is a list of (name, unit, bound, {corner: function of option}); the figures stop at the first miss.
    """
    figures = {}
    for name, unit, bound, by_corner in checks:
        worst, where = _worst({corner: function(option) for corner, function in by_corner.items()})
        figures[name] = (worst, where, bound, unit)
        if not worst <= bound:
            return figures, name
    return figures, None


def smallest(part, options, checks):
    """The first of `options` that meets every check, as a Choice with the option just before it refused."""
    refused = None
    for option in options:
        figures, missed = judge(option, checks)
        if missed is None:
            return Choice(part, option, figures, refused)
        refused = (option, missed, *figures[missed][:2])
    return None, refused


def choose(grid, fits, corner_list, measured, droop_names, droop_bound):
    """Header and decap, clamp and the header's gate driver, each the smallest of its grid that meets its bounds."""
    limit = 1 + GUARD
    by_name = {corner.name: corner for corner in corner_list}
    hot = sorted(measured.retention_high)
    device = lambda model, w, l, name: power.fitted(fits, model, w, l, name)  # noqa: E731

    tables = {}

    def header_current(w, l, name):
        if (w, l, name) not in tables:
            tables[(w, l, name)] = header_table(device(sizes.PMOS, w, l, name), 1, by_name[name].vdd)
        return tables[(w, l, name)]

    def droop_of(decap_fingers):
        def one(name):
            def figure(option):
                w, l, n = option
                rail, current = header_current(w, l, name)
                capacitance = measured.rail[name] + decap_fingers * measured.units[name].decap_top
                return 1e3 * droop(capacitance, rail, n * current, *measured.load[name])
            return figure
        return {name: one(name) for name in droop_names}

    def leak_share(name):
        return lambda option: option[2] * measured.units[name].leak[option[1]] / measured.retention_high[name]

    leakage = ("header leakage, share of the array's current at VRET", "", 1 / limit,
               {name: leak_share(name) for name in hot})
    # The smallest decap with which some header meets both bounds, and with it the smallest header
    header, refused_decap = None, None
    headers = sorted(grid.header, key=_area)
    for decap in grid.decap:
        found = smallest("header", headers, [leakage, ("droop", "mV", droop_bound / limit, droop_of(decap[2]))])
        if isinstance(found, Choice):
            header = found
            break
        refused_decap = (decap, *found[1][1:]) if found[1] else None
    if header is None:
        raise SwitchError(f"no header of the grid meets the droop and the leakage bounds with any decap of the grid "
                          f"(with the largest decap: {refused_decap})")
    least, where = _worst({name: decap[2] * measured.units[name].decap_top for name in droop_names}, larger_is_worse=False)
    chosen_decap = Choice("decap", decap, {"capacitance near VDD": (least, where, None, "F")}, refused_decap)

    # Clamp: drop at each corner's array current with its gate at the supply, settling at SUPPLY_LOW
    rail_largest = max(measured.rail.values())

    def drop_of(name):
        corner = by_name[name]
        leak = measured.retention[name] + decap[2] * measured.units[name].decap_leak
        return lambda option: 1e3 * power.clamp_drop(power.clamp_current(device(sizes.NMOS, option[0], option[1], name),
                                                                         option[2], corner.vdd, corner.vret), leak, corner.vret)

    def settle_of(name):
        corner = by_name[name]
        capacitance = rail_largest + decap[2] * measured.units[name].decap_swing
        return lambda option: power.settle_ns(capacitance, power.clamp_current(
            device(sizes.NMOS, option[0], option[1], name), option[2], SUPPLY_LOW, corner.vret),
            lambda rail: 0 * rail, corner.vret, SUPPLY_LOW)

    clamp = smallest("clamp", sorted(grid.clamp, key=_area), [
        ("drop at the array's current", "mV", 1e3 * DROP / limit, {name: drop_of(name) for name in by_name}),
        (f"settling to VRET + {1e3 * power.SETTLE_LEFT:g} mV at VDD {SUPPLY_LOW:g} V", "ns", SETTLE_NS / limit,
         {name: settle_of(name) for name in by_name})])
    if not isinstance(clamp, Choice):
        raise SwitchError(f"no clamp of the grid meets the drop and the settling (the largest: {clamp[1]})")

    # The header's gate driver: each edge of HG within EDGE_NS on the header's gate
    load = {name: header.size[2] * measured.units[name].gate[header.size[1]] for name in by_name}

    def edge_of(name, model):
        corner = by_name[name]

        def figure(option):
            finger = device(model, grid.drive_w, 0.13, name)
            if model == sizes.PMOS:
                return 1e9 * periphery.travel_time(load[name], 0.0, 0.9 * corner.vdd, lambda v: -option[2] * finger.into_drain(
                    0.0, v, corner.vdd, corner.vdd))
            return 1e9 * periphery.travel_time(load[name], corner.vdd, 0.1 * corner.vdd,
                                               lambda v: option[2] * finger.into_drain(corner.vdd, v, 0.0, 0.0))
        return figure

    drives = []
    for part, model, text in (("drive_p", sizes.PMOS, "header's gate up to 90 % of VDD"),
                              ("drive_n", sizes.NMOS, "header's gate down to 10 % of VDD")):
        options = [(grid.drive_w, 0.13, n) for n in grid.drive_fingers]
        found = smallest(part, options, [(text, "ns", EDGE_NS / limit, {name: edge_of(name, model) for name in by_name})])
        if not isinstance(found, Choice):
            raise SwitchError(f"no {part} of the grid drives the header's gate within {EDGE_NS:g} ns ({found[1]})")
        drives.append(found)
    return [header, chosen_decap, clamp] + drives


# Outputs

SECTION = "## Power switches"


def size_text(option):
    w, l, n = option
    return f"{n} x {w:g}/{l:g}"


def with_choices(table, choices):
    table = json.loads(json.dumps(table))
    for choice in choices:
        w, l, n = choice.size
        table.setdefault("power", {})[choice.part] = {"w": w, "l": l, "fingers": n}
    for name in sizes.MODELS["power"]:
        sizes.device(table, "power", name)
    return table


def _value(value, unit):
    if unit == "F":
        return f"{value * 1e12:.3g} pF"
    return f"{value:.3g} {unit}".strip()


def section(choices, measured, droop_names):
    """The power part of the sizing report."""
    lines = [SECTION, "",
             "Written by `sherd size power` from the EKV fit, the search grid of `design/search.toml` and the loads "
             "below, measured in ngspice on the schematic array of `sherd.array` and on lone devices. Do not edit.", "",
             f"Each part is the smallest of its grid that meets its bounds at every corner with the guard band of "
             f"{GUARD:.0%}. The decap is the smallest with which a header meets both the droop and the leakage bound. "
             "Sizes are fingers x finger width / length in um.", "",
             "| Corner | Peak load, uA | Read load, uA | C_rail, pF | Array at VRET, nA | At VDD 1.32 V, nA |",
             "|---|---|---|---|---|---|"]
    for name, current in measured.retention.items():
        peak = f"{measured.load[name][1].max() * 1e6:.0f}" if name in measured.load else ""
        read = f"{measured.read[name] * 1e6:.1f}" if name in measured.read else ""
        rail = f"{measured.rail[name] * 1e12:.3f}" if name in measured.rail else ""
        high = f"{measured.retention_high[name] * 1e9:.3g}" if name in measured.retention_high else ""
        lines.append(f"| {name} | {peak} | {read} | {rail} | {current * 1e9:.3g} | {high} |")
    lines += ["", "| Part | Chosen | Figure | Worst | Corner | Bound | Next smaller |", "|---|---|---|---|---|---|---|"]
    for choice in choices:
        smaller = "none in the grid"
        if choice.refused:
            option, name, value, corner = choice.refused
            unit = next((figure[3] for key, figure in choice.figures.items() if key == name), "")
            smaller = f"{size_text(option)}: {name} {_value(value, unit)} at {corner}"
        for index, (name, (worst, corner, bound, unit)) in enumerate(choice.figures.items()):
            bound_text = "" if bound is None else _value(bound, unit)
            lines.append(f"| {choice.part if index == 0 else ''} | {size_text(choice.size) if index == 0 else ''} | "
                         f"{name} | {_value(worst, unit)} | {corner} | {bound_text} | {smaller if index == 0 else ''} |")
    lines += ["", f"The droop is judged at {', '.join(droop_names)}, the corners of the `{DROOP_ROW}` row. The header's "
              f"leakage is that of a lone finger in ngspice, channel and junction, with VDD at {SUPPLY_HIGH:g} V; the "
              "EKV fit holds the channel only. The clamp settles from VDD to VRET + 5 mV with VDD and its gate at "
              f"{SUPPLY_LOW:g} V, onto the largest C_rail measured and the decap."]
    return "\n".join(lines) + "\n"


def with_section(report, text):
    """`report` with its power section, if any, replaced by `text` at the end."""
    head = report.split("\n" + SECTION + "\n")[0].rstrip("\n")
    return head + "\n\n" + text


def droop_row(limits):
    try:
        _, rows = spec.load_rows(limits)
    except spec.SpecError as error:
        raise SwitchError(str(error)) from None
    row = rows.get(DROOP_ROW)
    if row is None or row.max is None:
        raise SwitchError(f"{limits}: no {DROOP_ROW} row with a maximum, which bounds the header's droop")
    return row


def size_power(fits_path, limits, search, sizes_path, netlists, work, jobs=1):
    try:
        corner_list = corners.load(limits)
        grid = load_grid(search)
        table = sizes.load(sizes_path)
    except (corners.CornerError, sizes.SizesError) as error:
        raise SwitchError(str(error)) from None
    row = droop_row(limits)
    known = {corner.name for corner in corner_list}
    if not set(row.corners) <= known:
        raise SwitchError(f"{limits}: the {DROOP_ROW} row names corners the limits file lacks")
    hot = [corner.name for corner in corner_list if corner.temp > 100]
    if not hot:
        raise SwitchError(f"{limits}: no hot corner, at which the header's leakage is bounded")
    fits = power.load_fits(fits_path, corner_list)
    measured = measure(netlists, corner_list, row.corners, hot, grid, work, jobs)
    choices = choose(grid, fits, corner_list, measured, row.corners, row.max)
    return table, choices, measured, row.corners


def wake_loads(choices, measured):
    """{corner: {"rail_f", "load_a"}} for `sherd predict wake`: the rail's capacitance over the wake's swing,
    the bare array's and the chosen decap's, and the read cycles' current, at each corner where both are measured."""
    decap = next(choice.size[2] for choice in choices if choice.part == "decap")
    return {name: {"rail_f": measured.rail[name] + decap * measured.units[name].decap_swing, "load_a": measured.read[name]}
            for name in measured.rail if name in measured.read}


def read_wake_loads(path):
    """The loads that `sherd size power` measured for the wake, by corner."""
    try:
        found = json.loads(Path(path).read_text())
        return {str(name): (float(entry["rail_f"]), float(entry["load_a"])) for name, entry in found.items()}
    except (OSError, json.JSONDecodeError, AttributeError, KeyError, TypeError, ValueError) as error:
        raise SwitchError(f"{path}: no wake loads of `sherd size power` ({error!r})") from None


def write(table, choices, measured, droop_names, sizes_out, report_in, report_out, loads_out=None):
    report_in = Path(report_in)
    if not report_in.is_file():
        raise SwitchError(f"{report_in}: no sizing report to add the power section to; run `sherd size cell` first")
    contents = {Path(sizes_out): size.sizes_text(with_choices(table, choices)),
                Path(report_out): with_section(report_in.read_text(), section(choices, measured, droop_names))}
    if loads_out:
        contents[Path(loads_out)] = json.dumps(wake_loads(choices, measured), indent=1, sort_keys=True) + "\n"
    for path, content in contents.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != content:
            path.write_text(content)
    return list(contents)
