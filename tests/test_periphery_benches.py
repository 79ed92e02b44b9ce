"""The periphery's function benches, run with ngspice on the kit at tt, on the real cells and on stand-ins with known answers."""
import math
from pathlib import Path

import pytest

from sherd import netlist, sizes
from test_benches import run_top

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD = 1.2


def run_bench(folder, bench, cells=None, edits=()):
    """Runs a bench on the schematic cells, with `cells` replacing some of them and `edits` made to the bench.

    Returns the printed `name = value` figures and the log.
    """
    paths = netlist.write(folder, sizes.SIZES)
    for name, text in (cells or {}).items():
        (folder / f"{name}.spice").write_text(text)
    body = (BENCHES / f"{bench}.sp").read_text()
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    return run_top(folder, [path.name for path in paths], body, VDD)


# A bitcell of capacitors only: 1 fF on each bitline and 2 fF on the word line
CAPACITOR_CELL = """.subckt sherd_bitcell BL BLB WL VDD VSS
CBL BL VSS 1f
CBLB BLB VSS 1f
CWL WL VSS 2f
.ends sherd_bitcell
"""


# Precharge

def test_precharge_of_the_drawn_cells(tmp_path):
    figures, _ = run_bench(tmp_path, "precharge")
    assert 0 < figures["restore_ns"] < 1
    assert figures["equal_mv"] < 5


# A switch of 10 kohm that closes as PRE_N falls through half the supply
RESISTOR_PRECHARGE = """.subckt sherd_precharge BL BLB PRE_N VDDA VSS
S1 VDDA CLOSED VSS PRE_N closed
R1 CLOSED BL 10k
RB BLB VDDA 1
.model closed sw vt=-0.6 vh=0 ron=1e-3 roff=1e15
.ends sherd_precharge
"""


def test_precharge_restore_by_hand(tmp_path):
    # eight cells of 1 fF on a 10 kohm switch: 20 mV short of 1.2 V after RC ln(1.2 / 0.02)
    figures, _ = run_bench(tmp_path, "precharge", {"sherd_precharge": RESISTOR_PRECHARGE, "sherd_bitcell": CAPACITOR_CELL})
    assert figures["restore_ns"] == pytest.approx(1e9 * 10e3 * 8e-15 * math.log(VDD / 0.02), rel=0.02)


def test_precharge_that_never_restores_gives_no_figure(tmp_path):
    weak = RESISTOR_PRECHARGE.replace("R1 CLOSED BL 10k", "R1 CLOSED BL 1e12")
    figures, log = run_bench(tmp_path, "precharge", {"sherd_precharge": weak, "sherd_bitcell": CAPACITOR_CELL})
    assert "restore_ns" not in figures
    assert "restored" in log and "failed" in log


# Write driver

def test_write_driver_of_the_drawn_cells(tmp_path):
    figures, _ = run_bench(tmp_path, "write_driver")
    assert figures["errors"] == 0
    assert 0 < figures["reach_ns"] < 1 and 0 < figures["flip_ns"] < 1


def test_a_held_cell_that_starts_wrong_is_one_error(tmp_path):
    figures, _ = run_bench(tmp_path, "write_driver",
                           edits=[("v(x3.q)=0 v(x3.qb)={vdd}", "v(x3.q)={vdd} v(x3.qb)=0")])
    assert figures["errors"] == 1


def test_a_write_driver_that_never_writes_gives_no_flip(tmp_path):
    idle = ".subckt sherd_write_driver BL BLB DIN WRITE VDDA VSS\nR1 DIN VSS 1e9\n.ends sherd_write_driver\n"
    figures, log = run_bench(tmp_path, "write_driver", {"sherd_write_driver": idle})
    assert "flip_ns" not in figures
    assert "flip0" in log and "failed" in log


# Sense

def test_sense_of_the_drawn_cells(tmp_path):
    figures, _ = run_bench(tmp_path, "sense")
    assert figures["sense_errors"] == 0
    assert 0.4 < figures["trip_share"] < 0.6
    assert 0 < figures["sense_ns"] < 1
    assert 300 < figures["low_rail_mv"] < 600


# READ_N is VDDA - BL, which meets BL at half the supply; DOUT is NOR(READ_N, SLEEP) as a switch
IDEAL_SENSE = """.subckt sherd_sense BL DOUT SLEEP VDDA VDD VSS
BREAD READ_N VSS V = V(VDDA) - V(BL)
BOUT DOUT VSS V = (V(READ_N) < 0.6 && V(SLEEP) < 0.6) ? V(VDD) : 0
.ends sherd_sense
"""


def test_sense_trip_and_low_rail_by_hand(tmp_path):
    # with BL at 0, READ_N is the rail itself, so DOUT of a 0 falls as the rail passes 0.6 V
    figures, _ = run_bench(tmp_path, "sense", {"sherd_sense": IDEAL_SENSE})
    assert figures["trip_share"] == pytest.approx(0.5, abs=2e-3)
    assert figures["low_rail_mv"] == pytest.approx(600, abs=5)
    assert figures["sense_errors"] == 0


