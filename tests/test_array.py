"""The schematic array's loads on the rail, checked by hand on stand-in cells, and the power units against ngspice."""
import numpy as np
import pytest

from sherd import array, corners, fit, power, size, sizes, spice, sweep, switches

CASES = sizes.ROOT / "tests" / "cases"
STUB = CASES / "array_stub"
TT = corners.Corner("tt", "tt", 27.0, 1.2, 0.5)


# The stand-ins hold 64 x 1 fF + 8 x (2 + 3 + 4) fF + 8 x 5 fF = 176 fF, and 64 x 1 GOhm, whose current the mean of
# the ramp up and the ramp down leaves out.
def test_rail_capacitance_of_the_stand_ins(tmp_path):
    assert array.rail_capacitance(TT, STUB, tmp_path, TT.vdd) == pytest.approx(176e-15, rel=0.01)


# The stand-in cells hold Q at their supply and QB at 0, whatever the checkerboard says: half of them disagree.
def test_retention_refuses_cells_against_their_data(tmp_path):
    with pytest.raises(array.ArrayError, match="32 of 64 cells"):
        array.retention(TT, STUB, tmp_path, TT.vdd)


# 64 x 1 GOhm at 0.5 V draw 32 nA; the rows come in the sweep's falling order.
def test_retention_figures_by_hand():
    rail = np.linspace(0.8, 0.4, 201)
    table = np.column_stack([rail, rail / (1e9 / 64), np.full_like(rail, 1e-10), np.full((201, 64), 0.45)])
    held, supply = array.retention_figures(table, 0.5, "case")
    assert held == pytest.approx(32e-9, rel=1e-9)
    assert supply == pytest.approx(1e-10)


def test_retention_figures_refuse_a_sweep_short_of_vret():
    rail = np.linspace(0.8, 0.6, 101)
    table = np.column_stack([rail, rail, rail, np.full((101, 64), 0.45)])
    with pytest.raises(array.ArrayError, match="misses VRET"):
        array.retention_figures(table, 0.5, "case")


def test_load_cycles_of_the_stand_ins(tmp_path):
    time, current = array.load_cycles(TT, STUB, tmp_path, TT.vdd)
    assert time[0] == 0 and np.allclose(np.diff(time), 1e-11)
    assert time[-1] == pytest.approx((len(array.CYCLES) - 1) * array.CYCLE_NS * 1e-9, abs=2e-11)
    # the held rail feeds the resistors only: 64 x 1.2 V / 1 GOhm
    assert np.median(current) == pytest.approx(76.8e-9, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(array.ArrayError, match="no such netlist"):
        array.array(tmp_path)


# C dV/dt plus a leakage proportional to the rail, up and down: the mean gives C.
def test_charge_per_volt_by_hand():
    time = np.linspace(0, 200e-9, 2001)
    rail = np.where(time <= 100e-9, 0.5 + 0.7 * time / 100e-9, 1.2 - 0.7 * (time - 100e-9) / 100e-9)
    current = 1e-12 * np.gradient(rail, time) + rail / 1e7
    up = array.charge_per_volt(time, rail, current, 0, 100e-9)
    down = array.charge_per_volt(time, rail, current, 100e-9, 200e-9)
    assert up > 1e-12 > down
    assert (up + down) / 2 == pytest.approx(1e-12, rel=1e-3)


def test_charge_per_volt_refuses_a_flat_rail():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(array.ArrayError, match="moves only"):
        array.charge_per_volt(time, np.full_like(time, 0.5), np.ones_like(time), 0, 100e-9)


def test_read_current_takes_the_read_cycles():
    time = np.arange(0, 40e-9, 1e-11)
    current = np.where(time >= 20e-9, 2e-6, 9e-6)
    assert array.read_current(time, current) == pytest.approx(2e-6)


def test_controls_follow_the_cycle():
    text = array.cycle_controls(1.2)
    # PRE_N of the idle cycle rises at 4 ns; WLE_N stays up in it and falls at 15 ns in the first write
    assert "vpre_n pre_n 0 pwl 0 0 4n 0 4.05n 1.2" in text
    wle = next(line for line in text.splitlines() if line.startswith("vwle_n"))
    assert wle.startswith("vwle_n wle_n 0 pwl 0 1.2 15n 1.2 15.05n 0 18n 0 18.05n 1.2")


# The unit figures against a second reading of ngspice and against the fit: the decap's capacitance near VDD
# against the device's own cgg there, the header's leakage against the fitted channel current.
def test_units_against_a_second_reading(tmp_path):
    unit = switches.units(TT, 2.0, [0.13], (2.0, 2.0), tmp_path)
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "op.sp").write_text(f"""* decap cgg at 1.175 V
.lib {spice.models() / 'cornerMOSlv.lib'} mos_tt
.temp 27
vg g 0 dc 1.175
xdecap 0 g 0 0 sg13_lv_nmos w=2u l=2u ng=1
.control
op
print @n.xdecap.nsg13_lv_nmos[cgg]
showmod n.xdecap.nsg13_lv_nmos : level
.endc
.end
""")
    stdout, _ = spice.run(folder, "op.sp")
    cgg = float(stdout.split("=")[-1].split()[0])
    assert unit.decap_top == pytest.approx(cgg, rel=0.1)
    assert 0 < unit.decap_leak < 1e-9
    assert unit.decap_swing < unit.decap_top


def test_header_leakage_against_the_fit(tmp_path):
    hot = corners.pick(corners.load(), ["sf_hot"])[0]
    unit = switches.units(hot, 2.0, [0.13], (2.0, 2.0), tmp_path)
    runs = [sweep.Run(sizes.PMOS, 2.0, 0.13, hot), sweep.Run(sizes.PMOS, sweep.REFERENCE_W, sweep.REFERENCE_L, hot)]
    sweep.run_all(runs, tmp_path / "sweeps", jobs=1)
    fit.fit_all(runs, tmp_path / "sweeps", tmp_path / "fit", plots=False, jobs=1)
    fits = size.load_fits(tmp_path / "fit" / "ekv.json", [hot])
    channel = -power.fitted(fits, sizes.PMOS, 2.0, 0.13, "sf_hot").into_drain(
        switches.SUPPLY_HIGH, hot.vret, switches.SUPPLY_HIGH, switches.SUPPLY_HIGH)
    # at sf_hot the channel carries nearly all of it (8.46 nA against 8.41 nA when first run)
    assert channel <= unit.leak[0.13] * 1.05
    assert unit.leak[0.13] == pytest.approx(channel, rel=0.2)


def test_check_held_by_the_share():
    assert array.check_held([0.45, 0.41], 0.5, "case") == pytest.approx(0.41)
    with pytest.raises(array.ArrayError, match="1 of 2 cells"):
        array.check_held([0.45, 0.39], 0.5, "case")
    # a cell flipped against its data
    with pytest.raises(array.ArrayError):
        array.check_held([0.45, -0.45], 0.5, "case")


def test_split_follows_the_data():
    lines = array.split_vectors().splitlines()
    assert lines[0] == "let split_0_0 = v(xc0_0.qb) - v(xc0_0.q)"
    assert lines[1] == "let split_0_1 = v(xc0_1.q) - v(xc0_1.qb)"
    assert len(lines) == len(array.split_names()) == 64
