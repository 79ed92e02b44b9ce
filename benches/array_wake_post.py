"""Prints the macro bench's figures from the traces that the deck wrote to its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sherd.wake import WakeError, main  # noqa: E402

TRACES = "wake.dat"

if __name__ == "__main__":
    folder, supply, vret = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VRET"))
    if not (folder and supply and vret):
        print("array_wake_post: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VRET must be set", file=sys.stderr)
        sys.exit(1)
    try:
        main(Path(folder) / TRACES, float(supply), float(vret))
    except (WakeError, ValueError) as error:
        print(f"array_wake_post: {error}", file=sys.stderr)
        sys.exit(1)
