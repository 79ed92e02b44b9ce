import importlib.util

import numpy as np
import pytest

from sherd import spice
from sherd.sizes import ROOT

spec = importlib.util.spec_from_file_location("power_study", ROOT / "doc" / "power_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

RAIL = np.linspace(0.2, 0.8, 301)


# A stack feeding 1 uA/V * (0.6 V - rail) more than the array draws meets it at 0.6 V.
def test_rival_level_by_hand():
    held = 1e-6 * (RAIL - 0.6)
    assert study.rival_level(RAIL, held, "case") == pytest.approx(0.6, abs=1e-9)
    assert study.rival_level(RAIL, -held, "case") == pytest.approx(0.6, abs=1e-9)


def test_rival_level_between_points():
    held = 1e-6 * (RAIL - 0.6011)
    assert study.rival_level(RAIL, held, "case") == pytest.approx(0.6011, abs=1e-9)


@pytest.mark.parametrize("held", [1e-9 * np.ones_like(RAIL), 1e-6 * (RAIL - 0.4) * (RAIL - 0.6)])
def test_rival_level_needs_one_crossing(held):
    with pytest.raises(spice.SpiceError, match="meets the array's current"):
        study.rival_level(RAIL, held, "case")


# A current of exactly 0 at a swept point counts once, at that point.
def test_rival_level_on_a_swept_point():
    held = 1e-9 * (np.arange(len(RAIL)) - 150.0)
    assert study.rival_level(RAIL, held, "case") == pytest.approx(RAIL[150], abs=1e-12)


# A clamp of 1 mS above a net draw of 2 nA: the rail sits 2 uV below VRET, and VRET sources the 2 nA.
def test_rail_level_by_hand():
    rail = np.linspace(0.48, 0.8, 321)
    held = 1e-3 * (rail - 0.5) + 2e-9
    level, sourced = study.rail_level(rail, held, 0.5, "case")
    assert sourced == pytest.approx(2e-9, rel=1e-6)
    assert level == pytest.approx(0.5 - 2e-6, abs=1e-9)


# A header that leaks more than the array draws makes VRET sink, and the rail sits above VRET.
def test_rail_level_when_vret_sinks():
    rail = np.linspace(0.48, 0.8, 321)
    level, sourced = study.rail_level(rail, 1e-3 * (rail - 0.5) - 5e-9, 0.5, "case")
    assert sourced == pytest.approx(-5e-9, rel=1e-6)
    assert level > 0.5


@pytest.mark.parametrize("rail, held", [
    (np.linspace(0.51, 0.8, 30), np.linspace(0.51, 0.8, 30)),
    (np.linspace(0.48, 0.8, 33), -np.linspace(0.48, 0.8, 33)),
])
def test_rail_level_refuses(rail, held):
    with pytest.raises(spice.SpiceError):
        study.rail_level(rail, held, 0.5, "case")
