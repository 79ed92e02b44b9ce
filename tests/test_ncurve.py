"""The N-curve post-processing on cases with known answers, and the bench at tt against the read butterfly."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sherd.ncurve import END_ZERO, MAX_STEP, START_SLACK, NCurveError, figures, figures_file, read
from sherd.snm import read as read_butterfly
from test_benches import run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "ncurve_post.py"
VDD = 1.2


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def pwl():
    return read(CASES / "ncurve_pwl.dat")


# Curves from the files

def test_piecewise_linear_by_hand():
    # 1.2 V in 6 mV steps: -20 uA at 0, -10 uA at 0.1 V, 40 uA at 0.3 V, -20 uA at 0.6 V,
    # -25 uA at 0.9 V and 0 at 1.2 V. The zeros fall between samples at 0.14 V and 0.5 V,
    # and on the last sample.
    result = figures_file(CASES / "ncurve_pwl.dat")
    assert result.svnm == pytest.approx(0.36, abs=1e-9)
    assert result.sinm == pytest.approx(40e-6, abs=1e-12)
    assert result.wtv == pytest.approx(0.7, abs=1e-9)
    assert result.wti == pytest.approx(25e-6, abs=1e-12)


# Two humps of 40 and 30 uA between A and B, and two troughs of -15 and -25 uA
# between B and C, in both orders
@pytest.mark.parametrize("case", ["ncurve_tall_hump_first.dat", "ncurve_tall_hump_last.dat"])
def test_greatest_hump_and_deepest_trough_win_either_way(case):
    result = figures_file(CASES / case)
    assert result.sinm == pytest.approx(40e-6, abs=1e-12)
    assert result.wti == pytest.approx(25e-6, abs=1e-12)


def test_step_of_a_two_hundredth_of_the_sweep():
    voltage, current = pwl()
    assert np.max(np.diff(voltage)) == pytest.approx(VDD / 200)
    assert figures(voltage, current).svnm == pytest.approx(0.36, abs=1e-9)


def test_samples_at_exactly_zero():
    # a run of zeros at 0.132, 0.138 and 0.144 V puts A at its middle
    voltage, current = pwl()
    current[22:25] = 0.0
    assert figures(voltage, current).svnm == pytest.approx(0.5 - 0.138, abs=1e-9)


# The end of the sweep: leakage on either side of zero

# Current into Q at the supply: 1 nA is below END_ZERO of the 40 uA peak and counts as
# zero, 10 nA puts C between the last two samples, 10 / 510 of a step below the supply.
@pytest.mark.parametrize("leakage, wtv", [(1e-9, 0.7), (10e-9, 0.7 - 0.006 * 10 / 510)])
def test_leakage_out_of_the_node_at_the_end(leakage, wtv):
    voltage, current = pwl()
    current[-1] = leakage
    assert figures(voltage, current).wtv == pytest.approx(wtv, abs=1e-9)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_leakage_into_the_node_at_the_end(share, passes):
    # a current out of Q at the supply counts as zero up to END_ZERO of the 40 uA peak
    voltage, current = pwl()
    current[-1] = -share * END_ZERO * 40e-6
    if passes:
        assert figures(voltage, current).wtv == pytest.approx(0.7, abs=1e-9)
    else:
        with pytest.raises(NCurveError, match="crosses zero 2 times"):
            figures(voltage, current)


# Inputs that must fail

def test_one_zero_is_monostable():
    with pytest.raises(NCurveError, match="crosses zero once .* monostable"):
        figures_file(CASES / "ncurve_only_low.dat")


def test_current_never_positive():
    with pytest.raises(NCurveError, match="never turns positive"):
        figures_file(CASES / "ncurve_only_high.dat")


def test_five_zeros():
    with pytest.raises(NCurveError, match="crosses zero 5 times"):
        figures_file(CASES / "ncurve_five_zeros.dat")


def test_first_zero_falls():
    voltage, current = pwl()
    current = -current
    current[-1] = -1e-6
    with pytest.raises(NCurveError, match="falls through zero at 0.14 V"):
        figures(voltage, current)


def test_missing_file(tmp_path):
    with pytest.raises(NCurveError, match="no such curve file"):
        read(tmp_path / "ncurve.dat")


def test_empty_file():
    with pytest.raises(NCurveError, match="no curve data"):
        read(CASES / "ncurve_empty.dat")


@pytest.mark.parametrize("case, message", [
    ("ncurve_garbled.dat", r"ncurve_garbled.dat:61: not a row of numbers"),
    ("ncurve_three_columns.dat", r"ncurve_three_columns.dat:2: expected 2 columns"),
    ("ncurve_nan.dat", r"ncurve_nan.dat:120: a value is not finite"),
])
def test_garbled_file(case, message):
    with pytest.raises(NCurveError, match=message):
        read(CASES / case)


def test_sweep_backwards():
    voltage, current = pwl()
    with pytest.raises(NCurveError, match="goes backwards"):
        figures(voltage[::-1], current[::-1])


def test_sweep_repeats_a_point():
    voltage, current = pwl()
    voltage[100] = voltage[99]
    with pytest.raises(NCurveError, match="repeats itself at 0.594 V"):
        figures(voltage, current)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_sweep_start(share, passes):
    voltage, current = pwl()
    voltage[0] = share * START_SLACK * VDD
    if passes:
        assert figures(voltage, current).svnm == pytest.approx(0.36, abs=1e-9)
    else:
        with pytest.raises(NCurveError, match="not at 0"):
            figures(voltage, current)


def test_sweep_cut_short_of_zero():
    voltage, current = pwl()
    with pytest.raises(NCurveError, match="not at 0"):
        figures(voltage[10:], current[10:])


def test_coarse_sweep():
    # one step of 1.01 VDD / 200
    voltage, current = pwl()
    voltage[100] += 0.01 * MAX_STEP * VDD
    with pytest.raises(NCurveError, match="too coarse"):
        figures(voltage, current)


def test_unequal_lengths():
    voltage, current = pwl()
    with pytest.raises(NCurveError, match="differ in shape"):
        figures(voltage, current[:-1])


def test_two_points():
    with pytest.raises(NCurveError, match="only 2 points"):
        figures(np.array([0.0, VDD]), np.array([-1e-5, 1e-5]))


def test_non_finite_array():
    voltage, current = pwl()
    current[50] = np.inf
    with pytest.raises(NCurveError, match="not finite"):
        figures(voltage, current)


# The post script that signoff runs

def test_post_prints_figures(tmp_path):
    shutil.copy(CASES / "ncurve_pwl.dat", tmp_path / "ncurve.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "svnm_mv = 360.00\nsinm_ua = 40.00\nwtv_mv = 700.00\nwti_ua = 25.00\n"


@pytest.mark.parametrize("case", [None, "ncurve_empty.dat", "ncurve_garbled.dat",
                                  "ncurve_only_low.dat", "ncurve_five_zeros.dat"])
def test_post_fails_on_bad_curves(case, tmp_path):
    if case:
        shutil.copy(CASES / case, tmp_path / "ncurve.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("ncurve_post: ")


def test_post_without_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# The drawn cell at tt, with the read butterfly as the second method

def first_zeros(grid, values):
    """Sign changes of `values` on `grid`, interpolated."""
    flips = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    return [grid[k] - values[k] * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k]) for k in flips]


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    ncurve = tmp_path_factory.mktemp("ncurve")
    butterfly = tmp_path_factory.mktemp("butterfly")
    for folder, bench in ((ncurve, "ncurve"), (butterfly, "butterfly_read")):
        _, log = run_bench(folder, bench, VDD)
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        assert not errors, errors
    return ncurve / "ncurve.dat", butterfly / "butterfly.dat"


def test_drawn_cell_at_tt(tt_runs):
    voltage, current = read(tt_runs[0])
    assert np.max(np.diff(voltage)) <= 1e-3
    assert voltage[-1] == pytest.approx(VDD, abs=1e-6)
    # the access device pulls Q up from the bitline
    assert current[0] < 0

    result = figures(voltage, current)
    assert 0.1 < result.svnm < VDD / 2
    assert 10e-6 < result.sinm < 1e-3
    assert 0.3 < result.wtv < VDD
    assert 1e-6 < result.wti < 1e-3


def test_svnm_matches_butterfly(tt_runs):
    # The butterfly's half curve QB = f(Q) meets its mirror Q = f(QB) at the stable low
    # point, where f(f(Q)) = Q first, and at the metastable point on the diagonal.
    curves = read_butterfly(tt_runs[1])
    sweep, qb = curves.sweep, curves.qb_of_q
    stable_low = first_zeros(sweep, np.interp(qb, sweep, qb) - sweep)[0]
    metastable = first_zeros(sweep, qb - sweep)
    assert len(metastable) == 1
    butterfly_svnm = metastable[0] - stable_low

    result = figures(*read(tt_runs[0]))
    assert result.svnm == pytest.approx(butterfly_svnm, abs=10e-3)
