"""Prints the SNM of the butterfly that the deck wrote to its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sherd.snm import SnmError, snm_file  # noqa: E402

CURVES = "butterfly.dat"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin = snm_file(Path(folder) / CURVES)
    except SnmError as error:
        print(f"butterfly_post: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
