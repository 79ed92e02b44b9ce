"""Real sweeps and fits of the bitcell's devices at tt, for the cell model and sizing tests."""

from pathlib import Path

from sherd import cell, corners, fit, sizes, sweep

CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "cell_sizes.toml"
LIMITS = CASES / "cell_limits.toml"
SEARCH = CASES / "cell_search.toml"


def build(folder):
    """Sweeps and fits the one-candidate grid and its fault widths; returns the fit file."""
    folder = Path(folder)
    runs = sweep.plan(sizes.load(SIZES), corners.load(LIMITS), sizes.load_grid(SEARCH))
    sweep.run_all(runs, folder / "sweeps", jobs=2)
    fit.fit_all(runs, folder / "sweeps", folder / "fit", plots=False, jobs=1)
    return folder / "fit" / "ekv.json"


def model(fit_file, pd=(0.2, 0.13), ax=(0.2, 0.13), pu=(0.15, 0.13), corner="tt"):
    """The one-row cell model of the given sizes."""
    entries = {fit.key(entry): entry for entry in fit.load(fit_file)}

    def device(name, size):
        return cell.Device.stack([cell.Device.from_fit(entries[(sizes.MODELS["bitcell"][name], *size, corner)])])

    return cell.Cell(device("pd", pd), device("ax", ax), device("pu", pu))
