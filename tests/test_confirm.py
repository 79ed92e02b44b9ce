"""sherd confirm on recorded signoff sim output, and one real run of butterfly_read."""
import dataclasses
import json
from pathlib import Path

import pytest

from sherd import confirm, sizes

CASES = Path(__file__).resolve().parent / "cases"
MODEL = CASES / "confirm_model.json"
BENCHES = confirm.BENCHES[:4]
BY_NAME = {bench.name: bench for bench in confirm.BENCHES}
CORNERS, ROWS = confirm.load_rows()


def recorded(name, out=None, values=None, returncode=0):
    """A bench output from the case files, with the named cases swapped in."""
    return confirm.BenchOutput(returncode, (CASES / (out or f"confirm_{name}.out")).read_text(), "",
                               (CASES / (values or f"confirm_{name}.csv")).read_text(),
                               (CASES / "confirm_bitcell.spice").read_text())


def runner(**swapped):
    def run(bench, root):
        return swapped.get(bench.name) or recorded(bench.name)
    return run


def never_run(bench, root):
    raise AssertionError("the model file is read before any bench runs")


def read(name, output):
    return confirm.read_bench(BY_NAME[name], output, CORNERS, ROWS)


def point_at(comparisons, key, corner):
    item = next(item for item in comparisons if item.figure.key == key)
    return next(point for point in item.points if point.corner == corner)


# Recorded output

def test_recorded_hold_output_parses():
    figures = read("butterfly_hold", recorded("butterfly_hold"))
    assert list(figures.values["hold_snm_mv"]) == CORNERS
    assert figures.values["hold_snm_mv"]["ss_cold"] == 211.94
    assert figures.values["hold_snm_mv"]["fs_hot"] == 176.94
    assert [value for _, value in figures.mismatch["hold_snm_mc"]] == pytest.approx([181.595, 217.197], abs=1e-3)
    assert figures.spreads["tt"]["snm_mv"] == (177.37, 208.8, 5.93)


def test_leakage_runs_at_tt_alone():
    figures = read("leakage", recorded("leakage"))
    assert figures.values["leakage_na"] == {"tt": pytest.approx(0.0066939446353)}


def test_missing_corner_fails():
    with pytest.raises(confirm.ConfirmError, match="corners missing \\(ff_hot\\)"):
        read("butterfly_hold", recorded("butterfly_hold", out="confirm_butterfly_hold_no_ff_hot.out"))


@pytest.mark.parametrize("case", ["confirm_butterfly_hold_garbled.out", "confirm_butterfly_hold_stray.out"])
def test_garbled_line_fails(case):
    with pytest.raises(confirm.ConfirmError, match="output line"):
        read("butterfly_hold", recorded("butterfly_hold", out=case))


def test_values_from_an_older_run_fail():
    with pytest.raises(confirm.ConfirmError, match="printed 211.94"):
        read("butterfly_hold", recorded("butterfly_hold", values="confirm_butterfly_hold_stale.csv"))


def test_output_cut_short_fails():
    output = recorded("butterfly_read")
    output.stdout = "\n".join(output.stdout.splitlines()[:5]) + "\n"
    with pytest.raises(confirm.ConfirmError, match="does not end"):
        read("butterfly_read", output)


def test_failed_run_fails():
    output = dataclasses.replace(recorded("butterfly_read"), returncode=2, stderr="signoff: no kit\n")
    with pytest.raises(confirm.ConfirmError, match="exited 2: signoff: no kit"):
        confirm.check_output(BY_NAME["butterfly_read"], output)


def test_nonzero_exit_without_a_missed_row_fails():
    output = dataclasses.replace(recorded("butterfly_read"), returncode=1)
    with pytest.raises(confirm.ConfirmError, match="exited 1"):
        confirm.check_output(BY_NAME["butterfly_read"], output)


def test_netlist_of_other_sizes_fails():
    model = confirm.load_model(MODEL, CORNERS, BENCHES)
    wider = dict(model.sizes, pd=confirm.sizes.Device(0.4, 0.13))
    with pytest.raises(confirm.ConfirmError, match="model's sizes"):
        confirm.read_bench(BY_NAME["butterfly_read"], recorded("butterfly_read"), CORNERS, ROWS, wider)


def test_every_bench_has_its_rows():
    confirm.check_rows(confirm.BENCHES, ROWS)


# Model file

@pytest.mark.parametrize("case", ["confirm_model_missing.json", "confirm_model_garbled.json",
                                  "confirm_model_no_ss_hot.json"])
def test_bad_model_fails_and_writes_nothing(case, tmp_path, capsys):
    out = tmp_path / "confirm.md"
    assert confirm.command(CASES / case, out, BENCHES, runner=never_run) == 1
    assert not out.exists()
    assert case in capsys.readouterr().err


