"""Bench confirmation of the sized bitcell: the EKV cell model against signoff sim at every corner."""

import argparse
import csv
import json
import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, netlist, sizes, spec

ROOT = sizes.ROOT
MODEL = ROOT / "build" / "size" / "model.json"
REPORT = ROOT / "doc" / "confirm.md"
CONFIG = "signoff/sherd.toml"
CELL = "sherd_bitcell"
TIMEOUT = 900
DEVICES = {"pd": "a pull-down", "ax": "an access device", "pu": "a pull-up"}


class ConfirmError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    key: str
    name: str
    row: str


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    at: str = ""
    mismatch: tuple = ()

    def command(self):
        words = ["signoff", "sim", CONFIG, self.name, "--schematic"]
        return words + ["--at", self.at] if self.at else words

    def rows(self):
        return [figure.row for figure in self.figures] + list(self.mismatch)


BENCHES = (
    Bench("butterfly_read", (Figure("read_snm_mv", "snm_mv", "read_snm"),)),
    Bench("write_sweep", (Figure("write_margin_mv", "margin_mv", "write_margin"),)),
    Bench("butterfly_hold", (Figure("hold_snm_mv", "snm_mv", "hold_snm"),), at="vdd=0.5", mismatch=("hold_snm_mc",)),
    Bench("leakage", (Figure("leakage_na", "cell_na", "cell_leakage"),), at="vdd=0.5"),
    Bench("ncurve", (Figure("svnm_mv", "svnm_mv", "ncurve_svnm"), Figure("sinm_ua", "sinm_ua", "ncurve_sinm"),
                     Figure("wtv_mv", "wtv_mv", "ncurve_wtv"), Figure("wti_ua", "wti_ua", "ncurve_wti"))),
)


# Spec rows

def load_rows(path=corners.LIMITS):
    """Corner names in file order, and every spec row by name."""
    try:
        return spec.load_rows(path)
    except spec.SpecError as error:
        raise ConfirmError(str(error)) from None


def check_rows(benches, rows, path=corners.LIMITS):
    """Every row a bench uses must exist and hold that bench's figure."""
    for bench in benches:
        for figure in bench.figures:
            row = rows.get(figure.row)
            if row is None or row.figure != f"{bench.name}.{figure.name}" or row.samples:
                raise ConfirmError(f"{path}: no corner row {figure.row} for {bench.name}.{figure.name}")
        for name in bench.mismatch:
            row = rows.get(name)
            if row is None or not row.figure.startswith(f"{bench.name}.") or not row.samples:
                raise ConfirmError(f"{path}: no mismatch row {name} for bench {bench.name}")


# Model file

