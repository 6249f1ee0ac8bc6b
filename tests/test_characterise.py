# ------------------------------------------------------------------
# test_characterise.py  sweep deck, raw reader and command refusals
# ------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icefloe import characterise, grid, rawfile
from icefloe.spec import load_spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cp_integrator.toml"
SPEC_CASES = ROOT / "tests" / "cases" / "spec"
ICEFLOE = Path(sys.executable).with_name("icefloe")


# ==================================================================
# Sweep deck
# ==================================================================
@pytest.fixture(scope="module")
def deck():
    return characterise.render(load_spec(SPEC), "ss", "/kit/sky130.lib.spice")


def test_deck_loads_the_corner_once(deck):
    assert deck.splitlines()[0].startswith("* sweep")
    assert re.findall(r"^\.lib .*$", deck, re.MULTILINE) == [".lib /kit/sky130.lib.spice ss"]


def test_deck_has_every_device_and_switch(deck):
    devices = re.findall(r"^X([np])_(\d+)_(\d+) ", deck, re.MULTILINE)
    assert len(devices) == 2 * len(grid.L_UM) * len(grid.WF_UM)
    assert {kind for kind, _, _ in devices} == {"n", "p"}
    assert "Xp_9_2  dp_9_2 gp 0 bp sky130_fd_pr__pfet_01v8 W=4.0 L=8.0" in deck
    switches = re.findall(r"^Xs([np])_(\d+)  nodep (\S+) node (\S+) ", deck, re.MULTILINE)
    assert sorted(switches) == sorted([("n", str(i), "sw", "0") for i in range(3)]
                                      + [("p", str(i), "0", "sw") for i in range(3)])


def test_deck_sweeps_and_noise_points(deck):
    spec = load_spec(SPEC)
    sweeps = re.findall(r"^dc Vg 0 2\.0 0\.025 Vd 0 2\.0 0\.05$", deck, re.MULTILINE)
    assert len(sweeps) == 3 * len(grid.VSB)
    temps = re.findall(r"^option temp=(\S+)$", deck, re.MULTILINE)
    assert temps == ["-40", "27", "125"] * 3
    noise = re.findall(r"^noise v\(nsum\) Vg lin 2 1 1e\+06 1$", deck, re.MULTILINE)
    assert len(noise) == 3 * len(grid.NOISE_VDS) * len(grid.noise_vgs())
    assert deck.index("delete all") < deck.index("noise v(nsum)")
    supplies = re.findall(r"^alter Vsw dc = (\S+)$", deck, re.MULTILINE)
    assert supplies == [f"{value:g}" for value in
                        (spec.supply_min, spec.supply_nominal, spec.supply_max)] * 3


# ==================================================================
# Raw reader
# ==================================================================
def write_raw(path, names, values, flags="real", points=None, count=None, cut=0):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: * test", "Date: today", "Plotname: DC transfer characteristic",
              f"Flags: {flags}", f"No. Variables: {count or len(names)}",
              f"No. Points: {points or values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = values.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_raw_reads_back(tmp_path):
    values = [[0.0, 1.5e-6], [0.5, -2.0e-6], [1.0, 3.25e-6]]
    vectors = rawfile.read(write_raw(tmp_path / "a.raw", ["v(g)", "i(x)"], values))
    assert vectors["v(g)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["i(x)"].tolist() == [1.5e-6, -2.0e-6, 3.25e-6]


@pytest.mark.parametrize("change, words", [
    ({"cut": 8},                  "bytes of data"),
    ({"points": 4},               "bytes of data"),
    ({"count": 3},                "3 variables announced"),
    ({"flags": "complex"},        "only real data"),
])
def test_raw_refuses_damaged_files(tmp_path, change, words):
    path = write_raw(tmp_path / "a.raw", ["v(g)", "i(x)"], [[0.0, 1.0], [0.5, 2.0]], **change)
    with pytest.raises(rawfile.RawError, match=re.escape(words)):
        rawfile.read(path)


def test_raw_refuses_text_and_missing_files(tmp_path):
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(rawfile.RawError, match="no binary section"):
        rawfile.read(tmp_path / "text.raw")
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    path = write_raw(tmp_path / "twice.raw", ["v(g)", "v(g)"], [[0.0, 1.0]])
    with pytest.raises(rawfile.RawError, match="listed twice"):
        rawfile.read(path)


# ==================================================================
# Command
# ==================================================================
@pytest.mark.parametrize("case, words", [
    ("nokit",           "kit"),
    ("osr_64",          "timing.sampling_rate"),
    ("nfet_not_in_kit", "devices.nfet"),
])
def test_command_refuses_a_bad_spec_and_writes_nothing(case, words, tmp_path):
    out = tmp_path / "tables"
    result = subprocess.run([str(ICEFLOE), "characterise", "--spec",
                             str(SPEC_CASES / f"{case}.toml"), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "error:" in result.stderr and words in result.stderr
    assert not out.exists()


def test_command_refuses_zero_jobs(tmp_path):
    result = subprocess.run([str(ICEFLOE), "characterise", "--jobs", "0", "--out",
                             str(tmp_path / "tables")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "--jobs must be at least 1" in result.stderr
    assert not (tmp_path / "tables").exists()


# ==================================================================
# Sweep vectors
# ==================================================================
def test_sweep_vector_is_shaped_by_vds_then_vgs():
    values = np.arange(6.0)
    shaped = characterise._sweep({"v(g)": values}, "v(g)", (2, 3), "a.raw")
    assert shaped.tolist() == [[0.0, 1.0, 2.0], [3.0, 4.0, 5.0]]


def test_sweep_vector_refuses_a_short_or_missing_sweep():
    with pytest.raises(characterise.CharacteriseError, match="5 points, expected 6"):
        characterise._sweep({"v(g)": np.zeros(5)}, "v(g)", (2, 3), "a.raw")
    with pytest.raises(characterise.CharacteriseError, match="no vector v\\(d\\)"):
        characterise._sweep({"v(g)": np.zeros(6)}, "v(d)", (2, 3), "a.raw")


@pytest.mark.parametrize("stored", ["@m.xn.mdev[gm]", "i(@m.xn.mdev[gm])", "v(@m.xn.mdev[gm])"])
def test_op_parameter_names(stored):
    assert characterise._name({stored: np.zeros(1)}, "@m.xn.mdev[gm]", "a.raw") == stored
    with pytest.raises(characterise.CharacteriseError, match="no vector @m.xn.mdev\\[gds\\]"):
        characterise._name({stored: np.zeros(1)}, "@m.xn.mdev[gds]", "a.raw")
