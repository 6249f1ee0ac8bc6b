# ------------------------------------------------------------------
# test_ota_benches.py  OTA benches against the sizing and a second run
# ------------------------------------------------------------------
import csv
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from icefloe import ota, otacell, spice

ROOT = Path(__file__).parents[1]
CONFIG = "signoff/cp_integrator.toml"
SIZING = ROOT / "build" / "size" / "cp_integrator.json"
SCHEMATIC = ROOT / "build" / "netlist" / "ota.spice"
BENCHES = ROOT / "benches"
CORNERS = ("tt", "ss_1v62_125c", "ff_1v98_m40c", "sf_1v62_m40c", "fs_1v98_125c")

# role of each instance as the ota_op testbench names it
ROLES = {name[1:].lower(): role for role, rows in otacell.INSTANCES.items()
         for name, _, _ in rows}

# a figure line of signoff sim: "BENCH CORNER[ at]: name=value, name=value"; a
# mismatch run prints each value as "least..greatest(sigma s)"
FIGURE_LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (\w+=.*)$")
SPREAD = re.compile(r"^(\S+?)\.\.(\S+)\(sigma (\S+)\)$")


def _value(text):
    spread = SPREAD.match(text)
    if spread:
        return {"least": float(spread.group(1)), "greatest": float(spread.group(2)),
                "sigma": float(spread.group(3))}
    return float(text)


def _sizing():
    assert SIZING.is_file(), f"{SIZING} is missing: make builds it before pytest"
    return json.loads(SIZING.read_text())


