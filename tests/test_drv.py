import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sherd import drv, netlist
from sherd.drv import DrvError, Level, retention, retention_file
from sherd.snm import Butterfly, SnmError, margins, read as read_butterfly
from sherd.spice import run as run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "drv_post.py"


def run_post(folder, rail=None):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_VRET")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if rail is not None:
        env["SIGNOFF_VRET"] = rail
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def post_on(case, folder, rail=None):
    """The post script on a case, with the retention rail at the case's top level unless given."""
    shutil.copy(CASES / case, folder / "drv.dat")
    if rail is None:
        rows = [line.split() for line in (CASES / case).read_text().splitlines()[1:2]]
        rail = rows[0][1] if rows else "0.5"
    return run_post(folder, rail)


def printed_drv(result):
    found = re.fullmatch(r"drv_mv = (\S+)\n", result.stdout)
    assert found, result.stdout
    return float(found.group(1))


def lobes(supply, q_low, q_high):
    """A level with its lobes given as fractions of its supply."""
    return Level(supply, q_low * supply, q_high * supply)


# Threshold

@pytest.mark.parametrize("q_low, q_high, is_open", [
    (1.001 * drv.OPEN, 0.3, True),
    (0.999 * drv.OPEN, 0.3, False),
    (0.3, 1.001 * drv.OPEN, True),
    (0.3, 0.999 * drv.OPEN, False),
])
def test_lobe_just_past_the_threshold(q_low, q_high, is_open):
    assert lobes(0.095, q_low, q_high).open is is_open


def test_threshold_scales_with_the_supply():
    # 1 mV is open at 95 mV and closed at 105 mV
    assert Level(0.095, 1e-3, 1e-3).open
    assert not Level(0.105, 1e-3, 1e-3).open


# Recorded sweeps: one lobe just above the threshold at 95 mV, just below at 90 mV

