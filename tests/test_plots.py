# ------------------------------------------------------------------
# test_plots.py  characterisation curves from stand-in and built tables
# ------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from icefloe import plots
from icefloe.spec import load_spec
from icefloe.tables import TableError, load_tables

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cp_integrator.toml"


def stand_in(n_per_um, p_per_um):
    nodes = np.array([0.0, 0.5, 1.0])
    axes = {"temp": np.array([-40.0, 27.0, 125.0]), "tg_vdd": np.array([1.62, 1.8, 1.98]),
            "wf": np.array([1.0, 2.0, 4.0]), "tg_node": nodes}
    arrays = {}
    for dev, per_um in (("nfet", n_per_um), ("pfet", p_per_um)):
        values = np.zeros((3, 3, 3, 3))
        values[...] = np.asarray(per_um)
        arrays[f"{dev}/switch_g_w"] = values
    return SimpleNamespace(axes=axes, arrays={"tt": arrays}, corners=("tt",))


def test_switch_resistance_adds_both_halves():
    # 2 fingers of 1 um nfet and 2 fingers of 2 um pfet
    node, resistance = plots.switch_resistance(stand_in([1e-3, 1e-4, 1e-6], [1e-5, 1e-4, 2e-4]),
                                               "tt", -40.0, 1.62)
    expected = 1.0 / (2.0 * np.array([1e-3, 1e-4, 1e-6]) + 4.0 * np.array([1e-5, 1e-4, 2e-4]))
    assert node.tolist() == [0.0, 0.5, 1.0]
    assert resistance == pytest.approx(expected)


def test_switch_resistance_refuses_off_grid_and_dead_gates():
    with pytest.raises(TableError, match="temp = 0.0 is not on the table grid"):
        plots.switch_resistance(stand_in(1e-3, 1e-3), "tt", 0.0, 1.62)
    with pytest.raises(TableError, match="switch conductance not positive"):
        plots.switch_resistance(stand_in([1e-3, 0.0, 1e-3], [1e-3, 0.0, 1e-3]),
                                "tt", -40.0, 1.62)


def test_figures_from_the_built_tables(tmp_path):
    spec = load_spec(SPEC)
    tables = load_tables(ROOT / "build" / "tables", spec)
    paths = plots.write_all(spec, tables, tmp_path)
    assert [path.name for path in paths] == ["gmid_nfet.png", "gmid_pfet.png", "tgate_ron.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # the dead band of the leaf-cell gate lies near mid-rail at 1.62 V, -40 C
    node, resistance = plots.switch_resistance(tables, "ss", -40.0, 1.62)
    assert 0.7 < node[np.argmax(resistance)] < 1.0
    window = (node >= 0.1 - 1e-9) & (node <= 0.5 + 1e-9)
    assert resistance[window].max() < 5e3 < resistance.max()
