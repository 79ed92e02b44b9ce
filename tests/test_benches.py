"""The write and leakage decks, run with ngspice on the kit at tt."""
import re
from pathlib import Path

import pytest

from sherd import netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def run_bench(folder, bench, vdd, extra="", tail="", sizes_path=None, process="tt", temp=27):
    """Runs a signoff bench on the bitcell with `extra` lines added inside the cell.

    `tail` goes after the bench, for a second measurement on the same deck.
    Returns the printed `name = value` figures and the log.
    """
    cell = folder / "sherd_bitcell.spice"
    netlist.write(folder, sizes_path or sizes.SIZES, ["sherd_bitcell"])
    text = cell.read_text()
    cell.write_text(text.replace(".ends sherd_bitcell", extra + "\n.ends sherd_bitcell"))
    return run_top(folder, [cell.name], (BENCHES / f"{bench}.sp").read_text(), vdd, process, temp, tail)


def run_top(folder, includes, bench, vdd, process="tt", temp=27, tail=""):
    """Runs the text of a bench on the netlists `includes` in `folder`; returns the printed figures and the log."""
    (folder / "bench.sp").write_text(bench.replace("{vdd}", str(vdd)))
    (folder / "top.sp").write_text(
        f"* bench on the kit at {process}\n"
        f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}\n"
        + "".join(f".include {name}\n" for name in includes)
        + f".param vdd={vdd}\n.temp {temp}\n.include bench.sp\n{tail}\n{spice.MARK}"
        f".control\n{spice.SHOWMOD}.endc\n.end\n")
    stdout, log = spice.run(folder, "top.sp")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}
    return figures, log


# Leakage: the larger of the two stored states, and a hand figure for a resistor

def test_leakage_of_the_drawn_cell_is_small(tmp_path):
    figures, _ = run_bench(tmp_path, "leakage", 0.5)
    assert 0 < figures["cell_na"] < 0.1


@pytest.mark.parametrize("node", ["Q", "QB"])
def test_leakage_takes_the_larger_state(node, tmp_path):
    # 1 GOhm to VSS draws vdd / R = 0.5 nA only while its node is high
    figures, _ = run_bench(tmp_path, "leakage", 0.5, f"RLEAK {node} VSS 1e9")
    assert figures["cell_na"] == pytest.approx(0.5, abs=0.05)


def test_leakage_of_a_cell_that_loses_its_state(tmp_path):
    figures, log = run_bench(tmp_path, "leakage", 0.5, "RLOSE Q VSS 1e3")
    assert "cell_na" not in figures
    assert "did not hold both states" in log


# Write margin: a DC sweep from the held state is the second method

SWEEP = """
.control
destroy all
dc vbl {vdd} 0 -1m
let flipped = v(xdut.q) lt v(xdut.qb)
let dc_margin_mv = 1e3 * vecmax(v(bl) * flipped)
print dc_margin_mv
.endc
"""


def test_write_margin_matches_dc_sweep(tmp_path):
    vdd = 1.2
    # the DC sweep starts from the .ic state, which .nodeset holds for the first point
    tail = SWEEP.replace("{vdd}", str(vdd)) + \
        f".nodeset v(xdut.q)={vdd} v(xdut.qb)=0\n"
    figures, _ = run_bench(tmp_path, "write_sweep", vdd, tail=tail)
    assert 100 < figures["margin_mv"] < vdd * 1e3
    assert figures["margin_mv"] == pytest.approx(figures["dc_margin_mv"], abs=5)


def test_write_margin_of_a_cell_that_never_flips(tmp_path):
    figures, _ = run_bench(tmp_path, "write_sweep", 1.2, "RHOLD Q VDD 1e3")
    assert figures["margin_mv"] == 0


def test_write_margin_of_a_cell_that_starts_at_zero(tmp_path):
    figures, log = run_bench(tmp_path, "write_sweep", 1.2, "RZERO Q VSS 1e3")
    assert figures["margin_mv"] == 0
    assert "did not start with Q at 1" in log
