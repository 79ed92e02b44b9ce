"""`sherd size power`: the droop integral by hand, the picks in both orders, the grid and ngspice's printout."""
import math

import numpy as np
import pytest

from sherd import switches

TOP = 1.2


def resistor(ohms, points=400):
    """A header table of a resistor from TOP: the rail from TOP - 0.6 V up to TOP."""
    rail = np.linspace(TOP - 0.6, TOP, points)
    return rail, (TOP - rail) / ohms


def pulse(amperes, width, total=2e-9, step=1e-12):
    time = np.arange(0, total, step)
    return time, np.where(time < width, amperes, 0.0)


# A constant 1 mA through 40 Ohm settles 40 mV below the top.
def test_droop_of_a_resistor_under_a_steady_load():
    time, load = pulse(1e-3, 1.0)
    assert switches.droop(1e-12, *resistor(40), time, load) == pytest.approx(0.040, rel=1e-3)


# 0.5 mA for 100 ps through 100 Ohm onto 1 pF: I R (1 - exp(-T / RC)) = 50 mV (1 - 1/e) = 31.6 mV
def test_droop_of_a_short_pulse_by_hand():
    time, load = pulse(0.5e-3, 100e-12)
    expected = 0.5e-3 * 100 * (1 - math.exp(-1))
    assert switches.droop(1e-12, *resistor(100), time, load, repeats=1) == pytest.approx(expected, rel=2e-3)


# A far stronger header than the step would resolve stays stable and gives the steady drop.
def test_droop_is_stable_for_a_stiff_header():
    time, load = pulse(1e-3, 1.0)
    assert switches.droop(1e-15, *resistor(1), time, load) == pytest.approx(0.001, rel=1e-3)


def test_droop_grows_with_a_weaker_header():
    time, load = pulse(0.5e-3, 200e-12)
    strong = switches.droop(1e-12, *resistor(50), time, load)
    weak = switches.droop(1e-12, *resistor(100), time, load)
    assert weak > strong > 0


@pytest.mark.parametrize("case", ["uneven", "nan", "short", "lengths", "capacitance"])
def test_droop_refuses_a_garbled_input(case):
    time, load = pulse(1e-3, 1e-10)
    capacitance = 1e-12
    if case == "uneven":
        time = time.copy()
        time[5] += 0.5e-12
    elif case == "nan":
        load = load.copy()
        load[3] = np.nan
    elif case == "short":
        time, load = time[:1], load[:1]
    elif case == "lengths":
        load = load[:-1]
    else:
        capacitance = 0.0
    with pytest.raises(switches.SwitchError):
        switches.droop(capacitance, *resistor(40), time, load)


# Worst picks, with the values in both orders
def test_worst_in_both_orders():
    assert switches._worst({"tt": 1.0, "ss_hot": 2.0}) == (2.0, "ss_hot")
    assert switches._worst({"tt": 2.0, "ss_hot": 1.0}) == (2.0, "tt")
    assert switches._worst({"tt": 1.0, "ss_hot": 2.0}, larger_is_worse=False) == (1.0, "tt")
    assert switches._worst({"tt": 2.0, "ss_hot": 1.0}, larger_is_worse=False) == (1.0, "ss_hot")


def _checks(bound):
    # the figure of option (w, l, n) is 100 / n at one corner and 50 / n at the other
    return [("figure", "mV", bound, {"a": lambda option: 100 / option[2], "b": lambda option: 50 / option[2]})]


OPTIONS = [(2.0, 0.13, 2), (2.0, 0.13, 4), (2.0, 0.13, 8)]


# 4 fingers give 25 mV: a bound just above takes them, one just below refuses them for 8.
def test_smallest_at_the_bound():
    chosen = switches.smallest("header", OPTIONS, _checks(25.01))
    assert chosen.size == (2.0, 0.13, 4)
    assert chosen.figures["figure"][:2] == (25.0, "a")
    assert chosen.refused == ((2.0, 0.13, 2), "figure", 50.0, "a")
    assert switches.smallest("header", OPTIONS, _checks(24.99)).size == (2.0, 0.13, 8)


def test_smallest_none_meets():
    found = switches.smallest("header", OPTIONS, _checks(1.0))
    assert found[0] is None
    assert found[1] == ((2.0, 0.13, 8), "figure", 12.5, "a")


def test_judge_stops_at_the_first_miss():
    calls = []
    checks = [("first", "", 1.0, {"a": lambda option: 2.0}),
              ("second", "", 1.0, {"a": lambda option: calls.append(option) or 0.0})]
    figures, missed = switches.judge(OPTIONS[0], checks)
    assert missed == "first" and "second" not in figures and not calls


# A NaN figure is never within its bound.
def test_judge_nan_misses():
    _, missed = switches.judge(OPTIONS[0], [("figure", "", 1.0, {"a": lambda option: float("nan")})])
    assert missed == "figure"


# The grid

GRID = """
[power.header]
w = [2.0]
l = [0.13, 0.25]
fingers = [2, 4]

[power.decap]
w = [2.0]
l = [2.0]
fingers = [4, 8]

[power.clamp]
w = [1.0]
l = [0.13]
fingers = [1, 3]

[power.drive]
w = [0.5]
fingers = [1, 2]
"""