@dataclass
class Model:
    path: Path
    sizes: dict
    guard: float
    figures: dict


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_model(path, corner_names, benches):
    path = Path(path)
    if not path.is_file():
        raise ConfirmError(f"{path}: no such model file (sherd size cell writes it)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ConfirmError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not all(isinstance(data.get(key), dict) for key in ("sizes", "figures")):
        raise ConfirmError(f"{path}: needs sizes, guard and figures")

    # sizes
    try:
        devices = {name: sizes.device({"bitcell": data["sizes"]}, "bitcell", name) for name in DEVICES}
    except sizes.SizesError as error:
        raise ConfirmError(f"{path}: {error}") from None

    guard = data.get("guard")
    if not number(guard) or not 0 < guard < 1:
        raise ConfirmError(f"{path}: guard must be a fraction between 0 and 1, not {guard!r}")

    # figures at every corner
    figures = data["figures"]
    missing = [name for name in corner_names if name not in figures]
    unknown = [name for name in figures if name not in corner_names]
    if missing or unknown:
        raise ConfirmError(f"{path}: corners missing ({', '.join(missing) or 'none'}) "
                           f"or unknown ({', '.join(unknown) or 'none'})")
    keys = [figure.key for bench in benches for figure in bench.figures]
    for corner in corner_names:
        if not isinstance(figures[corner], dict):
            raise ConfirmError(f"{path}: figures at {corner} are not a table")
        bad = [key for key in keys if not number(figures[corner].get(key))]
        if bad:
            raise ConfirmError(f"{path}: no number for {', '.join(bad)} at {corner}")
    return Model(path, devices, float(guard), figures)


# Running a bench

@dataclass
class BenchOutput:
    returncode: int
    stdout: str
    stderr: str = ""
    values: str = None
    netlist: str = None


def run_bench(bench, root=ROOT, timeout=TIMEOUT):
    """Runs one bench through signoff sim and collects what it printed and left behind."""
    folder = Path(root) / "build" / "signoff" / f"sherd.sim.{bench.name}"
    try:
        # A session of its own, so a time-out also ends the ngspice runs under signoff.
        process = subprocess.Popen(bench.command(), cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, start_new_session=True)
    except FileNotFoundError:
        raise ConfirmError(f"{bench.name}: signoff is not on PATH") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ConfirmError(f"{bench.name}: signoff sim took longer than {timeout} s") from None

    def text(path):
        return path.read_text() if path.is_file() else None

    return BenchOutput(process.returncode, stdout, stderr, text(folder / "spec" / "values.csv"),
                       text(folder / "netlists" / f"{CELL}.schematic.spice"))


# Reading what signoff sim printed

ROW_LINE = re.compile(r"row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)")
WORD = re.compile(r"(\w+)=(\S+)")
SPREAD = re.compile(r"(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)")


@dataclass
class Printed:
    values: dict = field(default_factory=dict)
    spreads: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)


def parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ConfirmError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ConfirmError(f"{where}: {text!r} is not a number")
    return value


def parse_stdout(bench, text, corner_names):
    """Figures by corner, mismatch spreads and row statuses; any other line is an error."""
    printed = Printed()
    tail = "Not a sign-off. Schematic of "
    lines = text.splitlines()
    if not lines or not lines[-1].startswith(tail + CELL):
        raise ConfirmError(f"{bench.name}: signoff sim output does not end with its '{tail}{CELL}' line")

    for index, line in enumerate(lines[:-1], 1):
        where = f"{bench.name} output line {index}"
        found = ROW_LINE.fullmatch(line)
        if found:
            name, status, schematic, rest = found.groups()
            if name not in bench.rows():
                raise ConfirmError(f"{where}: row {name} is not a row of {bench.name} that sherd confirm knows")
            if not schematic or status == "not measured":
                raise ConfirmError(f"{where}: row {name} was {status}{schematic or ' on no schematic'} ({rest})")
            if name in printed.statuses:
                raise ConfirmError(f"{where}: row {name} printed twice")
            printed.statuses[name] = status
            continue

        label, colon, body = line.partition(": ")
        words = label.split(" ")
        mismatch = words[-1] == "mismatch"
        conditions = " ".join(words[2:-1] if mismatch else words[2:])
        if not colon or len(words) < 2 or words[0] != bench.name or conditions != bench.at or words[1] not in corner_names:
            raise ConfirmError(f"{where}: can't read {line!r}")
        corner = words[1]
        table = printed.spreads if mismatch else printed.values
        if corner in table:
            raise ConfirmError(f"{where}: {corner} printed twice")
        table[corner] = {}
        for word in body.split(", "):
            pattern = SPREAD if mismatch else WORD
            parts = pattern.fullmatch(word)
            if not parts:
                raise ConfirmError(f"{where}: can't read {word!r} in {line!r}")
            numbers = tuple(parse_float(part, where) for part in parts.groups()[1:])
            table[corner][parts.group(1)] = numbers if mismatch else numbers[0]
    return printed


