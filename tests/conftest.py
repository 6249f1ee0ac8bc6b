# ------------------------------------------------------------------
# conftest.py  the build's sizing result, shared by the sizing tests
# ------------------------------------------------------------------
import pickle
import subprocess
from pathlib import Path

import pytest

from icefloe.cells import load_cells, load_refresh
from icefloe.sizing import method
from icefloe.spec import load_spec
from icefloe.tables import load_tables

ROOT = Path(__file__).resolve().parent.parent
SIZE = Path("build") / "size" / "cp_integrator.json"
KEPT = ROOT / "build" / "size" / "cp_integrator.pickle"


def build_result():
    """The whole result of the build's own sizing run, so that CI sizes once.
    make -q tells whether it is older than the tables or the sizing code."""
    done = subprocess.run(["make", "-q", str(SIZE)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{SIZE} is missing or older than its sources (make -q exit "
                    f"{done.returncode}): run make size first")
    if not KEPT.is_file() or KEPT.stat().st_mtime < (ROOT / SIZE).stat().st_mtime:
        pytest.fail(f"{KEPT.relative_to(ROOT)} is missing or older than {SIZE}: run make size")
    return pickle.loads(KEPT.read_bytes())


@pytest.fixture(scope="session")
def sized():
    spec = load_spec(ROOT / "specs" / "cp_integrator.toml")
    tables = load_tables(ROOT / "build" / "tables", spec)
    _, cells = load_cells(ROOT / "specs" / "cells.toml")

    # the record that make size hands the sizing
    method.set_refresh(*load_refresh(ROOT / "specs" / "refresh.toml"))
    return spec, tables, cells["mim_unit"], build_result()
