"""`sherd size cell`: bitcell sizes from the EKV cell model, searched over the grid of design/search.toml."""

import importlib.util
import itertools
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cell, corners, ekv, fit, sizes, spec, sweep

BLOCK = "bitcell"
CELL = "sherd_bitcell"
DEVICES = ("pd", "ax", "pu")
GUARD = 0.15
OUT = sizes.ROOT / "build" / "size"
REPORT = sizes.ROOT / "doc" / "sizing.md"
# Leakages within this fraction of the lowest one left tie, and the smaller cell wins.
LEAKAGE_TIE = 0.01
RUNNERS_UP = 4

# Figures of the limits file that the model gives, by their model name
FIGURES = {
    "butterfly_read.snm_mv": "read_snm_mv",
    "write_sweep.margin_mv": "write_margin_mv",
    "butterfly_hold.snm_mv": "hold_snm_mv",
    "leakage.cell_na": "leakage_na",
}
LEAKAGE = "leakage_na"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    pd: tuple
    ax: tuple
    pu: tuple

    def device(self, name):
        return getattr(self, name)

    def ratio(self, name):
        w, l = self.device(name)
        return w / l

    @property
    def cell_ratio(self):
        return self.ratio("pd") / self.ratio("ax")

    @property
    def pull_up_ratio(self):
        return self.ratio("pu") / self.ratio("ax")

    def scaled(self, name, factor):
        w, l = self.device(name)
        values = {device: self.device(device) for device in DEVICES}
        values[name] = (round(w * factor, 6), l)
        return Candidate(**values)

    def text(self):
        return ", ".join(f"{name.upper()} {w:g}/{l:g}" for name, (w, l) in zip(DEVICES, (self.pd, self.ax, self.pu)))


# Inputs

def binding_rows(limits):
    """The corner names and the bitcell rows: those the model judges, and those it leaves to sign-off."""
    try:
        names, rows = spec.load_rows(limits)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None
    judged, left = [], []
    for row in rows.values():
        if row.cell != CELL:
            continue
        if row.stretch or row.samples:
            left.append(row)
        elif row.figure in FIGURES and row.limited:
            judged.append(row)
        else:
            raise SizingError(f"{limits}: row {row.name} ({row.figure}) binds the bitcell, and the cell model has no such figure")
    if not any(FIGURES[row.figure] == LEAKAGE for row in judged):
        raise SizingError(f"{limits}: no cell leakage row, which the sizing minimises")
    return names, judged, left


