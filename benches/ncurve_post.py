"""Prints the read margins of the N-curve that the deck wrote to its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sherd.ncurve import NCurveError, figures_file  # noqa: E402

CURVE = "ncurve.dat"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ncurve_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margins = figures_file(Path(folder) / CURVE)
    except NCurveError as error:
        print(f"ncurve_post: {error}", file=sys.stderr)
        return 1
    print(f"svnm_mv = {margins.svnm * 1e3:.2f}")
    print(f"sinm_ua = {margins.sinm * 1e6:.2f}")
    print(f"wtv_mv = {margins.wtv * 1e3:.2f}")
    print(f"wti_ua = {margins.wti * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