@pytest.mark.parametrize("case", ["drv_low_first.dat", "drv_high_first.dat"])
def test_either_lobe_closes_first(case, tmp_path):
    found = retention_file(CASES / case)
    assert found.drv == pytest.approx(0.095)
    assert found.first_closed.supply == pytest.approx(0.090)
    assert found.reopened == ()

    result = post_on(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_drv(result) == 95.0


def test_recorded_lobes_are_read_exactly():
    levels = [drv.level(supply, curves) for supply, curves in drv.read(CASES / "drv_low_first.dat")]
    assert [one.supply for one in levels] == pytest.approx([0.095, 0.090, 0.085])
    assert levels[0].q_low == pytest.approx(0.01001 * 0.095, rel=1e-5)
    assert levels[1].q_low == pytest.approx(0.00999 * 0.090, rel=1e-5)
    assert levels[0].q_high == pytest.approx(0.3 * 0.095, rel=1e-5)
    assert not levels[2].bistable


# Sweeps that give no figure

# The collapse cases are lost DC solutions, as at ss_cold with the default gmin.
@pytest.mark.parametrize("case, message", [
    ("drv_none.dat", "holds at no level from 40 mV down to 35 mV"),
    ("drv_still_open.dat", "still holds at the lowest level of 95 mV"),
    ("drv_collapse_just_past.dat", "within one step, .* lost the cell's DC solution"),
    ("drv_reopen.dat", "within one step, .* lost the cell's DC solution"),
])
def test_sweep_without_figure(case, message, tmp_path):
    with pytest.raises(DrvError, match=message):
        retention_file(CASES / case)
    result = post_on(case, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr)


def test_top_level_closed():
    levels = [lobes(0.100, 0.005, 0.4), lobes(0.095, 0.4, 0.4), lobes(0.090, 0.0, 0.0)]
    with pytest.raises(DrvError, match="does not hold at the top level of 100 mV"):
        retention(levels)


# A level that holds again below the first closed one

def test_reopened_level_keeps_the_first_closure(tmp_path):
    found = retention_file(CASES / "drv_reopen_gradual.dat")
    assert found.drv == pytest.approx(0.095)
    assert [one.supply for one in found.reopened] == pytest.approx([0.085])

    result = post_on("drv_reopen_gradual.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_drv(result) == 95.0
    assert "holds again at 85 mV" in result.stderr


# Lobes that shrink to 4.99 % of the supply before closing are a genuine closure

def test_collapse_just_inside():
    assert retention_file(CASES / "drv_collapse_just_inside.dat").drv == pytest.approx(0.095)


# A level that the SNM code refuses: a note below the first closure, a failure above it

def test_unjudged_level_below_the_first_closure(tmp_path):
    found = retention_file(CASES / "drv_noise_below.dat")
    assert found.drv == pytest.approx(0.095)
    assert len(found.unjudged) == 1 and found.unjudged[0].startswith("85 mV: ")
    result = post_on("drv_noise_below.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_drv(result) == 95.0
    assert "not judged, below the first closed level: 85 mV" in result.stderr


def test_unjudged_level_above_the_first_closure(tmp_path):
    with pytest.raises(DrvError, match="at 95 mV"):
        retention_file(CASES / "drv_noise_above.dat")
    assert post_on("drv_noise_above.dat", tmp_path).returncode != 0


# The sweep must start at the retention rail

def test_top_level_against_the_rail(tmp_path):
    assert post_on("drv_low_first.dat", tmp_path, rail="0.095").returncode == 0
    result = post_on("drv_low_first.dat", tmp_path, rail="0.1")
    assert result.returncode != 0
    assert "not at the retention rail of 100 mV" in result.stderr


def test_post_without_rail(tmp_path):
    shutil.copy(CASES / "drv_low_first.dat", tmp_path / "drv.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_VRET" in result.stderr


# Inputs that must fail

def test_garbled_first_row_without_header(tmp_path):
    lines = (CASES / "drv_low_first.dat").read_text().splitlines()[1:]
    (tmp_path / "drv.dat").write_text("\n".join(["0 0.095 0.O95 0.095"] + lines[1:]) + "\n")
    with pytest.raises(DrvError, match=r":1: not a row of numbers"):
        retention_file(tmp_path / "drv.dat")

def test_missing_file(tmp_path):
    with pytest.raises(DrvError, match="no such curve file"):
        retention_file(tmp_path / "drv.dat")


@pytest.mark.parametrize("case, message", [
    ("drv_empty.dat", "no curve data"),
    ("drv_garbled.dat", r":31: not a row of numbers"),
    ("drv_three_columns.dat", r":2: expected 4 columns"),
    ("drv_cut_short.dat", r"at 95 mV: the butterfly is swept to 19.38 mV, not to its supply"),
])
def test_bad_file(case, message):
    with pytest.raises(DrvError, match=message):
        retention_file(CASES / case)


@pytest.mark.parametrize("case", [None, "drv_empty.dat", "drv_garbled.dat", "drv_three_columns.dat",
                                  "drv_cut_short.dat"])
def test_post_fails_on_bad_files(case, tmp_path):
    result = post_on(case, tmp_path) if case else run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("drv_post: ")


def test_post_without_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("supplies, message", [
    ([], "0 supply levels"),
    ([0.100], "1 supply levels"),
    ([0.100, 0.090, 0.080], "coarser than 5 mV"),
    ([0.100, 0.095, 0.095], "does not fall at 95 mV"),
    ([0.100, 0.095, 0.100], "does not fall at 100 mV"),
    ([0.100, 0.095, 0.092, 0.090], "not even at 92 mV"),
])
def test_supply_grid(supplies, message):
    with pytest.raises(DrvError, match=message):
        drv.check_grid("drv.dat", supplies)


def test_coarse_butterfly_sweep():
    # every other point of a sweep at supply / 500 is supply / 250 apart
    supply, curves = drv.read(CASES / "drv_low_first.dat")[0]
    kept = [*range(0, len(curves.sweep) - 1, 2), len(curves.sweep) - 1]
    coarse = Butterfly(curves.sweep[kept], curves.qb_of_q[kept], curves.q_of_qb[kept], curves.source)
    with pytest.raises(DrvError, match="too coarse"):
        drv.level(supply, coarse)


# The deck on the kit at tt, with butterfly_hold at the levels around its figure as the second method

def kit_deck(folder, bench, vdd):
    (folder / "top.sp").write_text(
        f"* {bench} on the kit at tt\n"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        f".include sherd_bitcell.spice\n.param vdd={vdd}\n.param vret=0.5\n.temp 27\n"
        f".include {ROOT / 'benches' / bench}.sp\n"
        ".control\nshowmod n.xdut.xpd0.nsg13_lv_nmos : level\n.endc\n.end\n")
    netlist.write(folder)
    _, log = run_ngspice(folder, "top.sp")
    errors = [line for line in log.splitlines() if re.search(r"error|warning", line, re.I)]
    assert not errors, errors


@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drv_tt")
    kit_deck(folder, "drv", 1.2)
    return folder


def test_deck_reaches_both_ends(tt_sweep):
    levels = [drv.level(supply, curves) for supply, curves in drv.read(tt_sweep / "drv.dat")]
    assert levels[0].supply == pytest.approx(0.5)
    assert levels[-1].supply == pytest.approx(0.02)
    assert len(levels) == 97
    assert levels[0].open and levels[0].q_low > 0.15
    assert not levels[-1].open and not levels[-1].bistable

    found = drv.retention(levels)
    assert 0.03 < found.drv < 0.35
    result = run_post(tt_sweep, "0.5")
    assert result.returncode == 0, result.stderr
    assert printed_drv(result) == pytest.approx(found.drv * 1e3)


@pytest.mark.parametrize("below", [False, True])
def test_figure_matches_hold_butterflies(below, tt_sweep, tmp_path):
    # open at the figure and closed one grid step below, on butterfly_hold's own finer sweep
    found = drv.retention_file(tt_sweep / "drv.dat")
    ours = found.first_closed if below else next(one for one in found.levels if one.supply == found.drv)
    kit_deck(tmp_path, "butterfly_hold", round(ours.supply, 4))
    try:
        theirs = margins(read_butterfly(tmp_path / "butterfly.dat"))
    except SnmError as error:
        assert below and not ours.bistable, error
        assert drv.MONOSTABLE in str(error)
        return
    assert ours.bistable
    assert theirs.q_low == pytest.approx(ours.q_low, abs=ours.supply / 500)
    assert theirs.q_high == pytest.approx(ours.q_high, abs=ours.supply / 500)
    is_open = min(theirs.q_low, theirs.q_high) >= drv.OPEN * ours.supply
    assert is_open is not below, theirs