def simulate(bench, *options):
    """Figures of every corner from one schematic run of signoff sim."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make netlists builds it"
    command = ["signoff", "sim", CONFIG, bench, "--schematic", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        row = figures.setdefault(match.group(2), {})
        for pair in match.group(3).split(", "):
            name, value = pair.split("=", 1)
            row[name] = _value(value)
    assert figures, f"signoff sim printed no figure of {bench}:\n{done.stdout}"
    return figures


@pytest.fixture(scope="module")
def dc_gain_tt():
    return simulate("dc_gain", "--corner", "tt")["tt"]


@pytest.fixture(scope="module")
def margins_low_supply():
    return simulate("ota_op", "--at", "vdd=1.62")


def row_values(bench):
    path = ROOT / "build" / "signoff" / f"cp_integrator.sim.{bench}" / "spec" / "values.csv"
    with path.open() as stream:
        return list(csv.DictReader(stream))


# ==================================================================
# Port values of the benches
# ==================================================================
def _deck_numbers(deck, pattern):
    text = (BENCHES / deck).read_text()
    return [float(value) for value in re.findall(pattern, text, flags=re.MULTILINE)]


def test_dc_gain_ports_are_the_sizing_result():
    ports = _sizing()["ports"]
    assert _deck_numbers("dc_gain.sp", r"^let vx_ends\[\d\] = (\S+)$") == ports["vx_range"]
    assert _deck_numbers("dc_gain.sp", r"^Vcmo\s+vcmo 0 dc (\S+)$") == [ports["vcmo"]]


def test_offset_ports_are_the_sizing_result():
    ports = _sizing()["ports"]
    middle = round(sum(ports["vx_range"]) / 2.0, 6)
    assert _deck_numbers("offset.sp", r"^Vx\s+vx\s+0 dc (\S+)$") == [middle]
    assert _deck_numbers("offset.sp", r"^Vcmo\s+vcmo 0 dc (\S+)$") == [ports["vcmo"]]


def test_ota_op_ports_are_the_sizing_result():
    ports = _sizing()["ports"]
    assert _deck_numbers("ota_op.sp", r"^let vx_ends\[\d\] = (\S+)$") == ports["vx_range"]
    assert _deck_numbers("ota_op.sp", r"^Vcmo\s+vcmo 0 dc (\S+)$") == [ports["vcmo"]]


def test_ota_ac_load_is_the_sizing_result():
    tt = _sizing()["predictions"]["tt"]
    loads = _deck_numbers("ota_ac.sp", r"^Cload[pn]\s+out[pn] 0 (\S+)p$")
    assert loads == [round(tt["load_pf"], 3)] * 2
    assert _deck_numbers("ota_ac.sp", r"^let beta = (\S+)$") == [round(tt["beta"], 4)]
    assert _deck_numbers("ota_ac.sp", r"^Vx\s+vx\s+0 dc (\S+)$") == \
        [max(_sizing()["ports"]["vx_range"])]


def test_ota_op_probes_every_instance():
    text = (BENCHES / "ota_op.sp").read_text()
    probed = set()
    for kind in ("pfets", "nfets"):
        names = re.search(rf"^set {kind} = \( (.*) \)$", text, flags=re.MULTILINE).group(1)
        probed |= {(name, kind[0]) for name in names.split()}
    placed = {(name, ota.TYPES[role][0]) for name, role in ROLES.items()}
    assert probed == placed


# ==================================================================
# DC gain against a second simulation
# ==================================================================
def test_dc_gain_against_ac_at_tt(dc_gain_tt):
    row = dc_gain_tt
    # the servo slope and the AC ratio at the same operating point
    assert abs(row["gain_top_zero_db"] - row["ac_gain_db"]) < 1.0
    assert row["gain_db"] == min(value for name, value in row.items()
                                 if name.startswith("gain_") and name != "gain_db")


def _echoed(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", output, flags=re.MULTILINE)}


def test_dc_gain_picks_in_both_orders(tmp_path, dc_gain_tt):
    # the same deck with the V_X ends swapped must give the same least and greatest
    deck = (BENCHES / "dc_gain.sp").read_text()
    swapped = (deck.replace("let vx_ends[0] = 0.19", "let vx_ends[0] = SWAP")
                   .replace("let vx_ends[1] = -0.01", "let vx_ends[1] = 0.19")
                   .replace("let vx_ends[0] = SWAP", "let vx_ends[0] = -0.01"))
    assert swapped != deck
    figures = _kit_run(swapped, tmp_path / "swapped", "tt", 1.8, 27)
    reference = dc_gain_tt

    assert figures["gain_db"] == pytest.approx(reference["gain_db"], abs=2e-3)
    assert figures["supply_ua"] == pytest.approx(reference["supply_ua"], abs=2e-3)
    assert figures["supply_top_ua"] == pytest.approx(reference["supply_bottom_ua"], abs=2e-3)
    assert figures["gain_top_high_db"] == pytest.approx(reference["gain_bottom_high_db"],
                                                        abs=2e-3)
    assert reference["supply_top_ua"] != reference["supply_bottom_ua"]


def _kit_run(deck, folder, corner, vdd, temp):
    title, body = deck.split("\n", 1)
    text = (f"{title}\n.lib {spice.kit_library()} {corner}\n.param vdd={vdd}\n"
            f".temp {temp}\n.include {SCHEMATIC}\n{body}")
    return _echoed(spice.run(text, folder))


def test_ota_op_least_margin_in_both_orders(tmp_path, margins_low_supply):
    row = margins_low_supply["tt"]
    margins = {name: value for name, value in row.items()
               if name.startswith("margin_") and name != "margin_least_mv"}
    assert row["margin_least_mv"] == pytest.approx(min(margins.values()), abs=1e-3)

    # the least search visits the nfets first in this copy
    deck = (BENCHES / "ota_op.sp").read_text()
    loop = "let least = 1e3\nforeach name $pfets $nfets"
    assert loop in deck
    reordered = _kit_run(deck.replace(loop, "let least = 1e3\nforeach name $nfets $pfets"),
                         tmp_path / "reordered", "tt", 1.62, 27)
    assert reordered["margin_least_mv"] == pytest.approx(row["margin_least_mv"], abs=2e-3)
    first_nfet = reordered["margin_sinkn_mv"]
    assert first_nfet > reordered["margin_least_mv"]
    # each side's cascode takes its least at the opposite swing end
    for left, right in (("ncasn", "ncasp"), ("pcasn", "pcasp")):
        assert row[f"margin_{left}_mv"] == pytest.approx(row[f"margin_{right}_mv"], abs=0.5)


# ==================================================================
# Loop bandwidth against the sizing's gm
# ==================================================================
def test_loop_bandwidth_against_hand_at_tt():
    figures = simulate("ota_ac", "--corner", "tt")
    tt = _sizing()["predictions"]["tt"]
    tail = _sizing()["ota"]["tail_ua"] * 1e-6
    # beta gm / (2 pi C_L), gm of one pair device at half the tail current
    gm = tt["gm_id"] * tail / 2.0
    hand = tt["beta"] * gm / (2.0 * math.pi * tt["load_pf"] * 1e-12) / 1e6
    assert figures["tt"]["loop_ugf_mhz"] == pytest.approx(hand, rel=0.1)
    assert figures["tt"]["ugf_mhz"] * tt["beta"] == pytest.approx(
        figures["tt"]["loop_ugf_mhz"], rel=0.05)


# ==================================================================
# Offset against Pelgrom
# ==================================================================
def test_offset_sigma_against_pelgrom_at_tt():
    simulate("offset", "--corner", "tt", "--samples", "40")
    rows = [row for row in row_values("offset") if row["row"] == "offset_sigma"]
    assert len(rows) == 1 and rows[0]["netlist"] == "schematic", rows
    sampled = float(rows[0]["value"])
    predicted = _sizing()["predictions"]["tt"]["offset_sigma_mv"]
    assert 0.5 <= sampled / predicted <= 2.0, (sampled, predicted)


# ==================================================================
# Saturation against the sizing's check
# ==================================================================
def test_saturation_against_sizing_at_lowest_supply(margins_low_supply):
    # both ends of V_X and of the swing, at each corner's process and temperature
    figures = margins_low_supply
    predicted = _sizing()["corner_margins_mv"]
    assert set(figures) == set(CORNERS)
    for corner, row in figures.items():
        margins = {name[len("margin_"):-len("_mv")]: value for name, value in row.items()
                   if name.startswith("margin_") and name != "margin_least_mv"}
        assert len(margins) == sum(len(rows) for rows in otacell.INSTANCES.values())
        for instance, simulated in margins.items():
            expected = predicted[corner][ROLES[instance]]
            assert expected > 0.0, (corner, instance)
            assert simulated > 0.0, (corner, instance, simulated)
            # the bias-structure node model tracks the simulation
            assert abs(simulated - expected) < 25.0, (corner, instance, simulated, expected)
