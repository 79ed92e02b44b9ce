"""Prints the data-retention voltage from the hold butterflies that the deck wrote to its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sherd.drv import GRID_SLACK, DrvError, describe, retention_file  # noqa: E402

CURVES = "drv.dat"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("drv_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    rail = os.environ.get("SIGNOFF_VRET")
    if not rail:
        print("drv_post: SIGNOFF_VRET is not set, so the sweep's top level can't be checked", file=sys.stderr)
        return 1
    try:
        found = retention_file(Path(folder) / CURVES)
    except DrvError as error:
        print(f"drv_post: {error}", file=sys.stderr)
        return 1
    top = found.levels[0].supply
    if abs(top - float(rail)) > GRID_SLACK:
        print(f"drv_post: the sweep starts at {top * 1e3:g} mV, not at the retention rail of {float(rail) * 1e3:g} mV",
              file=sys.stderr)
        return 1

    # Notes go to stderr, because signoff judges every "name = value" line on stdout.
    print(f"drv_post: first closed level {describe(found.first_closed)}", file=sys.stderr)
    if found.reopened:
        levels = ", ".join(f"{one.supply * 1e3:g}" for one in found.reopened)
        print(f"drv_post: the cell holds again at {levels} mV, below the first closed level; "
              "the figure stays at the first closure from the top", file=sys.stderr)
    for note in found.unjudged:
        print(f"drv_post: not judged, below the first closed level: {note}", file=sys.stderr)
    print(f"drv_mv = {found.drv * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
