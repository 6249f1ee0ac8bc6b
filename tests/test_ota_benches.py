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
NO_FIGURE = "no line 'name = number' was printed"
# signoff sim cuts a long figure line; the rest stands in the run's log
MORE = re.compile(r",? and (\d+) more$")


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
    # a run without figures leaves a stretch row unmeasured and signoff sim still exits 0
    assert NO_FIGURE not in done.stdout, done.stdout
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        row = figures.setdefault(match.group(2), {})
        text = match.group(3)
        more = MORE.search(text)
        pairs = MORE.sub("", text).split(", ")
        if more:
            # the last pair before the cut may itself be cut, so it is read again
            pairs = pairs[:-1]
        for pair in pairs:
            name, value = pair.split("=", 1)
            row[name] = _value(value)
        if more:
            logged = _logged(bench, match.group(2))
            assert set(row) <= set(logged), (row, logged)
            assert len(logged) - len(row) >= int(more.group(1)), (line, logged)
            row.update(logged)
    assert figures, f"signoff sim printed no figure of {bench}:\n{done.stdout}"
    return figures


def _logged(bench, corner):
    """Every figure a run's log holds, for a corner run once by signoff sim."""
    folder = ROOT / "build" / "signoff" / f"cp_integrator.sim.{bench}" / "spec" / bench
    runs = [path for path in folder.iterdir()
            if path.name == corner or path.name.startswith(f"{corner}_")]
    assert len(runs) == 1, (corner, runs)
    text = (runs[0] / "run.log").read_text()
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE)}


@pytest.fixture(scope="module")
def dc_gain_tt():
    return simulate("dc_gain", "--corner", "tt")["tt"]


@pytest.fixture(scope="module")
def margins_low_supply():
    return simulate("ota_op", "--at", "vdd=1.62")


@pytest.fixture(scope="module")
def ota_ac_tt():
    return simulate("ota_ac", "--corner", "tt")


@pytest.fixture(scope="module")
def offset_samples():
    return simulate("offset", "--corner", "tt", "--samples", "40")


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
    top, bottom = (f"{value:g}" for value in _sizing()["ports"]["vx_range"])
    swapped = (deck.replace(f"let vx_ends[0] = {top}\n", "let vx_ends[0] = SWAP\n")
                   .replace(f"let vx_ends[1] = {bottom}\n", f"let vx_ends[1] = {top}\n")
                   .replace("let vx_ends[0] = SWAP\n", f"let vx_ends[0] = {bottom}\n"))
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

    # The least search visits the nfets first in this copy, last one first, so
    # that the first device it meets is a diode and not the least.
    deck = (BENCHES / "ota_op.sp").read_text()
    loop = "let least = 1e3\nforeach name $pfets $nfets"
    assert loop in deck
    nfets = re.search(r"^set nfets = \( (.*) \)$", deck, flags=re.MULTILINE)
    names = nfets.group(1).split()
    reordered_deck = deck.replace(loop, "let least = 1e3\nforeach name $nfets $pfets")
    reordered_deck = reordered_deck.replace(nfets.group(0),
                                            f"set nfets = ( {' '.join(names[::-1])} )")
    reordered = _kit_run(reordered_deck, tmp_path / "reordered", "tt", 1.62, 27)
    assert reordered["margin_least_mv"] == pytest.approx(row["margin_least_mv"], abs=2e-3)
    first_nfet = reordered[f"margin_{names[-1]}_mv"]
    assert first_nfet > reordered["margin_least_mv"]
    # each side's cascode takes its least at the opposite swing end
    for left, right in (("ncasn", "ncasp"), ("pcasn", "pcasp")):
        assert row[f"margin_{left}_mv"] == pytest.approx(row[f"margin_{right}_mv"], abs=0.5)


# ==================================================================
# Loop bandwidth against the sizing's gm
# ==================================================================
def test_loop_bandwidth_against_hand_at_tt(ota_ac_tt):
    figures = ota_ac_tt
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
def test_offset_sigma_against_pelgrom_at_tt(offset_samples):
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