def load_fits(path, corner_list):
    """The fit file's entries by (model, w, l, corner), each checked against its corner in the limits file."""
    try:
        found = fit.load(path)
        window = json.loads(Path(path).read_text()).get("fit_window")
    except fit.CheckError as error:
        raise SizingError(str(error)) from None
    if window is None or [float(value) for value in window] != list(ekv.FIT_WINDOW):
        raise SizingError(f"{path}: fitted over IC {window}, not over the window {list(ekv.FIT_WINDOW)} of this tool")
    by_name = {corner.name: corner for corner in corner_list}
    fits = {}
    for entry in found:
        try:
            key = (str(entry["model"]), float(entry["w"]), float(entry["l"]), str(entry["corner"]))
            conditions = (str(entry["process"]), float(entry["temp"]), float(entry["vdd"]), float(entry["vret"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: a fit entry can't be read ({error!r})") from None
        corner = by_name.get(key[3])
        if corner is not None and conditions != (corner.process, corner.temp, corner.vdd, corner.vret):
            raise SizingError(f"{path}: the fit of {key[0]} {key[1]:g}/{key[2]:g} at {key[3]} was made at "
                              f"{conditions}, not at the corner's {(corner.process, corner.temp, corner.vdd, corner.vret)}")
        if key in fits:
            raise SizingError(f"{path}: two fits of {key[0]} {key[1]:g}/{key[2]:g} at {key[3]}")
        fits[key] = entry
    return fits


def candidates(grid):
    choices = [[(w, l) for w in grid[name].widths for l in grid[name].lengths] for name in DEVICES]
    return [Candidate(*sizes_) for sizes_ in itertools.product(*choices)]


def _layout():
    """The bitcell's layout script, for the drawn area of each candidate."""
    path = sizes.ROOT / "layout" / "bitcell.py"
    module_spec = importlib.util.spec_from_file_location("sherd_layout_bitcell", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def area(layout, candidate):
    """Drawn area in um2, or None where the layout script can't draw the sizes."""
    try:
        drawn = layout.Cell(*(layout.gate(sizes.Device(*candidate.device(name)), name) for name in DEVICES))
    except SystemExit:
        return None
    return drawn.width * drawn.height / 1e6


# Model

def _devices(fits, corner, group, name):
    model = sizes.MODELS[BLOCK][name]
    found = []
    for candidate in group:
        w, l = candidate.device(name)
        entry = fits.get((model, w, l, corner))
        if entry is None:
            raise SizingError(f"the fit has no entry for {model} {w:g}/{l:g} at {corner}; "
                              "run `sherd sweep` and `sherd fit` with the search grid")
        found.append(cell.Device.from_fit(entry))
    return cell.Device.stack(found)


def _hold_tables(fits, corner, candidate):
    tables = {}
    for name in DEVICES:
        model = sizes.MODELS[BLOCK][name]
        w, l = candidate.device(name)
        entry = fits.get((model, w, l, corner))
        if entry is None:
            raise SizingError(f"the fit has no entry for {model} {w:g}/{l:g} at {corner}")
        run = sweep.Run(model, w, l, None)
        try:
            table = {tuple(round(float(value), 6) for value in point[:3]): float(point[3]) for point in entry["hold"]}
            vret = float(entry["vret"])
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise SizingError(f"the fit of {model} {w:g}/{l:g} at {corner} has no hold table ({error!r})") from None
        expected = {sweep.own_sense(run, point) for point in sweep.hold_points(run, vret)}
        if len(entry["hold"]) != sweep.HOLD_POINTS or set(table) != expected \
                or not all(math.isfinite(value) for value in table.values()):
            raise SizingError(f"the fit of {model} {w:g}/{l:g} at {corner} has a hold table that is not "
                              f"the {sweep.HOLD_POINTS} finite points at 0 and {vret:g} V")
        tables[name] = (run, table)
    return tables, vret


def score_corner(fits, corner, group, rows, vdd):
    """The model's figure for each judged row at `corner`, one value per candidate (mV or nA)."""
    stack = cell.Cell(*(_devices(fits, corner, group, name) for name in DEVICES))
    found, reads = {}, {}

    def read_at(supply):
        if supply not in reads:
            reads[supply] = cell.Read.solve(stack, supply)
        return reads[supply]

    for row in rows:
        if corner not in row.corners:
            continue
        key = FIGURES[row.figure]
        supply = row.vdd if row.vdd is not None else vdd
        if key in found:
            raise SizingError(f"two rows judge {key} at {corner}")
        if key == "read_snm_mv":
            found[key] = 1e3 * read_at(supply).snm()
        elif key == "write_margin_mv":
            found[key] = 1e3 * read_at(supply).write_margin(stack, supply)
        elif key == "hold_snm_mv":
            found[key] = 1e3 * cell.hold_snm(stack, supply)
        elif key == LEAKAGE:
            values = []
            for candidate in group:
                tables, vret = _hold_tables(fits, corner, candidate)
                if abs(vret - supply) > 1e-9:
                    raise SizingError(f"row {row.name} is at {supply:g} V and the swept hold table at {vret:g} V")
                values.append(1e9 * cell.leakage(tables, vret))
            found[key] = np.array(values)
    return corner, found


def _score_task(task):
    return score_corner(*task)


def score(fits, corner_list, group, rows, jobs=1):
    """Every judged figure of every candidate at every corner: {corner: {figure: array}}."""
    tasks = [(fits, corner.name, group, rows, corner.vdd) for corner in corner_list]
    if jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
            results = list(pool.map(_score_task, tasks))
    else:
        results = [_score_task(task) for task in tasks]
    return dict(results)


@dataclass(frozen=True)
class Verdict:
    row: spec.Row
    value: float
    corner: str
    bar: float

    @property
    def met(self):
        if self.row.min is not None:
            return self.value >= self.bar
        return self.value <= self.bar


def guarded_bar(row, guard=GUARD):
    return row.min * (1 + guard) if row.min is not None else row.max * (1 - guard)


def worst(row, scores, index):
    """The row's worst model figure for one candidate, and its corner; ties go to the first corner listed in the row."""
    key = FIGURES[row.figure]
    values = [(float(scores[corner][key][index]), corner) for corner in row.corners]
    if row.min is not None:
        return min(values, key=lambda item: item[0])
    return max(values, key=lambda item: item[0])


def judge(rows, scores, index, guard=GUARD):
    return [Verdict(row, *worst(row, scores, index), guarded_bar(row, guard)) for row in rows]


@dataclass
class Scored:
    candidate: Candidate
    area: float
    verdicts: list
    leakage: float

    @property
    def passed(self):
        return self.area is not None and all(verdict.met for verdict in self.verdicts)


def order(items):
    """Lowest leakage first. Leakages within LEAKAGE_TIE of the lowest one left form a group, ordered by area.

    The groups are anchored on their lowest member, so the order does not depend on the listing.
    """
    def sizes_of(item):
        return (item.candidate.pd, item.candidate.ax, item.candidate.pu)

    left = sorted(items, key=lambda item: (item.leakage, item.area, sizes_of(item)))
    ordered = []
    while left:
        bound = left[0].leakage * (1 + LEAKAGE_TIE)
        group = [item for item in left if item.leakage <= bound]
        left = [item for item in left if item.leakage > bound]
        ordered += sorted(group, key=lambda item: (item.area, item.leakage, sizes_of(item)))
    return ordered


def rank(group, areas, rows, scores, guard=GUARD):
    """Every drawable candidate with its verdicts, those that pass first, each part in the order of the objective."""
    leakage_row = next(row for row in rows if FIGURES[row.figure] == LEAKAGE)
    scored = []
    for index, candidate in enumerate(group):
        verdicts = judge(rows, scores, index, guard)
        leakage = next(verdict.value for verdict in verdicts if verdict.row is leakage_row)
        scored.append(Scored(candidate, areas[index], verdicts, leakage))
    drawable = [item for item in scored if item.area is not None]
    ranked = order([item for item in drawable if item.passed]) + order([item for item in drawable if not item.passed])
    return ranked, [item for item in scored if item.area is None]


# The chosen cell in full

def figures_at(fits, corner, candidate):
    """Every model figure of one candidate at one corner, for the report and for `sherd confirm`."""
    stack = cell.Cell(*(_devices(fits, corner.name, [candidate], name) for name in DEVICES))
    read = cell.Read.solve(stack, corner.vdd)
    ncurve = cell.ncurve_figures(stack, corner.vdd)
    tables, vret = _hold_tables(fits, corner.name, candidate)
    return {
        "read_snm_mv": 1e3 * float(read.snm()[0]),
        "write_margin_mv": 1e3 * float(read.write_margin(stack, corner.vdd)[0]),
        "hold_snm_mv": 1e3 * float(cell.hold_snm(stack, vret)[0]),
        "leakage_na": 1e9 * cell.leakage(tables, vret),
        "svnm_mv": 1e3 * ncurve.svnm, "sinm_ua": 1e6 * ncurve.sinm,
        "wtv_mv": 1e3 * ncurve.wtv, "wti_ua": 1e6 * ncurve.wti,
        "disturb_mv": 1e3 * float(read.disturb(stack, corner.vdd)[0]),
        "trip_mv": 1e3 * float(read.trip()[0]),
    }


@dataclass
class Fault:
    name: str
    row: spec.Row
    candidate: Candidate
    verdict: Verdict

    @property
    def caught(self):
        # judged against the row's own limit, as sign-off does
        return not self.row.meets(self.verdict.value)

    @property
    def undecided(self):
        """Within the guard band of the limit, where the model's error can put it on either side."""
        return abs(self.verdict.value - self.verdict.bar) <= GUARD * abs(self.verdict.bar)

    def verdict_text(self):
        if self.undecided:
            return f"undecided (within {GUARD:.0%} of the limit)"
        return "yes" if self.caught else "no"


def faults(fits, corner_list, chosen, rows):
    found = []
    by_name = {row.name: row for row in rows}
    for name, (device, factor, row_name) in sizes.FAULTS.items():
        row = by_name.get(row_name)
        if row is None:
            raise SizingError(f"fault {name} must fail row {row_name}, which the model does not judge")
        faulted = chosen.scaled(device, factor)
        scores = score(fits, [corner for corner in corner_list if corner.name in row.corners], [faulted], [row])
        found.append(Fault(name, row, faulted, Verdict(row, *worst(row, scores, 0), row.min if row.min is not None else row.max)))
    return found


def implied_ratios(ranked, chosen, rows):
    """The least PD/AX that holds the read rows with the chosen AX and PU, and the greatest PU/AX that holds the write rows."""
    def holds(item, figure):
        return all(verdict.met for verdict in item.verdicts if verdict.row.figure == figure)

    same_ax_pu = [item for item in ranked if (item.candidate.ax, item.candidate.pu) == (chosen.ax, chosen.pu)
                  and holds(item, "butterfly_read.snm_mv")]
    same_pd_ax = [item for item in ranked if (item.candidate.pd, item.candidate.ax) == (chosen.pd, chosen.ax)
                  and holds(item, "write_sweep.margin_mv")]
    least = min((item.candidate.cell_ratio for item in same_ax_pu), default=None)
    greatest = max((item.candidate.pull_up_ratio for item in same_pd_ax), default=None)
    return least, greatest


# Outputs

def sizes_text(table):
    """design/sizes.toml from its tables, every block in a fixed order."""
    lines = ["# Device sizes of SHERD, in um. Every netlist and layout is built from this file.",
             "# The bitcell part is written by `sherd size cell`, the periphery by `sherd size periphery` and the",
             "# power switches by `sherd size power`, which explain them in doc/sizing.md and doc/periphery.md."]
    for block in sizes.blocks(table):
        for name in sizes.MODELS[block]:
            entry = table[block][name]
            lines += ["", f"[{block}.{name}]", f"w = {float(entry['w']):g}", f"l = {float(entry['l']):g}"]
            if int(entry.get("fingers", 1)) != 1:
                lines.append(f"fingers = {int(entry['fingers'])}")
    return "\n".join(lines) + "\n"


def with_cell(table, chosen):
    table = json.loads(json.dumps(table))
    table[BLOCK] = {name: {"w": chosen.device(name)[0], "l": chosen.device(name)[1]} for name in DEVICES}
    return table


def model_document(chosen, figures):
    return {"sizes": {name: {"w": chosen.device(name)[0], "l": chosen.device(name)[1]} for name in DEVICES},
            "guard": GUARD, "figures": figures}


@dataclass
class Sizing:
    chosen: Scored
    ranked: list
    undrawable: list
    rows: list
    left: list
    figures: dict
    faults: list
    least_cell_ratio: float
    greatest_pull_up_ratio: float
    total: int


def size_cell(fits_path, limits, search, jobs=1):
    names, rows, left = binding_rows(limits)
    try:
        corner_list = corners.load(limits)
        grid = sizes.load_grid(search)
    except (corners.CornerError, sizes.SizesError) as error:
        raise SizingError(str(error)) from None
    fits = load_fits(fits_path, corner_list)
    group = candidates(grid)
    layout = _layout()
    areas = [area(layout, candidate) for candidate in group]
    scores = score(fits, corner_list, group, rows, jobs)
    ranked, undrawable = rank(group, areas, rows, scores)
    passing = [item for item in ranked if item.passed]
    if not passing:
        raise SizingError(f"none of the {len(group)} candidates meets every bitcell row with the {GUARD:.0%} guard band")
    chosen = passing[0]
    figures = {corner.name: figures_at(fits, corner, chosen.candidate) for corner in corner_list}
    for corner, values in figures.items():
        bad = [key for key, value in values.items() if not math.isfinite(value)]
        if bad:
            raise SizingError(f"the model gave no number for {', '.join(bad)} at {corner}")
    least, greatest = implied_ratios(ranked, chosen.candidate, rows)
    return Sizing(chosen, ranked, undrawable, rows, left, figures, faults(fits, corner_list, chosen.candidate, rows),
                  least, greatest, len(group))


def _mv(value):
    return f"{value:.1f}"


def report(result, fits_path, limits, search):
    chosen = result.chosen
    candidate = chosen.candidate
    relative = [os.path.relpath(Path(path).resolve(), sizes.ROOT) for path in (fits_path, limits, search)]
    passing = [item for item in result.ranked if item.passed]
    lines = [f"<!-- Generated by `sherd size cell` from {relative[0]}, {relative[1]} and {relative[2]}; do not edit. -->",
             "# Bitcell sizing", "",
             f"`sherd size cell` scored {result.total} candidates from the search grid with the EKV cell model at every "
             f"corner, kept the {len(passing)} that meet every bitcell row with a {GUARD:.0%} guard band, and chose the one "
             "with the lowest retention leakage, then the smallest drawn area. The cell model solves each storage node "
             "with the short-channel current that `sherd fit` fits on the output family, its threshold raised by Eq. 3 "
             "with the body, and takes the retention leakage from the swept hold tables. Every figure on this page "
             "comes from that run.",
             "", "| Device | W (um) | L (um) | W/L |", "|---|---|---|---|"]
    for name in DEVICES:
        w, l = candidate.device(name)
        lines.append(f"| {name.upper()} | {w:g} | {l:g} | {w / l:.2f} |")
    lines += ["", "| Figure | Value |", "|---|---|",
              f"| PD/AX (cell ratio) | {candidate.cell_ratio:.2f} |",
              f"| PU/AX (pull-up ratio) | {candidate.pull_up_ratio:.2f} |",
              f"| least PD/AX on the grid that holds the read rows, with this AX and PU | "
              f"{'none' if result.least_cell_ratio is None else f'{result.least_cell_ratio:.2f}'} |",
              f"| greatest PU/AX on the grid that holds the write rows, with this PD and AX | "
              f"{'none' if result.greatest_pull_up_ratio is None else f'{result.greatest_pull_up_ratio:.2f}'} |",
              f"| drawn area | {chosen.area:.3f} um2 |",
              f"| retention leakage per bit | {chosen.leakage * 1e3:.3f} pA |"]

    lines += ["", "## Rows", "",
              "Each row is judged at its worst corner against its limit moved inwards by the guard band.", "",
              "| Row | Limit | Bar with guard band | Model, worst | At | Met |", "|---|---|---|---|---|---|"]
    for verdict in chosen.verdicts:
        row = verdict.row
        lines.append(f"| {row.name} | {row.limit_text()} | {verdict.bar:.4g} {row.unit} | {verdict.value:.4g} {row.unit} "
                     f"| {verdict.corner} | {'yes' if verdict.met else 'no'} |")
    for row in result.left:
        reason = "mismatch, which the model lacks" if row.samples else "stretch row"
        lines.append(f"| {row.name} | {row.limit_text()} | judged by sign-off only ({reason}) | | | |")

    lines += ["", "## Model figures of the chosen cell", "",
              "Read figures at each corner's supply, hold figures and leakage at the retention level. The read-disturb "
              "voltage is the stored 0 during a read, and the trip point is where the read half-cell curve crosses Q = QB.", "",
              "| Corner | Read SNM (mV) | Write margin (mV) | Hold SNM (mV) | Leakage (pA) | Read disturb (mV) "
              "| Trip point (mV) | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in result.figures.items():
        lines.append(f"| {corner} | {_mv(values['read_snm_mv'])} | {_mv(values['write_margin_mv'])} "
                     f"| {_mv(values['hold_snm_mv'])} | {values['leakage_na'] * 1e3:.3f} | {_mv(values['disturb_mv'])} "
                     f"| {_mv(values['trip_mv'])} | {_mv(values['svnm_mv'])} | {values['sinm_ua']:.1f} "
                     f"| {_mv(values['wtv_mv'])} | {values['wti_ua']:.1f} |")

    lines += ["", "## Runners-up", "",
              "| Rank | Sizes (W/L in um) | PD/AX | PU/AX | Leakage (pA) | Area (um2) |", "|---|---|---|---|---|---|"]
    for place, item in enumerate(passing[:RUNNERS_UP + 1], start=1):
        lines.append(f"| {place} | {item.candidate.text()} | {item.candidate.cell_ratio:.2f} "
                     f"| {item.candidate.pull_up_ratio:.2f} | {item.leakage * 1e3:.3f} | {item.area:.3f} |")

    lines += ["", "## Refused candidates", "",
              "A candidate can miss several rows, so the counts overlap.", "",
              "| Reason | Candidates |", "|---|---|"]
    for row in result.rows:
        missed = sum(1 for item in result.ranked
                     if not next(verdict for verdict in item.verdicts if verdict.row is row).met)
        side = "below" if row.min is not None else "above"
        lines.append(f"| {row.name} {side} its guard-banded bar | {missed} |")
    lines.append(f"| the layout script can't draw the sizes | {len(result.undrawable)} |")
    ahead = sum(1 for item in result.ranked if not item.passed and item.leakage < chosen.leakage)
    lines.append(f"| less leakage than the chosen cell, and refused | {ahead} |")

    lines += ["", "## Planted faults", "",
              "Each fault's figure is the model's at its worst corner, judged against the row's own limit. The model only "
              "warns here: the sign-off's fault run simulates the faulted layout and decides whether a fault is caught.", "",
              "| Fault | Sizes | Row | Model, worst | At | Limit | Caught by the model |", "|---|---|---|---|---|---|---|"]
    for fault in result.faults:
        verdict = fault.verdict
        lines.append(f"| {fault.name} | {fault.candidate.text()} | {fault.row.name} | {verdict.value:.1f} {fault.row.unit} "
                     f"| {verdict.corner} | {fault.row.limit_text()} | {fault.verdict_text()} |")
    return "\n".join(lines) + "\n"




def write(result, fits_path, limits, search, sizes_path, sizes_out, report_path, model_path):
    """Writes the sizes file from `sizes_path` with the chosen cell, the report and the model figures.

    A file whose text would not change is left alone, so make sees no new sizes.
    """
    table = sizes.load(sizes_path)
    contents = {Path(sizes_out): sizes_text(with_cell(table, result.chosen.candidate)),
                Path(report_path): report(result, fits_path, limits, search),
                Path(model_path): json.dumps(model_document(result.chosen.candidate, result.figures), indent=1) + "\n"}
    for path, content in contents.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != content:
            path.write_text(content)
    return list(contents)
