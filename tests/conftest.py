# ------------------------------------------------------------------
# conftest.py  one sizing run shared by the sizing tests
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from icefloe import sizing
from icefloe.cells import load_cells
from icefloe.spec import load_spec
from icefloe.tables import load_tables

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def sized():
    spec = load_spec(ROOT / "specs" / "cp_integrator.toml")
    tables = load_tables(ROOT / "build" / "tables", spec)
    _, cells = load_cells(ROOT / "specs" / "cells.toml")
    unit = cells["mim_unit"]
    result = sizing.size(spec, tables, unit)
    return spec, tables, unit, result