def parse_values(bench, text):
    """values.csv as {row: [(where, value)]}."""
    if text is None:
        raise ConfirmError(f"{bench.name}: signoff sim left no spec/values.csv")
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ConfirmError(f"{bench.name}: values.csv has no row,where,value,unit,netlist header")
    found = {}
    for index, record in enumerate(records[1:], 2):
        where = f"{bench.name} values.csv line {index}"
        if len(record) != 5 or record[0] not in bench.rows() or record[4] != "schematic":
            raise ConfirmError(f"{where}: can't read {','.join(record)!r}")
        found.setdefault(record[0], []).append((record[1], parse_float(record[2], where)))
    return found


# Bench figures

@dataclass
class BenchFigures:
    bench: Bench
    values: dict
    mismatch: dict
    spreads: dict
    # signoff's own verdict on each row, as printed: met, missed or measured
    statuses: dict


def read_bench(bench, output, corner_names, rows, model_sizes=None):
    """The bench figures, by model key and corner, checked against everything signoff sim left."""
    printed = parse_stdout(bench, output.stdout, corner_names)
    table = parse_values(bench, output.values)

    # corner rows
    values = {}
    expected = [name for name in corner_names if any(name in rows[figure.row].corners for figure in bench.figures)]
    if sorted(printed.values) != sorted(expected):
        missing = [name for name in expected if name not in printed.values]
        extra = [name for name in printed.values if name not in expected]
        raise ConfirmError(f"{bench.name}: corners missing ({', '.join(missing) or 'none'}) "
                           f"or not asked for ({', '.join(extra) or 'none'}) in signoff sim output")
    for figure in bench.figures:
        row = rows[figure.row]
        labels = {f"{corner} {bench.at}".strip(): corner for corner in row.corners}
        entries = table.get(row.name, [])
        if sorted(where for where, _ in entries) != sorted(labels):
            raise ConfirmError(f"{bench.name}: values.csv does not give row {row.name} once at each of "
                               f"{', '.join(labels)}")
        values[figure.key] = {}
        for where, value in entries:
            corner = labels[where]
            shown = printed.values[corner].get(figure.name)
            if shown is None:
                raise ConfirmError(f"{bench.name}: no {figure.name} printed at {corner}")
            # Both come from the same run, unless values.csv was left by an older one.
            if float(f"{value:.5g}") != shown:
                raise ConfirmError(f"{bench.name}: values.csv gives {row.name} = {value:g} at {corner}, "
                                   f"but signoff sim printed {shown:g}")
            values[figure.key][corner] = value

    # mismatch rows
    if bench.mismatch and not printed.spreads:
        raise ConfirmError(f"{bench.name}: signoff sim printed no mismatch line")
    mismatch = {}
    for name in bench.mismatch:
        entries = table.get(name)
        if not entries:
            raise ConfirmError(f"{bench.name}: values.csv gives no value of the mismatch row {name}")
        mismatch[name] = entries
    missing = [name for name in bench.rows() if name not in printed.statuses]
    if missing:
        raise ConfirmError(f"{bench.name}: signoff sim printed no status of row {', '.join(missing)}")

    if model_sizes is not None:
        check_netlist(bench, output.netlist, model_sizes)
    return BenchFigures(bench, values, mismatch, printed.spreads, printed.statuses)


def check_netlist(bench, text, devices):
    """The benches must have run exactly the model's sizes."""
    if text is None:
        raise ConfirmError(f"{bench.name}: signoff sim left no netlist of {CELL}")
    table = {"bitcell": {name: {"w": size.w, "l": size.l, "fingers": size.fingers} for name, size in devices.items()}}
    want = [line for line in netlist.subckt(CELL, table).splitlines() if line.startswith("X")]
    have = [line.strip() for line in text.splitlines() if line.strip().upper().startswith("X")]
    if sorted(have) != sorted(want):
        raise ConfirmError(f"{bench.name}: the bench netlist of {CELL} does not have the model's sizes; "
                           "rebuild it from design/sizes.toml (make netlists)")


