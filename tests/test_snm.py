import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sherd.spice import run as run_ngspice
from sherd import netlist
from sherd.snm import Butterfly, SnmError, margins, read, snm, snm_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "butterfly_post.py"


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed_snm(result):
    found = re.fullmatch(r"snm_mv = (\S+)\n", result.stdout)
    assert found, result.stdout
    return float(found.group(1))


# Curves from the files

def test_ideal_step_pair_gives_half_the_supply():
    # 1 V, both halves step at 0.5 V: each lobe is a 0.5 V square
    result = margins(read(CASES / "butterfly_step.dat"))
    assert result.q_low == pytest.approx(0.5, abs=1e-9)
    assert result.q_high == pytest.approx(0.5, abs=1e-9)


def test_piecewise_linear_by_hand():
    # Both halves: f = 1 to x = 0.2, down to 0.2 at x = 0.6, then to 0.1 at x = 1.
    # On the line Q - QB = c, curve A (Q, f(Q)) sits at Q = c + 1 (c < -0.8),
    # (c + 1.4) / 3 (-0.8 < c < 0.4), and curve B (f(QB), QB) at
    # Q = 0.28 + 0.2 c (c < -0.4), (1.4 + 2 c) / 3 (-0.4 < c < 0.8).
    # The gap A - B is 0.72 + 0.8 c, then 0.18667 + 0.13333 c, then -c / 3,
    # which peaks at c = -0.4 with 0.4 / 3 = 2/15 V: the square from (0.2, 0.6)
    # to (1/3, 11/15). The other lobe is its mirror image.
    result = margins(read(CASES / "butterfly_pwl.dat"))
    assert result.q_low == pytest.approx(2 / 15, abs=1e-9)
    assert result.q_high == pytest.approx(2 / 15, abs=1e-9)
    assert result.snm == pytest.approx(2 / 15, abs=1e-9)


# Step pairs on 1 V, A tripping at a and B at b: the Q-low lobe is min(a, 1 - b)
# and the Q-high lobe is min(1 - a, b).
@pytest.mark.parametrize("case, q_low, q_high", [
    ("butterfly_small_low_lobe.dat", 0.3, 0.5),
    ("butterfly_small_high_lobe.dat", 0.5, 0.3),
])
def test_smaller_lobe_wins_either_way(case, q_low, q_high):
    result = margins(read(CASES / case))
    assert result.q_low == pytest.approx(q_low, abs=1e-9)
    assert result.q_high == pytest.approx(q_high, abs=1e-9)
    assert snm_file(CASES / case) == pytest.approx(0.3, abs=1e-9)


# 1.2 V step pairs with A tripping at 99 mV and 101 mV and B at 0.6 V, around
# the 100 mV read SNM limit
@pytest.mark.parametrize("case, below", [("butterfly_99mv.dat", True), ("butterfly_101mv.dat", False)])
def test_read_limit_is_resolved(case, below, tmp_path):
    shutil.copy(CASES / case, tmp_path / "butterfly.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (printed_snm(result) < 100) is below


# Inputs that must fail

def test_missing_file(tmp_path):
    with pytest.raises(SnmError, match="no such curve file"):
        read(tmp_path / "butterfly.dat")


def test_empty_file():
    with pytest.raises(SnmError, match="no curve data"):
        read(CASES / "butterfly_empty.dat")


@pytest.mark.parametrize("case, message", [
    ("butterfly_garbled.dat", r":41: not a row of numbers"),
    ("butterfly_four_columns.dat", r":2: expected 3 columns"),
    ("butterfly_nan.dat", r":30: a value is not finite"),
])
def test_garbled_file(case, message):
    with pytest.raises(SnmError, match=message):
        read(CASES / case)


def test_no_second_lobe():
    # read-disturbed pair whose low level (0.55 V) sits above the trip: one crossing
    with pytest.raises(SnmError, match="not bistable"):
        snm_file(CASES / "butterfly_monostable.dat")


def test_rising_curve():
    with pytest.raises(SnmError, match="QB curve rises"):
        snm_file(CASES / "butterfly_rising.dat")


def test_coarse_sweep():
    with pytest.raises(SnmError, match="too coarse"):
        snm_file(CASES / "butterfly_coarse.dat")


def test_sweep_backwards():
    curves = read(CASES / "butterfly_pwl.dat")
    swapped = Butterfly(curves.qb_of_q, curves.sweep, curves.q_of_qb)
    with pytest.raises(SnmError, match="goes backwards"):
        snm(swapped)


def test_sweep_short_of_zero():
    curves = read(CASES / "butterfly_pwl.dat")
    cut = Butterfly(curves.sweep[20:], curves.qb_of_q[20:], curves.q_of_qb[20:])
    with pytest.raises(SnmError, match="not at 0"):
        snm(cut)


def test_sweep_cut_short():
    curves = read(CASES / "butterfly_pwl.dat")
    cut = Butterfly(curves.sweep[:70], curves.qb_of_q[:70], curves.q_of_qb[:70])
    with pytest.raises(SnmError, match="outside the 0 to 0.69 V sweep"):
        snm(cut)


def test_two_points():
    curves = Butterfly(np.array([0.0, 1.0]), np.array([1.0, 0.0]), np.array([1.0, 0.0]))
    with pytest.raises(SnmError, match="only 2 points"):
        snm(curves)


# The post script that signoff runs

def test_post_prints_figure(tmp_path):
    shutil.copy(CASES / "butterfly_pwl.dat", tmp_path / "butterfly.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_snm(result) == pytest.approx(133.33, abs=0.01)


@pytest.mark.parametrize("case", [None, "butterfly_empty.dat", "butterfly_garbled.dat",
                                  "butterfly_monostable.dat"])
def test_post_fails_on_bad_curves(case, tmp_path):
    if case:
        shutil.copy(CASES / case, tmp_path / "butterfly.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("butterfly_post: ")


def test_post_without_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Second method: rotated axes inside ngspice, on the same run as the read bench

def test_read_snm_matches_rotated_axes(tmp_path):
    netlist.write(tmp_path)
    shutil.copy(ROOT / "benches" / "butterfly_read.sp", tmp_path)
    shutil.copy(CASES / "butterfly_diagonal.sp", tmp_path)
    stdout, log = run_ngspice(tmp_path, "butterfly_diagonal.sp")
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    assert not errors, errors

    figures = dict(re.findall(r"^(lobe_\w+_mv) = (\S+)$", stdout, re.MULTILINE))
    assert set(figures) == {"lobe_low_mv", "lobe_high_mv"}, stdout
    ours = margins(read(tmp_path / "butterfly.dat"))
    assert ours.snm > 0.1
    assert ours.q_low * 1e3 == pytest.approx(float(figures["lobe_low_mv"]), abs=1.0)
    assert ours.q_high * 1e3 == pytest.approx(float(figures["lobe_high_mv"]), abs=1.0)
