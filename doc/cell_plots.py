"""Draws doc/cell_worst.png: the read and hold butterflies and the N-curve of the extracted bitcell, each at its worst corner.

Reads the curves that `signoff run signoff/sherd.toml` leaves in build/signoff/sherd/spec.
"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sherd import ncurve, snm  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "sherd" / "spec"


def worst_corner(values, row):
    """The place of a row's least value in values.csv, as signoff names it ("fs_hot", "fs_hot vdd=0.5")."""
    found = [(float(record["value"]), record["where"]) for record in values if record["row"] == row]
    if not found:
        raise SystemExit(f"cell_plots: values.csv has no row {row}; run the sign-off first")
    return min(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(SPEC), help="signoff's spec folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "cell_worst.png"))
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    with open(spec / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6))
    for axis, (bench, row, title) in zip(axes, (("butterfly_read", "read_snm", "Read butterfly"),
                                                ("butterfly_hold", "hold_snm", "Hold butterfly"))):
        value, where = worst_corner(values, row)
        curves = snm.read(spec / bench / where.replace(" vdd=", "_vdd_") / "butterfly.dat")
        axis.plot(curves.sweep, curves.qb_of_q, label="QB against Q")
        axis.plot(curves.q_of_qb, curves.sweep, label="Q against QB")
        axis.set_aspect("equal")
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_title(f"{title}, {where}: SNM {value:.1f} mV", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)

    value, where = worst_corner(values, "ncurve_svnm")
    voltage, current = ncurve.read(spec / "ncurve" / where / "ncurve.dat")
    margins = ncurve.figures(voltage, current)
    axis = axes[2]
    axis.plot(voltage, current * 1e6)
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("current into Q (uA)")
    axis.set_title(f"Read N-curve, {where}: SVNM {margins.svnm * 1e3:.1f} mV, "
                   f"SINM {margins.sinm * 1e6:.1f} uA", fontsize=9)
    axis.grid(True, alpha=0.3)

    figure.suptitle("sherd_bitcell after extraction with R and C, at the worst corner of each figure (doc/cell_plots.py)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=70)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