def test_a_sense_that_ignores_sleep_is_one_error(tmp_path):
    awake = IDEAL_SENSE.replace(" && V(SLEEP) < 0.6", "")
    figures, _ = run_bench(tmp_path, "sense", {"sherd_sense": awake})
    assert figures["sense_errors"] == 1


# Row driver

def test_row_driver_of_the_drawn_cells(tmp_path):
    figures, _ = run_bench(tmp_path, "row_driver")
    assert 0 < figures["wl_rise_ns"] < 1 and 0 < figures["wl_fall_ns"] < 1 and 0 < figures["hold_ns"] < 1
    assert figures["stray_pct"] < 20


# The word line follows an ideal decode through 10 kohm into eight cells of 2 fF
RC_ROW_DRIVER = """.subckt sherd_row_driver A0 A1 A2 WLE_N WL VDDA VSS
BWORD DRIVEN VSS V = (V(A0) > 0.6 && V(A1) > 0.6 && V(A2) > 0.6 && V(WLE_N) < 0.6) ? V(VDDA) : 0
R1 DRIVEN WL 10k
.ends sherd_row_driver
"""


def test_row_driver_fall_by_hand(tmp_path):
    # RC ln 5 from the rail to 20 % of it, after the stand-in NAND of kit devices has switched
    figures, _ = run_bench(tmp_path, "row_driver", {"sherd_row_driver": RC_ROW_DRIVER, "sherd_bitcell": CAPACITOR_CELL})
    expected = 1e9 * 10e3 * 16e-15 * math.log(5)
    assert expected <= figures["wl_fall_ns"] <= expected + 0.05
    assert expected <= figures["hold_ns"] <= expected + 0.05
    assert figures["stray_pct"] < 1


def test_a_row_driver_that_ignores_an_address_bit_strays(tmp_path):
    loose = RC_ROW_DRIVER.replace("V(A0) > 0.6 && ", "")
    figures, _ = run_bench(tmp_path, "row_driver", {"sherd_row_driver": loose, "sherd_bitcell": CAPACITOR_CELL})
    assert figures["stray_pct"] > 90


# Power switches: a stand-in whose gates follow SLEEP through RC filters, with switches for the header and the clamp.
def switched_power(tau_h, tau_c, clamp_ohms=10e3):
    return f""".subckt sherd_power SLEEP VDDA VRET VDD VSS
RH SLEEP hg 1k
CH hg VSS {tau_h / 1e3:g}
RC SLEEP cg 1k
CC cg VSS {tau_c / 1e3:g}
SH VDD VDDA VSS hg header
SC VDDA CLAMPED cg VSS clamp
RCLAMP CLAMPED VRET {clamp_ohms:g}
.model header sw vt=-0.6 vh=0 ron=100 roff=1e15
.model clamp sw vt=0.6 vh=0 ron=1e-3 roff=1e15
.ends sherd_power
"""


def run_power(folder, cell):
    return run_bench(folder, "power", {"sherd_power": cell}, edits=[("{vret}", "0.5")])


def test_power_of_the_drawn_cell(tmp_path):
    figures, _ = run_bench(tmp_path, "power", edits=[("{vret}", "0.5")])
    assert figures["gap_ns"] > 0.1
    assert 0 < figures["settle_ns"] < 150
    assert 0 < figures["drop_mv"] < 10
    assert 0 < figures["wake_rail_ns"] < 10


# Entry: CG reaches 10 % tau_c ln(10/9) after SLEEP, HG 90 % tau_h ln 10; the wake mirrors it. Both orders of a
# slow and a fast gate, so the shorter gap is taken from the entry in one and from the wake in the other.
@pytest.mark.parametrize("tau_h, tau_c", [(0.1e-9, 10e-9), (10e-9, 0.1e-9)])
def test_power_gap_by_hand(tmp_path, tau_h, tau_c):
    figures, _ = run_power(tmp_path, switched_power(tau_h, tau_c))
    entry = tau_c * math.log(10 / 9) - tau_h * math.log(10)
    wake = tau_h * math.log(10 / 9) - tau_c * math.log(10)
    assert figures["gap_ns"] == pytest.approx(1e9 * min(entry, wake), rel=0.03)


# The clamp closes as CG passes 0.6 V, tau_c ln 2 after SLEEP, and takes 0.14 pF through 10 kOhm to within 5 mV
# of VRET in RC ln(0.7 / 0.005) more; the 0.4 uA sink from 300 ns then holds the rail 4 mV below VRET.
def test_power_settle_and_drop_by_hand(tmp_path):
    tau_c = 2e-9
    figures, _ = run_power(tmp_path, switched_power(0.1e-9, tau_c))
    settle = tau_c * math.log(2) + 10e3 * 0.14e-12 * math.log(0.7 / 0.005)
    assert figures["settle_ns"] == pytest.approx(1e9 * settle, rel=0.03)
    assert figures["drop_mv"] == pytest.approx(4.0, rel=0.01)


def test_power_clamp_that_never_settles_gives_no_figure(tmp_path):
    figures, log = run_power(tmp_path, switched_power(0.1e-9, 2e-9, clamp_ohms=1e12))
    assert "settle_ns" not in figures
    assert "rail_settled" in log and "failed" in log
