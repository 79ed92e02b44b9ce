"""Runs a deck with ngspice on the kit's models, one thread, in its own folder."""
import os
import shutil
import subprocess
from pathlib import Path


def run_ngspice(folder, deck):
    """Runs `deck` in `folder` and returns ngspice's stdout and the whole log.

    The deck must end with a showmod of one device, so the log shows the PSP model loaded.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    # the kit's .spiceinit finds its OSDI models through $PDK
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "PSP103VA" in log, "ngspice loaded no PSP model"
    return result.stdout, log
