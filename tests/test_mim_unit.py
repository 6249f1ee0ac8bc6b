# ------------------------------------------------------------------
# test_mim_unit.py  MIM unit capacitance against the kit coefficients
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icefloe.cells import load_cells

REPO = Path(__file__).parents[1]
CELL = "mim_unit"
TOLERANCE = 0.10
FREQUENCY = 1e6

# kit files below PDK_ROOT
KIT_LIBRARY      = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_COEFFICIENTS = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"

# build outputs
GDS       = REPO / "build" / "gds" / f"{CELL}.gds"
SCHEMATIC = REPO / "build" / "netlist" / f"{CELL}.spice"
EXTRACTED = REPO / "build" / "extracted" / f"{CELL}.spice"

BUILD_TIMEOUT = 300
SPICE_TIMEOUT = 120

DECK = """\
* mim_unit capacitance seen at the top plate
.lib {library} tt
.include {netlist}

Xc   top 0 {cell}
Vtop top 0 dc 0 ac 1

.ac lin 1 {frequency:g} {frequency:g}

.control
run
let c_top = imag(-i(vtop)) / (2 * pi * real(frequency))
echo c_top = $&c_top
.endc
.end
"""


# ==================================================================
# Helpers
# ==================================================================
def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def read_coefficient(path, name):
    """Return one .param value from a kit file, or raise ValueError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from err

    # assignments outside comments
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]*)", re.IGNORECASE)
    values = []
    for line in text.splitlines():
        code = line.split(";", 1)[0]
        if code.lstrip().startswith("*"):
            continue
        values.extend(match.group(1) for match in pattern.finditer(code))

    if not values:
        raise ValueError(f"{path}: no value for {name}")
    if len(values) > 1:
        raise ValueError(f"{path}: {name} is set {len(values)} times ({', '.join(values)})")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} = {values[0]!r} is not a finite number")
    return value


def hand_capacitance(camimc, cpmimc, w, l):
    """Area plus perimeter capacitance in F of a w x l um MIM plate."""
    return camimc * w * l + cpmimc * 2 * (w + l)


def within(measured, expected, tolerance):
    """Whether measured lies within a relative tolerance of expected."""
    if not expected > 0:
        raise ValueError(f"expected value must be positive, got {expected!r}")
    return abs(measured / expected - 1) <= tolerance


def run_step(command, cwd, env=None, timeout=BUILD_TIMEOUT):
    """Run one command; a missing tool or a failure fails the test."""
    shown = " ".join(str(part) for part in command)
    try:
        result = subprocess.run(command, cwd=cwd, env=env, timeout=timeout,
                                capture_output=True, text=True)
    except FileNotFoundError as err:
        pytest.fail(f"{shown}: tool not found ({err})")
    except subprocess.TimeoutExpired as err:
        pytest.fail(f"{shown}: no result after {timeout} s\n{err.stderr or ''}")
    if result.returncode != 0:
        pytest.fail(f"{shown}: exit {result.returncode}\n{result.stderr}")
    return result


# ==================================================================
# Build from source
# ==================================================================
@pytest.fixture(scope="module")
def extracted_netlist():
    icefloe = Path(sys.executable).parent / "icefloe"
    steps = [
        ([sys.executable, "-m", "layout", CELL],                     GDS),
        ([icefloe, "netlist", CELL],                                 SCHEMATIC),
        (["signoff", "extract", "signoff/cp_integrator.toml", CELL], EXTRACTED),
    ]

    # Old outputs are removed first so that a step which writes nothing
    # cannot pass on a file left by an earlier run.
    for command, output in steps:
        output.unlink(missing_ok=True)
        result = run_step(command, REPO)
        if not output.is_file():
            shown = " ".join(str(part) for part in command)
            pytest.fail(f"{shown}: {output.relative_to(REPO)} was not written\n{result.stderr}")
    return EXTRACTED


def simulate_capacitance(netlist, workdir):
    """Capacitance in F at the top plate, bottom plate grounded."""
    deck = workdir / f"{CELL}_ac.spice"
    deck.write_text(DECK.format(library=pdk_root() / KIT_LIBRARY, netlist=netlist,
                                cell=CELL, frequency=FREQUENCY))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = run_step(["ngspice", "-b", deck.name], workdir, env=env, timeout=SPICE_TIMEOUT)

    found = re.findall(r"^c_top = (\S+)\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"ngspice: expected one 'c_top = ' line, found {len(found)}\n"
                    f"{result.stdout}\n{result.stderr}")
    try:
        return float(found[0])
    except ValueError:
        pytest.fail(f"ngspice: c_top = {found[0]!r} is not a number")


# ==================================================================
# Capacitance
# ==================================================================
def test_mim_unit_capacitance(extracted_netlist, tmp_path):
    coefficients = pdk_root() / KIT_COEFFICIENTS
    try:
        camimc = read_coefficient(coefficients, "camimc")
        cpmimc = read_coefficient(coefficients, "cpmimc")
    except ValueError as err:
        pytest.fail(str(err))

    _, cells = load_cells(REPO / "specs" / "cells.toml")
    size = cells[CELL]
    c_hand = hand_capacitance(camimc, cpmimc, size["w"], size["l"])

    # The kit model has no perimeter term and widens W and L by
    # sw_cap_mim_dw instead; the measured figure also holds the top-plate
    # wiring, so it sits a few percent above the hand figure.
    c_sim = simulate_capacitance(extracted_netlist, tmp_path)

    print(f"\n{CELL} capacitance: simulated {c_sim * 1e15:.2f} fF, "
          f"hand {c_hand * 1e15:.2f} fF ({c_sim / c_hand - 1:+.1%})")
    assert within(c_sim, c_hand, TOLERANCE), (
        f"simulated {c_sim * 1e15:.2f} fF is not within {TOLERANCE:.0%} "
        f"of the hand figure {c_hand * 1e15:.2f} fF")


# ==================================================================
# Comparison
# ==================================================================
@pytest.mark.parametrize("measured, accepted", [
    (109.9, True),
    (90.1,  True),
    (110.1, False),
    (89.9,  False),
    (50.0,  False),
    (200.0, False),
])
def test_within(measured, accepted):
    assert within(measured, 100.0, TOLERANCE) is accepted


@pytest.mark.parametrize("expected", [0.0, -100.0])
def test_within_rejects_non_positive_expected(expected):
    with pytest.raises(ValueError, match="positive"):
        within(100.0, expected, TOLERANCE)


# ==================================================================
# Coefficient reader
# ==================================================================
@pytest.mark.parametrize("camimc_line, message", [
    ("+ camimc = abc ; Units: farad/micrometer^2\n",      "'abc' is not a number"),
    ("",                                                  "no value for camimc"),
    ("+ camimc = 2.00e-15\n+ camimc = 2.10e-15\n",        "set 2 times"),
])
def test_coefficient_reader_rejects_bad_file(tmp_path, camimc_line, message):
    path = tmp_path / "rescap.spice"
    path.write_text("* coefficients\n.param\n" + camimc_line
                    + "+ cpmimc = 0.19e-15 ; Units: farad/micrometer\n")
    with pytest.raises(ValueError, match=message):
        read_coefficient(path, "camimc")
