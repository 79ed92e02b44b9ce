import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sherd_sequencer.v"
TB = ROOT / "tb" / "sherd_sequencer_tb.v"
BUGS = ROOT / "tests" / "cases" / "sequencer"

# Planted bug, a line that the testbench must print for it
PLANTED = [
    ("wle_rises_at_4ns", "WLE rose 4 ns into cycle 0, not at 5 ns"),
    ("wle_falls_at_9ns", "WLE fell 9 ns into cycle 0, not at 8 ns"),
    ("pch_n_rises_at_5ns", "PCH_N rose 5 ns into cycle 0, not at 4 ns"),
    ("addr_late_1ns", "ADDR changed 1 ns into cycle 1, not at 0 ns"),
    ("dwell_one_short", "dwell of sequence 0 lasted 25 cycles from cycle 8, not 26"),
    ("dwell_one_long", "dwell of sequence 0 lasted 27 cycles from cycle 8, not 26"),
    ("read_skips_word", "read 3 of sequence 0 (pass 0) addressed word 4, not 3"),
    ("inverse_pattern_bit", "write to word 0 of sequence 1 carried 0xab, not 0xaa"),
    ("wle_in_sleep", "WLE high while SLEEP is 1, 5.5 ns into cycle 21"),
]


def make_tb(out, rtl=RTL, tb=TB):
    # An outer make (make unit) would hand its flags and jobserver down, and the jobserver's pipes are closed here.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "tb", f"SEQUENCER_RTL={rtl}",
                           f"SEQUENCER_TB={tb}", f"TB_OUT={out}"], env=env, capture_output=True, text=True, timeout=60)


def failures(run):
    return [line.removeprefix("TB FAIL: ") for line in run.stdout.splitlines() if line.startswith("TB FAIL: ")]


def test_sequencer_passes(tmp_path):
    run = make_tb(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["TB PASS"]
    assert run.stderr == ""


@pytest.mark.parametrize("bug, reason", PLANTED)
def test_planted_bug_fails(tmp_path, bug, reason):
    patch = BUGS / f"{bug}.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)

    run = make_tb(tmp_path / "tb", rtl=tmp_path / "rtl" / "sherd_sequencer.v")
    assert run.returncode != 0
    assert "TB PASS" not in run.stdout
    assert reason in failures(run), run.stdout


def test_missing_rtl_fails(tmp_path):
    run = make_tb(tmp_path, rtl=tmp_path / "sherd_sequencer.v")
    assert run.returncode != 0
    assert "TB PASS" not in run.stdout


def test_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sherd_sequencer_tb.v"
    broken.write_text(TB.read_text().replace("endmodule", ""))
    run = make_tb(tmp_path, tb=broken)
    assert run.returncode != 0
    assert "TB PASS" not in run.stdout


# The macro bench builds the same RTL with Verilator, so it must be plain Verilog-2005 and lint clean there too.
def test_rtl_is_verilog_2005(tmp_path):
    run = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "rtl.vvp"), str(RTL)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and run.stderr == "", run.stderr


def test_rtl_lints_clean_in_verilator(tmp_path):
    run = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stdout + run.stderr