def check_output(bench, output):
    """signoff sim exits 1 when a row is missed, which is a result. Anything else nonzero is a failed run."""
    if output.returncode == 0:
        return
    lines = output.stdout.splitlines()
    explained = any(found.group(2) == "missed" for found in map(ROW_LINE.fullmatch, lines) if found)
    failed = any(" runs failed" in line or "=none" in line for line in lines)
    if output.returncode == 1 and explained and not failed:
        return
    last = (output.stderr.strip() or output.stdout.strip() or "no output").splitlines()[-1]
    raise ConfirmError(f"{bench.name}: {' '.join(bench.command())} exited {output.returncode}: {last}")


# Comparison

@dataclass(frozen=True)
class Point:
    corner: str
    model: float
    bench: float = None

    @property
    def error(self):
        if self.bench is None or self.bench == 0:
            return None
        return self.model / self.bench - 1

    def decided(self, guard):
        """The bench decides where the model is off by more than the guard band."""
        if self.bench is None:
            return False
        return self.error is None or abs(self.error) > guard


@dataclass
class Comparison:
    bench: Bench
    figure: Figure
    row: spec.Row
    points: list
    status: str

    def worst(self):
        return worst(self.points)


def worst(points):
    """The point of the largest model error, by size; an undefined error counts largest, ties go to the corner name."""
    judged = [point for point in points if point.bench is not None]
    if not judged:
        return None
    return min(judged, key=lambda point: (-(math.inf if point.error is None else abs(point.error)), point.corner))


@dataclass
class Confirmation:
    model: Model
    corners: list
    comparisons: list
    mismatch: list

    def failures(self):
        """The rows that signoff sim found missed on the schematic."""
        found = [item.row.name for item in self.comparisons if item.status == "missed"]
        found += [row.name for row, _, status in self.mismatch if status == "missed"]
        return list(dict.fromkeys(found))

    def decided(self):
        return [(item, point) for item in self.comparisons for point in item.points if point.decided(self.model.guard)]


def compare(model, corner_names, rows, readings):
    comparisons, mismatch = [], []
    for reading in readings:
        for figure in reading.bench.figures:
            bench_values = reading.values[figure.key]
            points = [Point(corner, float(model.figures[corner][figure.key]), bench_values.get(corner))
                      for corner in corner_names]
            comparisons.append(Comparison(reading.bench, figure, rows[figure.row], points, reading.statuses[figure.row]))
        mismatch += [(rows[name], entries, reading.statuses[name]) for name, entries in reading.mismatch.items()]
    return comparisons, mismatch


def confirm(model_path=MODEL, benches=BENCHES, limits=corners.LIMITS, root=ROOT, runner=run_bench):
    """Runs every bench and compares it with the model; raises ConfirmError when anything can't be read."""
    corner_names, rows = load_rows(limits)
    check_rows(benches, rows, limits)
    model = load_model(model_path, corner_names, benches)

    readings, errors = [], []
    for bench in benches:
        try:
            output = runner(bench, root)
            check_output(bench, output)
            readings.append(read_bench(bench, output, corner_names, rows, model.sizes))
        except ConfirmError as error:
            errors.append(str(error))
    if errors:
        raise ConfirmError("\n".join(errors))

    comparisons, mismatch = compare(model, corner_names, rows, readings)
    return Confirmation(model, corner_names, comparisons, mismatch)


# Report

def show(value):
    return "" if value is None else f"{value:.5g}"


def show_error(point):
    if point.bench is None:
        return ""
    return "undefined (bench 0)" if point.error is None else f"{point.error * 100:+.1f} %"


def relative(path, root=ROOT):
    return Path(os.path.relpath(Path(path).resolve(), Path(root).resolve())).as_posix()


