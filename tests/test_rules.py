"""Our LU.b and wide-metal spacing checks (rules/check.py) on the drawn cases of tests/cases/rules_cases.py."""
import atexit
import importlib.util
import json
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
# The project commits no GDS, so the cases are drawn afresh for each run by the committed script.
CASES = Path(tempfile.mkdtemp(prefix="rules_cases_"))
atexit.register(shutil.rmtree, CASES, ignore_errors=True)
SCRIPT = ROOT / "rules" / "check.py"
DRAW = Path(__file__).resolve().parent / "cases" / "rules_cases.py"
subprocess.run([sys.executable, str(DRAW), "--out", str(CASES)], check=True, capture_output=True)
RULE_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# The grown ties may flag N+ this much short of 20 um, and never pass N+ beyond it
LATCHUP_SLACK = 0.0035

spec = importlib.util.spec_from_file_location("rules_check", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def run(*paths, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def rounded(box):
    return tuple(round(value, 4) for value in box)


def found(name):
    violations, _ = check.check(CASES / f"rules_{name}.gds", check.rule_values())
    return sorted((v.rule, rounded((v.box.left, v.box.bottom, v.box.right, v.box.top))) for v in violations)


# Wide-metal spacing

# Each rule just past its width, space and run, and just inside each of the three in turn.
# The run cases in both orders (the wide or the narrow line the shorter), the wide line on either side.
WIDE_PASS = [f"{rule}_{limit}_inside" for rule in ("m1e", "m2e", "m1f", "m2f", "tm2br") for limit in ("width", "space", "run")]
WIDE_PASS += ["m1e_run_inside_wide_short", "m1e_widening_short", "m1e_both_wide_space_inside", "m1e_jogs_run_inside"]

WIDE_FAIL = {
    "m1e_past": [("M1.e", (0.305, 1.005, 0.52, 2.01))],
    "m1e_past_wide_right": [("M1.e", (0.16, 1.005, 0.375, 2.01))],
    "m1e_past_wide_short": [("M1.e", (0.305, 1.005, 0.52, 2.01))],
    "m1e_widening_past": [("M1.e", (0.5, 2.0, 0.715, 3.005))],
    "m1e_both_wide_past": [("M1.e", (0.305, 1.005, 0.52, 2.01))],
    "m1e_both_wide_past_wider_long": [("M1.e", (0.6, 1.005, 0.815, 2.01))],
    "m1e_past_in_child": [("M1.e", (7.99, 20.305, 8.995, 20.52))],
    # a jogged neighbour, which the kit's deck misses as well
    "m1e_jogs_past": [("M1.e", (0.5, 0.0, 0.705, 3.0))],
    "m2e_past": [("M2.e", (0.395, 1.005, 0.63, 2.01))],
    "mne_past_metal3_to_5": [(f"M{n}.e", (0.395 + x, 1.005, 0.63 + x, 2.01)) for n, x in [(3, 0), (4, 20), (5, 40)]],
    "m1f_past": [("M1.f", (10.005, 10.005, 10.6, 20.01))],
    "m2f_past": [("M2.f", (10.005, 10.005, 10.6, 20.01))],
    "mnf_past_metal3_to_5": [(f"M{n}.f", (10.005 + x, 10.005, 10.6 + x, 20.01)) for n, x in [(3, 0), (4, 20), (5, 40)]],
    "tm2br_past": [("TM2.bR", (5.005, 50.005, 10.0, 100.01))],
}

# The kit's main deck, run by hand on every metal case, drawn by `python tests/cases/rules_cases.py --out DIR`, with
#   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=DIR/rules_CASE.gds
#     -rd report=/tmp/x.lyrdb -rd topcell=TOP -rd tables="metal1 metaln topmetal2" -rd no_feol=true -rd no_beol=true
#     -rd run_mode=flat -rd threads=1
# reports the same rule at the same place on every case below that we fail, and nothing on the cases we pass,
# except the two cases of two wide lines side by side (rules_m1e_both_wide_past*.gds), where it reports nothing,
# in deep mode too. sg13g2_maximal.drc has none of these rules and reports nothing on them.


@pytest.mark.parametrize("name", WIDE_PASS)
def test_wide_metal_just_inside_passes(name):
    assert found(name) == []


@pytest.mark.parametrize("name", sorted(WIDE_FAIL))
def test_wide_metal_just_past_is_flagged_where_it_is(name):
    assert found(name) == sorted((rule, rounded(box)) for rule, box in WIDE_FAIL[name])


# LU.b

# The kit's main deck, run by hand with
#   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=DIR/rules_lub_long.gds
#     -rd report=/tmp/x.lyrdb -rd topcell=TOP -rd tables=latchup -rd no_feol=true -rd no_beol=true -rd run_mode=flat -rd threads=1
# reports nothing on rules_lub_long.gds, rules_lub_diagonal_past.gds and rules_lub_two_ties_near_left.gds, because it
# only flags N+ that doesn't touch the grown ties at all. We flag their far parts. On rules_lub_no_tie.gds and
# rules_lub_tie_in_nwell.gds both flag the whole N+ square. sg13g2_maximal.drc has no LU.b.
LATCHUP_PASS = ["lub_inside", "lub_diagonal_inside", "lub_well_tie_far", "lub_nsd_block_far"]

# the true part beyond 20 um of each case
CORNER = 1 + math.sqrt(20 ** 2 - 14.145 ** 2)
LATCHUP_FAIL = {
    "lub_past": (21.0, 0.0, 21.005, 1.0),
    "lub_long": (21.0, 0.0, 40.0, 1.0),
    "lub_diagonal_past": (CORNER, CORNER, 15.145, 15.145),
    "lub_two_ties_near_left": (18.0, 0.0, 35.0, 1.0),
    "lub_two_ties_near_right": (15.0, 0.0, 32.0, 1.0),
    "lub_tie_in_nwell": (0.0, 0.0, 1.0, 1.0),
    "lub_no_tie": (0.0, 0.0, 1.0, 1.0),
    "lub_tie_in_pwell_block": (0.0, 0.0, 1.0, 1.0),
}


@pytest.mark.parametrize("name", LATCHUP_PASS)
def test_latchup_within_reach_passes(name):
    assert found(name) == []


@pytest.mark.parametrize("name", sorted(LATCHUP_FAIL))
def test_latchup_flags_the_far_part(name):
    (rule, (left, bottom, right, top)), = found(name)
    true_left, true_bottom, true_right, true_top = LATCHUP_FAIL[name]
    assert rule == "LU.b"
    assert true_left - LATCHUP_SLACK <= left <= true_left
    assert true_bottom - LATCHUP_SLACK <= bottom <= true_bottom
    assert true_right <= right <= true_right + LATCHUP_SLACK
    assert true_top <= top <= true_top + LATCHUP_SLACK


def test_latchup_never_passes_a_point_beyond_reach():
    # N+ strip with three ties at random places. Every sample farther than 20 um from the ties must be flagged,
    # and every sample nearer than 20 um less the slack must not.
    randomness = random.Random(7)
    strip = db.Box(0, 0, 80000, 6000)
    ties = [db.Box(x, y, x + 1000, y + 1000) for x, y in
            ((randomness.randrange(-5000, 80000, 5), randomness.choice([-9000, 8000])) for _ in range(3))]
    far = list(check.far_from_ties(db.Region(strip), db.Region(ties), 20000).each())

    def distance(x, y):
        return min(math.hypot(max(tie.left - x, 0, x - tie.right), max(tie.bottom - y, 0, y - tie.top)) for tie in ties)

    checked = 0
    for _ in range(3000):
        x, y = randomness.randrange(1, 80000), randomness.randrange(1, 6000)
        inside = any(part.inside(db.Point(x, y)) for part in far)
        reach = distance(x, y) / 1000
        if reach > 20:
            assert inside, (x, y, reach)
            checked += 1
        elif reach < 20 - LATCHUP_SLACK:
            assert not inside, (x, y, reach)
    assert checked > 100


# The script's exit and its messages

def test_exit_and_coordinates_in_the_report():
    clean = run(CASES / "rules_m1e_run_inside.gds")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.splitlines()[-1] == "RULES PASS on 1 files"

    flagged = run(CASES / "rules_m1e_run_inside.gds", CASES / "rules_lub_long.gds")
    assert flagged.returncode == 1
    assert "LU.b  (20.998, 0.000) to (40.000, 1.000) um" in flagged.stdout
    assert flagged.stdout.splitlines()[-1] == "RULES FAIL on 1 of 2 files"


@pytest.mark.parametrize("name, message", [
    ("rules_missing.gds", "does not exist"),
    ("rules_empty.gds", "is empty"),
    ("rules_truncated.gds", "cannot be read as GDS"),
    ("rules_not_gds.gds", "does not start with a GDS header record"),
    ("rules_no_shapes.gds", "holds no shapes"),
    ("rules_no_layers.gds", "holds no N+ area and no metal"),
    ("rules_two_tops.gds", "exactly one top cell, and it has 2 (OTHER, TOP)"),
])
def test_undecidable_input_fails(name, message):
    assert not (CASES / "rules_missing.gds").exists()
    result = run(CASES / "rules_m1e_past.gds", CASES / name)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout.splitlines()[-1] == "RULES CANNOT DECIDE on 1 of 2 files"


def kit_copy(tmp_path, drop=None, change=None):
    table = json.loads((Path(os.environ["PDK_ROOT"]) / RULE_FILE).read_text())
    if drop:
        del table["drc_rules"][drop]
    table["drc_rules"].update(change or {})
    target = tmp_path / "nokit" / RULE_FILE
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(table))
    return {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}


def test_rule_values_come_from_the_kit_file(tmp_path):
    # 0.235 um is below Mn.e = 0.24 and not below 0.23
    assert run(CASES / "rules_m2e_past.gds", env=kit_copy(tmp_path / "copy")).returncode == 1
    assert run(CASES / "rules_m2e_past.gds", env=kit_copy(tmp_path / "lower", change={"Mn_e": 0.23})).returncode == 0


@pytest.mark.parametrize("drop", ["Mn_e_cr", "LU_b", "TM2_bR_w"])
def test_rule_file_without_a_value_fails(tmp_path, drop):
    result = run(CASES / "rules_m2e_past.gds", env=kit_copy(tmp_path, drop))
    assert result.returncode == 2
    assert f"no positive value for {drop}" in result.stderr


def test_missing_rule_file_fails(tmp_path):
    result = run(CASES / "rules_m1e_run_inside.gds", env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "rule file" in result.stderr and "is missing" in result.stderr

    result = run(CASES / "rules_m1e_run_inside.gds", env={key: value for key, value in os.environ.items() if key != "PDK_ROOT"})
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


# The committed cases

def test_cases_are_drawn_the_same_each_time(tmp_path):
    subprocess.run([sys.executable, str(DRAW), "--out", str(tmp_path)], check=True, capture_output=True)
    drawn = sorted(path.name for path in tmp_path.glob("rules_*.gds"))
    assert drawn == sorted(path.name for path in CASES.glob("rules_*.gds"))
    for name in drawn:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name

    layout = db.Layout()
    layout.read(str(CASES / "rules_m1e_past.gds"))
    assert layout.meta_info_value("libname") == "generated by tests/cases/rules_cases.py"
