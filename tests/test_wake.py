"""The macro bench's figures on traces drawn from the described cases of tests/cases/wake_cases.toml, by hand."""
import tomllib

import numpy as np
import pytest

from sherd import wake
from sherd.sizes import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "wake_cases.toml").read_text())
VDD, VRET = 1.2, 0.5
DWELL = 26
STEPS = 40  # points a cycle
STEP = 10e-9 / STEPS
TAU = 10e-9  # the rail's settling in the dwell
RAMP = 2e-9  # the rail's rise in the wake
VRET_A, VDD_A = 1e-9, 0.5e-9


def schedule():
    """(kind, word, sequence) of every 10 ns cycle."""
    cycles = []
    for sequence in (0, 1):
        cycles += [("write", word, sequence) for word in range(8)]
        cycles += [("sleep", 0, sequence)] * DWELL
        cycles += [("read", word % 8, sequence) for word in range(24)]
    return cycles


def draw(case, path):
    """Writes the trace of `case` in the bench's columns to `path`."""
    cycles = schedule()
    rows = []
    slept = woken = None
    reads = {0: 0, 1: 0}
    wrong = {tuple(item) for item in case.get("wrong", [])}
    stray = case.get("stray")
    for point in range(len(cycles) * STEPS):
        index, step = divmod(point, STEPS)
        t, start = point * STEP, index * wake.CYCLE
        kind, word, sequence = cycles[index]
        if kind == "sleep" and (index == 0 or cycles[index - 1][0] != "sleep"):
            slept = start
        if kind == "read" and cycles[index - 1][0] == "sleep":
            woken = start
        strobe = kind in ("write", "read") and 20 <= step < 32
        if kind == "sleep":
            rail = VRET + (VDD - VRET) * np.exp(-(t - slept) / TAU)
        elif kind == "read" and woken is not None and t - woken < RAMP:
            rail = VRET + (VDD - VRET) * (t - woken) / RAMP
        else:
            rail = VDD
        read_index = (index - [i for i, c in enumerate(cycles) if c[0] == "read" and c[2] == sequence][0]
                      if kind == "read" else None)
        data = wake.pattern(sequence, word)
        if kind == "read" and (sequence, read_index) in wrong:
            data ^= 0x01
        lines = [rail if strobe and row == word else 0.0 for row in range(8)]
        if stray and kind == "read" and word == 5 and sequence == 0 and read_index == 5 and 4 <= step < 8:
            lines[stray[0]] = stray[1] * rail
        rows.append([t, VDD * (kind == "sleep"), VDD * strobe] + [VDD * ((word >> bit) & 1) for bit in range(3)]
                    + [rail] + [VDD * ((data >> bit) & 1) if kind == "read" else 0.0 for bit in range(8)]
                    + lines + [rail] * 16
                    + [case.get("vret_a", [VRET_A, VRET_A])[sequence] if kind == "sleep" else 0.0,
                       VDD_A if kind == "sleep" else 0.0])
    with open(path, "w") as out:
        out.write(" ".join(wake.COLUMNS) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    folder = tmp_path_factory.mktemp("traces")
    return {name: draw(case, folder / f"{name}.dat") for name, case in CASES.items()}


@pytest.mark.parametrize("name", list(CASES))
def test_case_by_hand(traces, name):
    figures = wake.figures(wake.read(traces[name]), VDD, VRET)
    case = CASES[name]
    assert figures["wake_ns"] == pytest.approx(case["wake_ns"], abs=0.01)
    for key in ("errors", "wl_strays"):
        if key in case:
            assert figures[key] == case[key]


# The rail in a dwell settles as 0.5 V + 0.7 V exp(-t / 10 ns) for 260 ns, and rises over 2 ns in the wake to
# VDD - 50 mV at 2 ns x 0.65 / 0.7 after the wake starts, half a step after SLEEP's edge, which falls between two
# points; the currents are 1 nA from VRET and 0.5 nA from VDD.
def test_rail_and_currents_by_hand(traces):
    figures = wake.figures(wake.read(traces["first_read"]), VDD, VRET)
    assert figures["rail_retention_mv"] == pytest.approx(1e3 * (VRET + 0.7 * np.exp(-26)), abs=0.01)
    assert figures["rail_ns"] == pytest.approx(2 * 0.65 / 0.7 + 1e9 * STEP / 2, abs=0.01)
    assert figures["retention_na"] == pytest.approx(1.5, rel=1e-3)
    assert figures["vret_na"] == pytest.approx(1.0, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bitline_drop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["errors"] == 0 and figures["wl_strays"] == 0


# Unequal currents in the two dwells, in both orders: VRET's figure is the smaller, the whole current the larger.
@pytest.mark.parametrize("currents", [[1e-9, 3e-9], [3e-9, 1e-9]])
def test_dwell_currents_in_both_orders(tmp_path, currents):
    figures = wake.figures(wake.read(draw({"vret_a": currents}, tmp_path / "t.dat")), VDD, VRET)
    assert figures["vret_na"] == pytest.approx(1.0, rel=1e-3)
    assert figures["retention_na"] == pytest.approx(3.5, rel=1e-3)


# A dip after the last read's cycle, once the sequence is done, is no active cycle's droop.
def test_droop_leaves_out_the_end(traces, tmp_path):
    lines = traces["first_read"].read_text().splitlines()
    last = [float(value) for value in lines[-1].split()]
    vdda = wake.COLUMNS.index("vdda")
    for number in range(1, 21):
        row = list(last)
        row[0] = last[0] + number * STEP
        row[vdda] = VDD - 0.06
        lines.append(" ".join(f"{value:.9g}" for value in row))
    dipped = tmp_path / "dip.dat"
    dipped.write_text("\n".join(lines) + "\n")
    assert wake.figures(wake.read(dipped), VDD, VRET)["droop_mv"] == pytest.approx(0.0, abs=1e-6)


def test_truncated_trace_fails(traces, tmp_path):
    text = traces["first_read"].read_text().splitlines()
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(wake.WakeError):
        wake.figures(wake.read(cut), VDD, VRET)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.read(tmp_path / "none.dat")


def test_garbled_row_fails(traces, tmp_path):
    text = traces["first_read"].read_text().splitlines()
    text[500] = text[500].replace(" ", " x", 1)
    bad = tmp_path / "bad.dat"
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(wake.WakeError):
        wake.read(bad)


POST = ROOT / "benches" / "array_wake_post.py"


def run_post(folder, env):
    import os
    import subprocess
    import sys
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(POST)], env={**base, **env}, cwd=folder, capture_output=True, text=True)


def test_post_prints_every_figure(traces, tmp_path):
    (tmp_path / "wake.dat").write_text(traces["late_wake"].read_text())
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VRET": "0.5"})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(wake.FIGURES)
    assert float(printed["wake_ns"]) == pytest.approx(108.0, abs=0.01)


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_VDD": "1.2", "SIGNOFF_VRET": "0.5"}])
def test_post_fails_without_its_inputs(tmp_path, env):
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path), **env} if env else {})
    assert result.returncode == 1 and result.stdout == ""