# ==================================================================
# Loop checks
# ==================================================================
OTA_DECKS = ("dc_gain", "offset", "ota_ac", "ota_op")
CHECKS = ("output common mode misses vcmo", "cmfb sits", "servo input",
          "differential output misses its target")

# Above every corner's supply, where the outputs cannot go. At 1.75 V the
# bench loop still closes at tt with the outputs in triode.
VCMO_OUT_OF_REACH = "2.2"

# The servo then moves the output by about 50 mV, short of the 0.3 V targets.
SHORT_BOUND = "1e-5"

OPEN_CONFIG = """\
include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["ota"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name   = "ota"
layout = ""
"""


def _loop_checks(text):
    """Each loop check block of a deck, as its stripped lines."""
    lines = [line.strip() for line in text.splitlines()]
    blocks = []
    for start, line in enumerate(lines):
        if line != "* loop check":
            continue
        block, ends = [], 0
        for line in lines[start:]:
            block.append(line)
            ends += line == "end"
            if ends == 4:
                break
        blocks.append(block)
    return blocks


def test_loop_check_is_one_text_in_every_deck():
    reference = _loop_checks((BENCHES / "offset.sp").read_text())[0]
    said = [line for line in reference if line.startswith("echo loop open: ")]
    assert [next(name for name in CHECKS if name in line) for line in said] == list(CHECKS)
    for deck in OTA_DECKS:
        text = (BENCHES / f"{deck}.sp").read_text()
        blocks = _loop_checks(text)
        assert blocks and all(block == reference for block in blocks), deck

        # the check reads the node that the bounded servo drives
        driven = re.search(r"^Bservo\s+(\w+)\s+0 V = v\(bound\) \* tanh\(", text,
                           flags=re.MULTILINE).group(1)
        assert re.findall(r"^set servo = (\w+)$", text, flags=re.MULTILINE) == [driven]

        # a check follows every operating point
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        analyses = [index for index, line in enumerate(lines)
                    if line == "op" or line.startswith("dc ")]
        assert analyses, deck
        for index in analyses:
            assert lines[index + 1] == "* loop check", (deck, lines[index])


