"""Runs ngspice on the kit's models, one process and one thread, in a folder of its own."""

import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
# Printed by showmod for a device that the kit's OSDI model built.
PSP_MARK = "PSP103VA"
# A kit device of no circuit's, and the control line that shows its model, for decks that have no device of
# their own at a known path
MARK = "xmark mark 0 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
SHOWMOD = "showmod n.xmark.nsg13_lv_nmos : level\n"


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"{kit}: the kit is not installed")
    return kit


def models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def run(folder, deck):
    """Runs `deck` in `folder` and returns ngspice's stdout and the whole log.

    The deck must end with a showmod of one kit device, so that the log shows the PSP model built.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    # The kit's .spiceinit finds its OSDI files through $PDK, which is another kit on these machines.
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder / deck}: ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    if PSP_MARK not in log:
        raise SpiceError(f"{folder / deck}: ngspice loaded no PSP model; see {folder / 'ngspice.log'}")
    return result.stdout, log
