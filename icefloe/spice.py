# ------------------------------------------------------------------
# spice.py  batch ngspice runs in their own folders
# ------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# A hung simulator fails the run; no table run comes near this.
TIMEOUT_S = 1800

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# ngspice can exit 0 after a failed analysis, so its output is read too
_FAILED = re.compile(r"^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*analysis failed"
                     r"|.*not available or has zero length|.*singular matrix"
                     r"|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_library():
    """Path of the kit's combined model library, or SpiceError."""
    path = pdk_root() / KIT_LIBRARY
    if not path.is_file():
        raise SpiceError(f"no kit model library at {path}")
    return path


def run(deck, folder, name="deck.sp", timeout=TIMEOUT_S):
    """Run one deck with one thread in its own folder and return its output.

    A deck that draws random values sets its own .option seed, because
    ngspice 45 leaves AGAUSS unseeded by rndseed in .spiceinit.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"{folder / name}: no result after {timeout} s") from err
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}: ngspice exited {result.returncode}, "
                         f"see {folder / 'run.log'}")
    failed = _FAILED.search(output)
    if failed:
        raise SpiceError(f"{folder / name}: {failed.group(0).strip()}")
    return output


def version():
    """ngspice's version number as it prints it, or SpiceError."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                            timeout=60)
    found = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or found is None:
        raise SpiceError("ngspice --version printed no version")
    return found.group(1)


def children_core_seconds():
    """User and system time of every finished child process, in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