def test_grid_reads(tmp_path):
    path = tmp_path / "search.toml"
    path.write_text(GRID)
    grid = switches.load_grid(path)
    assert grid.header == ((2.0, 0.13, 2), (2.0, 0.13, 4), (2.0, 0.25, 2), (2.0, 0.25, 4))
    assert grid.lengths == (0.13, 0.25)
    assert grid.decap == ((2.0, 2.0, 4), (2.0, 2.0, 8))
    assert ("sg13_lv_pmos", 1.0, 0.25) in grid.geometries()


@pytest.mark.parametrize("old, new, says", [
    ("fingers = [2, 4]", "fingers = [2, 3]", "even"),
    ("w = [2.0]\nl = [0.13, 0.25]", "w = [0.25]\nl = [0.13, 0.25]", "twice the minimum"),
    ("w = [2.0]\nl = [0.13, 0.25]", "w = [2.0, 3.0]\nl = [0.13, 0.25]", "one finger width"),
    ("l = [0.13]\nfingers = [1, 3]", "l = [0.12]\nfingers = [1, 3]", "minimum"),
    ("fingers = [1, 3]", "fingers = [1.5, 3]", "whole numbers"),
    ("fingers = [1, 3]", "fingers = []", "non-empty"),
    ("[power.drive]\nw = [0.5]", "[power.drive]\nw = [0.5, 1.0]", "one finger width"),
    ("[power.clamp]", "[power.clamp_]", "power.clamp is missing"),
])
def test_grid_refuses(tmp_path, old, new, says):
    assert old in GRID
    path = tmp_path / "search.toml"
    path.write_text(GRID.replace(old, new, 1))
    with pytest.raises(switches.SwitchError, match=says):
        switches.load_grid(path)


def test_grid_missing_file(tmp_path):
    with pytest.raises(switches.SwitchError):
        switches.load_grid(tmp_path / "none.toml")


# ngspice's printout

def test_printed_reads_each_once():
    text = "Note: x\nleak0 = 1.5e-09\n  decap_top = 5.0e-14\nother = 3\n"
    assert switches.printed(text, ["leak0", "decap_top"], "deck") == {"leak0": 1.5e-9, "decap_top": 5e-14}


@pytest.mark.parametrize("text, says", [
    ("leak0 = 1e-9\n", "no decap_top"),
    ("leak0 = 1e-9\nleak0 = 2e-9\ndecap_top = 1\n", "twice"),
    ("leak0 = nan\ndecap_top = 1\n", "not finite"),
    ("leak0 = 1e-9x\ndecap_top = 1\n", "not a number"),
    ("", "no leak0"),
])
def test_printed_refuses(text, says):
    with pytest.raises(switches.SwitchError, match=says):
        switches.printed(text, ["leak0", "decap_top"], "deck")


# The report's power section replaces the one before it, and the sizes carry every choice.

def test_section_replaced():
    report = "# Sizing\n\nbody\n"
    once = switches.with_section(report, switches.SECTION + "\n\nfirst\n")
    twice = switches.with_section(once, switches.SECTION + "\n\nsecond\n")
    assert once == "# Sizing\n\nbody\n\n" + switches.SECTION + "\n\nfirst\n"
    assert twice == "# Sizing\n\nbody\n\n" + switches.SECTION + "\n\nsecond\n"


def test_with_choices_writes_fingers():
    table = {"power": {name: {"w": 0.3, "l": 0.13} for name in
                       ("header", "clamp", "decap", "drive_n", "drive_p", "gate_n", "gate_p", "delay_n", "delay_p")}}
    chosen = [switches.Choice("header", (2.0, 0.18, 6), {}), switches.Choice("decap", (2.0, 2.0, 12), {})]
    result = switches.with_choices(table, chosen)
    assert result["power"]["header"] == {"w": 2.0, "l": 0.18, "fingers": 6}
    assert result["power"]["decap"]["fingers"] == 12
    assert result["power"]["gate_n"] == {"w": 0.3, "l": 0.13}


# The wake's loads: the bare rail plus the decap's fingers, and the read current, at each corner measured.
def test_wake_loads_add_the_decap():
    unit = switches.Unit(leak={}, gate={}, decap_leak=0.0, decap_swing=50e-15, decap_top=52e-15)
    measured = switches.Measured(load={}, read={"tt": 6e-6}, rail={"tt": 0.14e-12, "ss_cold": 0.13e-12},
                                 retention={}, retention_high={}, units={"tt": unit, "ss_cold": unit})
    loads = switches.wake_loads([switches.Choice("decap", (2.0, 2.0, 20), {})], measured)
    assert loads == {"tt": {"rail_f": pytest.approx(1.14e-12), "load_a": 6e-6}}


@pytest.mark.parametrize("text", ["", "{", '{"tt": {"rail_f": 1e-12}}', '{"tt": {"rail_f": "x", "load_a": 1}}', "[1]"])
def test_read_wake_loads_refuses(tmp_path, text):
    path = tmp_path / "power.json"
    path.write_text(text)
    with pytest.raises(switches.SwitchError):
        switches.read_wake_loads(path)


def test_read_wake_loads_missing(tmp_path):
    with pytest.raises(switches.SwitchError):
        switches.read_wake_loads(tmp_path / "none.json")