def report(result, root=ROOT):
    model, guard = result.model, result.model.guard
    parts = [f"{DEVICES[name]} of {size.w * size.fingers:.2f}/{size.l:.2f} um" for name, size in model.sizes.items()]
    sized = ", ".join(parts[:-1]) + " and " + parts[-1]
    failures = result.failures()
    lines = [
        f"<!-- Generated by sherd confirm from {relative(model.path, root)}; do not edit. -->",
        f"# Bench confirmation of {CELL}",
        "",
        f"The EKV cell model sized {CELL} with {sized} (W/L). The bench figures were made on the schematic "
        f"of these sizes by `signoff sim {CONFIG} BENCH --schematic`, run for one bench after another, "
        "and each section below gives its own command.",
        "",
        f"The model error is model / bench - 1. Where it exceeds the guard band of {guard * 100:g} %, "
        "the model is not trusted and the bench decides. "
        + (f"signoff sim finds these rows missed on the schematic: {', '.join(failures)}." if failures
           else "signoff sim finds no row missed on the schematic."),
    ]

    # one table per figure
    for item in result.comparisons:
        unit = f" ({item.row.unit})" if item.row.unit else ""
        lines += ["", f"## {item.row.about}", "",
                  f"Model key `{item.figure.key}` against `{item.bench.name}.{item.figure.name}` from "
                  f"`{' '.join(item.bench.command())}`. signoff sim finds the row `{item.row.name}` "
                  f"({item.row.limit_text()}) {item.status} on the schematic.", "",
                  f"| Corner | Model{unit} | Bench{unit} | Error |", "|---|---|---|---|"]
        for point in item.points:
            error = show_error(point) + " (bench decides)" * point.decided(guard)
            lines.append(f"| {point.corner} | {show(point.model)} | {show(point.bench)} | {error} |")
        alone = [point.corner for point in item.points if point.bench is None]
        if alone:
            lines += ["", f"The row holds at {', '.join(item.row.corners)} only, so the bench ran there alone. "
                          f"At {', '.join(alone)} the table gives the model alone."]

    # worst error
    lines += ["", "## Worst model error", "", "| Figure | Error | Corner |", "|---|---|---|"]
    for item in result.comparisons:
        point = item.worst()
        lines.append(f"| `{item.figure.key}` | {show_error(point)} | {point.corner} |")

    # mismatch
    if result.mismatch:
        lines += ["", "## Mismatch", "",
                  "The mismatch rows have no model figure, so only the bench gives them. "
                  "signoff gives a 3sigma row as mean - 3 sigma and mean + 3 sigma.",
                  "", "| Row | Where | Values | Limit | signoff sim |", "|---|---|---|---|---|"]
        for row, entries, status in result.mismatch:
            for where in dict.fromkeys(where for where, _ in entries):
                numbers = [value for place, value in entries if place == where]
                shown = " and ".join(show(value) for value in numbers)
                lines.append(f"| {row.name} | {where} | {shown} {row.unit} | {row.limit_text()} | {status} |")

    # where the bench decided
    lines += ["", "## Where the bench decided", ""]
    decided = result.decided()
    if decided:
        lines += [f"- `{item.figure.key}` at {point.corner}: model {show(point.model)} {item.row.unit}, "
                  f"bench {show(point.bench)} {item.row.unit}, error {show_error(point)}" for item, point in decided]
    else:
        lines.append("The model is within the guard band at every corner that a bench ran.")
    return "\n".join(lines) + "\n"


# Command

def add_arguments(parser):
    parser.add_argument("--model", default=str(MODEL), help="model figures from sherd size cell")
    parser.add_argument("--out", default=str(REPORT), help="report to write")


def command(model_path=MODEL, out=REPORT, benches=BENCHES, limits=corners.LIMITS, root=ROOT, runner=run_bench):
    """Writes the report and returns the exit status; writes nothing when a bench or the model can't be read."""
    try:
        result = confirm(model_path, benches, limits, root, runner)
    except ConfirmError as error:
        print(f"sherd confirm: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(result, root))
    print(f"wrote {out}")
    failures = result.failures()
    if failures:
        print(f"sherd confirm: bench figures miss their rows: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sherd confirm", description="run the benches on the sized bitcell")
    add_arguments(parser)
    args = parser.parse_args(argv)
    return command(args.model, args.out)


if __name__ == "__main__":
    sys.exit(main())