def _figure_names(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    names = re.findall(r"^\s*echo (\S+) = ", text, flags=re.MULTILINE)
    names += re.findall(r"^\s*meas \w+ (\w+) ", text, flags=re.MULTILINE)
    devices = []
    for kind in ("pfets", "nfets"):
        listed = re.search(rf"^set {kind} = \( (.*) \)$", text, flags=re.MULTILINE)
        devices += listed.group(1).split() if listed else []
    expanded = set()
    for name in names:
        if "{$name}" in name:
            expanded |= {name.replace("{$name}", device) for device in devices}
        else:
            expanded.add(name)
    return expanded


def test_committed_decks_print_every_figure(dc_gain_tt, offset_samples, ota_ac_tt,
                                            margins_low_supply):
    runs = {"dc_gain": {"tt": dc_gain_tt}, "offset": offset_samples,
            "ota_ac": ota_ac_tt, "ota_op": margins_low_supply}
    for deck, corners in runs.items():
        assert corners, deck
        for corner, row in corners.items():
            assert set(row) == _figure_names(deck), (deck, corner)


def _open_copy(deck, pattern, value):
    text, count = re.subn(pattern, rf"\g<1>{value}", (BENCHES / f"{deck}.sp").read_text(),
                          flags=re.MULTILINE)
    assert count == 1, (deck, pattern)
    return text


@pytest.fixture(scope="module")
def open_loops(tmp_path_factory):
    """signoff sim output and run logs of the deck copies whose loops cannot close."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make netlists builds it"
    folder = tmp_path_factory.mktemp("loop_open")
    copies = {deck: _open_copy(deck, r"^(Vcmo\s+vcmo 0 dc )\S+$", VCMO_OUT_OF_REACH)
              for deck in OTA_DECKS}
    copies["servo_bound"] = _open_copy("ota_op", r"^(Vbound\s+bound\s+0 dc )\S+$",
                                       SHORT_BOUND)

    config = OPEN_CONFIG
    for bench, text in copies.items():
        (folder / f"{bench}.sp").write_text(text)
        config += f'\n[[bench]]\nname = "{bench}"\ndeck = "{folder / bench}.sp"\n'
    (folder / "loop_open.toml").write_text(config)

    # two mismatch samples, so that the offset_sigma row is judged
    options = {bench: ["--corner", "tt"] for bench in copies}
    options["offset"] += ["--samples", "2"]
    results = {}
    for bench, extra in options.items():
        command = ["signoff", "sim", str(folder / "loop_open.toml"), bench, "--schematic",
                   *extra]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        runs = ROOT / "build" / "signoff" / f"loop_open.sim.{bench}" / "spec" / bench
        logs = [path.read_text() for path in sorted(runs.glob("*/run.log"))]
        results[bench] = (done, logs)
    return results


def _says(logs):
    return [re.findall(r"^loop open: .*$", log, flags=re.MULTILINE) for log in logs]


@pytest.mark.parametrize("deck", OTA_DECKS)
def test_common_mode_out_of_reach_prints_no_figure(open_loops, deck):
    done, logs = open_loops[deck]
    output = done.stdout + done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE_LINE.match(line)], output
    assert f"{deck} tt" in output and NO_FIGURE in output, output
    assert len(logs) == (2 if deck == "offset" else 1), output
    for said in _says(logs):
        assert len(said) == 1, said
        assert said[0].startswith(f"loop open: output common mode misses vcmo "
                                  f"{VCMO_OUT_OF_REACH} V by "), said
        assert " at vx " in said[0] and " and target " in said[0], said


@pytest.mark.parametrize("deck, row", [("dc_gain", "dc_gain"), ("offset", "offset_sigma")])
def test_common_mode_out_of_reach_fails_the_row(open_loops, deck, row):
    done, _ = open_loops[deck]
    assert done.returncode == 1, done.stdout + done.stderr
    assert re.search(rf"^row {row}, not measured: ", done.stdout, flags=re.MULTILINE), \
        done.stdout


def test_short_servo_bound_prints_no_figure(open_loops):
    done, logs = open_loops["servo_bound"]
    output = done.stdout + done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE_LINE.match(line)], output
    assert NO_FIGURE in output, output
    said = _says(logs)
    assert len(said) == 1 and len(said[0]) == 1, said
    reached = re.match(r"^loop open: servo input (\S+) V reaches 90 % of its bound (\S+) V "
                       r"at vx ", said[0][0])
    assert reached, said
    assert float(reached.group(2)) == float(SHORT_BOUND)
    assert float(reached.group(1)) >= 0.9 * float(SHORT_BOUND)


# ==================================================================
# Common-mode reference against the sizing
# ==================================================================
@pytest.fixture(scope="module")
def common_mode_tt():
    return simulate("ota_op", "--corner", "tt")["tt"]


def _predicted_point(condition, vx):
    points = _sizing()["common_mode"]["points"]
    found = [row for row in points if row["condition"] == condition
             and abs(row["vx"] - vx) < 1e-9]
    assert len(found) == 1, (condition, vx)
    return found[0]


def test_common_mode_error_against_sizing_at_tt(common_mode_tt):
    # the bench loop holds the output common mode at vcmo, so cmfb - cmref is the
    # error the SC-CMFB would leave; both V_X ends against the prediction
    top, bottom = _sizing()["ports"]["vx_range"]
    for end, vx in (("top", top), ("bottom", bottom)):
        predicted = _predicted_point("tt", vx)
        simulated = common_mode_tt[f"cm_error_{end}_mv"]
        assert abs(simulated - predicted["error_mv"]) < 3.0, (end, simulated, predicted)
        assert common_mode_tt[f"cmref_{end}_v"] == pytest.approx(predicted["cmref"], abs=0.02)
        assert common_mode_tt[f"cmfb_{end}_v"] - common_mode_tt[f"cmref_{end}_v"] == \
            pytest.approx(simulated * 1e-3, abs=1e-6)


def test_control_node_gates_against_sizing_at_tt(common_mode_tt):
    predicted = _sizing()["common_mode"]["corners"]["tt"]["control_gates_pf"] * 1e3
    simulated = common_mode_tt["control_cgg_ff"]
    assert simulated == pytest.approx(predicted, rel=0.10), (simulated, predicted)