# Guard band

@pytest.mark.parametrize("model, decided", [(115.01, True), (114.99, False), (84.99, True), (85.01, False)])
def test_guard_band_edges(model, decided):
    assert confirm.Point("tt", model, 100.0).decided(0.15) is decided


def test_bench_decides_where_it_reads_zero():
    point = confirm.Point("tt", 10.0, 0.0)
    assert point.error is None and point.decided(0.15)


# Limits

@pytest.mark.parametrize("row, value, met", [("read_snm", 99.99, False), ("read_snm", 100.01, True),
                                             ("cell_leakage", 1.001, False), ("cell_leakage", 0.999, True),
                                             ("cell_leakage", -0.001, False)])
def test_limit_edges(row, value, met):
    assert ROWS[row].meets(value) is met


@pytest.mark.parametrize("name, case, row", [("butterfly_read", "99", "read_snm"),
                                             ("leakage", "1001", "cell_leakage")])
def test_bench_past_its_limit_fails_with_a_report(name, case, row, tmp_path):
    output = recorded(name, f"confirm_{name}_{case}.out", f"confirm_{name}_{case}.csv", returncode=1)
    out = tmp_path / "confirm.md"
    assert confirm.command(MODEL, out, BENCHES, runner=runner(**{name: output})) == 1
    assert f"finds these rows missed on the schematic: {row}." in out.read_text()


# Worst error

@pytest.mark.parametrize("points, corner", [
    ([confirm.Point("tt", 120, 100), confirm.Point("ss_cold", 70, 100)], "ss_cold"),
    ([confirm.Point("tt", 120, 100), confirm.Point("ss_cold", 80, 100)], "ss_cold"),
    ([confirm.Point("tt", 130, 100), confirm.Point("ss_cold", 80, 100)], "tt"),
    ([confirm.Point("tt", 50, 100), confirm.Point("ss_cold", 10, 0.0), confirm.Point("ff_hot", 1, None)], "ss_cold"),
])
def test_worst_error_same_in_either_order(points, corner):
    assert confirm.worst(points).corner == corner
    assert confirm.worst(points[::-1]).corner == corner


# Report

def test_report_of_recorded_benches(tmp_path):
    out = tmp_path / "confirm.md"
    assert confirm.command(MODEL, out, BENCHES, runner=runner()) == 0
    text = out.read_text()
    assert text.splitlines()[0] == "<!-- Generated by sherd confirm from tests/cases/confirm_model.json; do not edit. -->"
    assert "| sf_cold | 200 | 276.16 | -27.6 % (bench decides) |" in text
    assert "| tt | 200 | 234.79 | -14.8 % |" in text
    assert "finds the row `read_snm` (at least 100 mV) met on the schematic" in text
    assert "| `read_snm_mv` | -27.6 % | sf_cold |" in text
    assert "| ss_hot | 0.006 |  |  |" in text
    assert "| hold_snm_mc | tt vdd=0.5, 3sigma of 40 samples | 181.6 and 217.2 mV | at least 20 mV | met |" in text
    assert "- `read_snm_mv` at ss_cold: model 200 mV, bench 265.79 mV, error -24.8 %" in text
    assert str(confirm.ROOT) not in text

    again = tmp_path / "again.md"
    confirm.command(MODEL, again, BENCHES, runner=runner())
    assert again.read_text() == text


def test_mismatch_row_that_signoff_misses_fails():
    model = confirm.load_model(MODEL, CORNERS, BENCHES)
    row = ROWS["hold_snm_mc"]
    result = confirm.Confirmation(model, CORNERS, [], [(row, [("tt vdd=0.5", 19.99), ("tt vdd=0.5", 40.0)], "missed")])
    assert result.failures() == ["hold_snm_mc"]
    result.mismatch = [(row, [("tt vdd=0.5", 20.01), ("tt vdd=0.5", 40.0)], "met")]
    assert result.failures() == []


# Real run

def test_real_butterfly_read_parses(tmp_path):
    # the recorded model's figures with the sizes that the bench netlist is built from
    table = sizes.load()
    document = json.loads(MODEL.read_text())
    document["sizes"] = {name: {"w": table["bitcell"][name]["w"], "l": table["bitcell"][name]["l"]}
                         for name in ("pd", "ax", "pu")}
    (tmp_path / "model.json").write_text(json.dumps(document))
    bench = BY_NAME["butterfly_read"]
    output = confirm.run_bench(bench)
    confirm.check_output(bench, output)
    model = confirm.load_model(tmp_path / "model.json", CORNERS, BENCHES)
    figures = confirm.read_bench(bench, output, CORNERS, ROWS, model.sizes)
    assert list(figures.values["read_snm_mv"]) == CORNERS
    assert all(value > 0 for value in figures.values["read_snm_mv"].values())
