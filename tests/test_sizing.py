# ------------------------------------------------------------------
# test_sizing.py  sizing of the CP integrator on the device tables
# ------------------------------------------------------------------
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icefloe import behaviour, ota, sizing, sizingreport

ROOT   = Path(__file__).resolve().parent.parent
SPEC   = ROOT / "specs" / "cp_integrator.toml"
TABLES = ROOT / "build" / "tables"
REPORT = ROOT / "design" / "cp_integrator.sizing.md"
SIZE   = ROOT / "build" / "size" / "cp_integrator.json"


# ==================================================================
# Current
# ==================================================================
def test_current_covers_every_corner(sized):
    _, _, _, result = sized
    for name, need in result["currents"].items():
        assert result["state"].tail >= need, f"{name} needs {need * 1e6:.2f} uA"
    for name, need in result["conventional"]["currents"].items():
        assert result["conventional"]["tail"] >= need, f"conventional {name}"


def test_current_against_hand(sized):
    # equation 21 at the split the sizing found, without the switch pole
    spec, _, _, result = sized
    row = result["predictions"]["tt"]
    t_lin = sizing.integration_time(spec) * (1.0 - row["slewing_fraction"])
    hand = row["count"] * row["vov_mv"] * 1e-3 * row["load_pf"] * 1e-12 / (row["beta"] * t_lin)
    assert hand <= row["required_ua"] * 1e-6 <= 1.15 * hand


def test_cp_needs_less_than_conventional(sized):
    _, _, _, result = sized
    assert result["state"].tail < result["conventional"]["tail"]


# ==================================================================
# Saturation and headroom
# ==================================================================
def test_saturated_everywhere(sized):
    _, _, _, result = sized
    worst = min(result["saturation"], key=lambda row: row["margin"])
    assert worst["margin"] >= 0.0, worst
    box_rows = [row for row in result["saturation"] if "threshold" in row]
    corner_rows = [row for row in result["saturation"] if "corner" in row]
    assert {(row["threshold"], row["overdrive"]) for row in box_rows} == set(ota.BOX_SIGNS)
    assert {row["role"] for row in box_rows} == set(ota.COUNTS)
    assert {row["corner"] for row in corner_rows} == set(sized[0].corners)


def _box_margins(spec, typical, vx, vout):
    return [ota.margins(*ota.box_point(typical, spec.tol_threshold, spec.tol_overdrive, *signs),
                        spec.supply_min, vx, vout) for signs in ota.BOX_SIGNS]


def test_headroom_edge(sized):
    spec, tables, _, result = sized
    typical = sizing.typical_points(tables, spec, result["devices"])
    x_low, x_high, out_low, out_high = sizing.box_ranges(spec, typical)
    vout = result["vcmo"]

    inside = _box_margins(spec, typical, x_high - 1e-3, vout)
    outside = _box_margins(spec, typical, x_high + 1e-3, vout)
    assert min(row["tail"] for row in inside) > 0.0
    assert min(row["tail"] for row in outside) < 0.0

    inside = _box_margins(spec, typical, 0.0, out_high - 1e-3)
    outside = _box_margins(spec, typical, 0.0, out_high + 1e-3)
    assert min(row["pcas"] for row in inside) > 0.0
    assert min(row["pcas"] for row in outside) < 0.0


def test_box_moves_overdrive_by_its_magnitude():
    typical = {"pair": {"vth": 1.0, "vov": -0.05, "vdsat": 0.08}}
    vgs, saturation = ota.box_point(typical, 0.3, 0.2, +1, +1)
    assert vgs["pair"] == pytest.approx(1.3 - 0.05 + 0.01, abs=1e-12)
    assert saturation["pair"] == pytest.approx(0.096, abs=1e-12)
    vgs, _ = ota.box_point(typical, 0.3, 0.2, -1, -1)
    assert vgs["pair"] == pytest.approx(0.7 - 0.06, abs=1e-12)


# ==================================================================
# Noise and capacitors
# ==================================================================
def test_flicker_share_at_hottest(sized):
    spec, tables, _, result = sized
    hot = sizing.flow._hot_corners(spec)
    assert all(corner.temp == 125.0 for corner in hot)
    flicker, _ = sizing.flow._flicker(tables, spec, result["devices"], hot)
    assert 0.0 < flicker <= sizing.FLICKER_SHARE * spec.noise_target


def test_kt_over_c_by_hand(sized):
    # 4 kT/C over OSR at 125 C and 1 pF: 4 x 1.380649e-23 x 398.15 / 1e-12 / 128
    spec = sized[0]
    value = sizing.thermal_inband(spec, 125.0, 1e-12, 0.0, 1.0, 0.0, 1.0, 1.0)
    assert value == pytest.approx(13.1067e-6, rel=1e-3)


def test_sampling_capacitor_against_hand(sized):
    # Noise power is (4 kT/Cs + (shunt/signal)^2 X beta/(4 C_L))/OSR. With the
    # network's ratios frozen at the chosen size, Cs is solved by hand from
    # the room that the 1/f part leaves in 0.8 x 20 uV.
    spec, tables, unit, result = sized
    flicker, _ = sizing.flow._flicker(tables, spec, result["devices"],
                                      sizing.flow._hot_corners(spec))
    room = (sizing.NOISE_SHARE * spec.noise_target) ** 2 - flicker ** 2
    kt = sizing.thermal_voltage(spec.temp_max)
    worst = 0.0
    for corner in sizing.flow._hot_corners(spec):
        points = sizing.corner_points(tables, corner, result["devices"])
        _, net = sizing.flow._thermal(tables, spec, corner, result["state"], unit, result["devices"],
                                 points, result["cs2_bottom_at_series"])
        white_times_gm, _ = sizing.ota_noise(tables, corner.process, corner.temp,
                                             result["devices"], points)
        amplifier = (net.shunt / (net.cs / 2.0)) ** 2 * white_times_gm * net.beta \
            / (4.0 * net.cload)
        worst = max(worst, 4.0 * kt / (spec.osr * room - amplifier))
    chosen = 2 * result["state"].cs_half * sizing.unit_capacitance(unit, "low")
    assert worst <= chosen <= 1.2 * worst

    # kT/C alone would need less
    alone = 4.0 * kt / (spec.osr * room)
    assert alone < chosen


def test_noise_prediction_within_budget(sized):
    spec, _, _, result = sized
    for name, row in result["predictions"].items():
        assert row["noise_uvrms"] <= sizing.NOISE_SHARE * spec.noise_target * 1e6 * 1.0001, name


# ==================================================================
# Windows and common mode
# ==================================================================
def test_windows_inside(sized):
    _, _, _, result = sized
    for check in result["windows"]:
        assert sizing.inside(check), check


EDGES = [
    # edge, check, input common mode that moves V_X, side of the edge that is inside
    ("top",            "vcmi",                         None,           -1),
    ("driven floor",   "vcmi",                         None,           +1),
    ("junction floor", "V_X switch node at input common mode {cm:.3f} V", "input_cm_max", +1),
    ("OTA input top",  "V_X OTA input range at input common mode {cm:.3f} V", "input_cm_min",
     -1),
]


@pytest.mark.parametrize("edge, name, end, inward", EDGES, ids=[edge[0] for edge in EDGES])
def test_window_edge_cases(sized, edge, name, end, inward):
    spec, _, _, result = sized
    floor = result["floor"]
    x_low, x_high = result["x_range"]
    vref_cm = result["state"].vref_cm
    limit = {"top": sizing.WINDOW_TOP, "driven floor": sizing.DRIVEN_FLOOR,
             "junction floor": floor, "OTA input top": x_high}[edge]
    for shift, expected in ((2e-3, True), (-2e-3, False)):
        value = limit + inward * shift
        if end is None:
            vcmi = value
        else:
            vin_cm = getattr(spec, end)
            vcmi = (value - vref_cm) / 2.0 + vin_cm
            name = name.format(cm=vin_cm)
        checks = sizing.window_checks(spec, vref_cm, vcmi, floor, x_low, x_high)
        check = next(check for check in checks if check[0] == name)
        assert check[1] == pytest.approx(value, abs=1e-9)
        assert sizing.inside(check) is expected, (edge, shift)


# edge, check, side of the edge that is inside
VX_EDGES = [
    ("V_X top",             "V_X OTA input range", -1),
    ("switched-node floor", "V_X switch node",     +1),
    ("0.5 V ceiling",       "V_X switch node",     -1),
]
VX_CASES = [(edge, check, inward, end) for edge, check, inward in VX_EDGES
            for end in ("input_cm_min", "input_cm_max")]


@pytest.mark.parametrize("edge, check_name, inward, end", VX_CASES,
                         ids=[f"{case[0]}-{case[3]}" for case in VX_CASES])
def test_vx_edges_two_millivolts_each_side(sized, edge, check_name, inward, end):
    spec, _, _, result = sized
    floor = result["floor"]
    x_low, x_high = result["x_range"]
    vref_cm = result["state"].vref_cm
    vin_cm = getattr(spec, end)
    limit = {"V_X top": x_high, "switched-node floor": floor,
             "0.5 V ceiling": sizing.WINDOW_TOP}[edge]
    name = f"{check_name} at input common mode {vin_cm:.3f} V"

    for shift in (2e-3, -2e-3):
        # vcmi that puts this end's V_X the given distance inside the edge
        value = limit + inward * shift
        vcmi = (value - vref_cm) / 2.0 + vin_cm
        checks = sizing.window_checks(spec, vref_cm, vcmi, floor, x_low, x_high)
        check = next(check for check in checks if check.name == name)
        assert check.value == pytest.approx(value, abs=1e-9)
        if shift > 0:
            assert sizing.window_refusal(check) is None
        else:
            with pytest.raises(sizing.SizingError, match=re.escape(f"past the {edge} at")):
                sizing.refuse_outside([check])
            assert name in sizing.window_refusal(check)


def test_refusal_picks_the_edge_that_is_crossed():
    below = sizing.Window("node", -0.0031, 0.0, 0.5, "low edge", "high edge")
    above = sizing.Window("node", 0.5031, 0.0, 0.5, "low edge", "high edge")
    assert "past the low edge at 0.0000 V" in sizing.window_refusal(below)
    assert "past the high edge at 0.5000 V" in sizing.window_refusal(above)
    with pytest.raises(sizing.SizingError, match="node at -0.0031 V lies 3.1 mV"):
        sizing.refuse_outside([sizing.Window("inner", 0.25, 0.0, 0.5), below, above])


def test_window_tolerance_of_one_millivolt():
    assert sizing.inside(("node", 0.5009, 0.0, 0.5))
    assert not sizing.inside(("node", 0.5011, 0.0, 0.5))
    assert sizing.inside(("node", 0.30 - 0.20, 0.1, 0.5))


def test_infeasible_window_is_named():
    from standin import Spec
    spec = Spec()
    spec.reference, spec.input_cm_min, spec.input_cm_max = 0.2, 0.2, 0.7
    with pytest.raises(sizing.SizingError, match=r"headroom: .* mV past the .* for every"):
        sizing.solve_headroom(spec, -0.05, -0.2, 0.25)


@pytest.mark.parametrize("end", ["input_cm_min", "input_cm_max"])
def test_common_mode_against_behaviour(sized, end):
    spec, _, _, result = sized
    state = result["state"]
    vin_cm = getattr(spec, end)
    network = behaviour.Network(kind="cp", cs=1e-12, k=spec.coefficient, vcmi=state.vcmi,
                                vref_cm=state.vref_cm, vref=spec.reference)
    modelled = behaviour.common_mode(network, vin_cm)
    assert modelled == pytest.approx(sizing.common_mode_x(state.vref_cm, state.vcmi, vin_cm),
                                     abs=1e-6)


# ==================================================================
# Report and command
# ==================================================================
def test_committed_report_is_current(sized):
    # the build's result, which the sized fixture has held to its sources
    spec, _, unit, result = sized
    data = json.loads(SIZE.read_text())
    assert REPORT.read_text() == sizingreport.to_markdown(data, spec), \
        "design/cp_integrator.sizing.md differs from the build's sizing; run make size"
    assert data == json.loads(json.dumps(sizingreport.to_json(result, spec, unit))), \
        "the build's JSON and its kept result differ; run make size"


def test_infeasible_specification_writes_nothing(tmp_path):
    text = SPEC.read_text()
    text, count = re.subn(r'target\s*=\s*"20 uV"', 'target    = "2 uV"', text)
    assert count == 1
    spec = tmp_path / "tight.toml"
    spec.write_text(text)
    out = tmp_path / "size"
    report = tmp_path / "report.md"
    done = subprocess.run([sys.executable, "-m", "icefloe", "size", "--spec", str(spec),
                           "--cells", str(ROOT / "specs" / "cells.toml"), "--tables", str(TABLES),
                           "--out", str(out), "--report", str(report)],
                          capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert done.returncode == 1, done.stderr
    assert "noise" in done.stderr
    assert not out.exists() and not report.exists()


def test_table_one_command():
    done = subprocess.run([sys.executable, "-m", "icefloe", "table1"], capture_output=True,
                          text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.strip().endswith("%")]
    assert [row.split()[0] for row in rows] == ["350mV", "250mV", "150mV"]


# ==================================================================
# Load, settling count and switch pole
# ==================================================================
def test_load_counts_every_part(sized):
    _, _, _, result = sized
    for name, row in result["predictions"].items():
        parts = row["load_parts_pf"]
        assert set(parts) == {"next stage", "cmfb", "ci bottom plate", "switches", "ota drains"}
        assert all(value > 0.0 for value in parts.values()), name
        assert row["load_pf"] > sum(parts.values()), name


def test_settling_count_starts_from_overdrive(sized):
    spec, _, _, result = sized
    for name, row in result["predictions"].items():
        bare = math.log(row["vov_mv"] * 1e-3 / (row["beta"] * spec.settling_error
                                                * spec.coefficient * spec.largest_step))
        assert row["count"] == pytest.approx(bare + sizing.SETTLE_MARGIN, rel=1e-9), name
        assert row["count"] > math.log(1.0 / spec.settling_error), name


@pytest.mark.parametrize("corner_name", ["tt", "ss_1v62_125c", "sf_1v62_m40c"])
def test_switch_pole_uses_worst_node(sized, corner_name):
    spec, tables, _, result = sized
    state = result["state"]
    corner = next(corner for corner in sizing.signoff_corners(spec) if corner.name == corner_name)
    vx_ends = sizing.flow._vx_ends(spec, state)
    pins = (state.vref_cm - spec.reference, state.vref_cm + spec.reference)
    used = result["predictions"][corner_name]["switch_ohm"]
    for pin in pins:
        for vx in vx_ends:
            path = sum(sizing.switch_resistance(tables, corner, state.switch, node)
                       for node in (pin, 0.5 * (pin + vx), vx))
            assert path <= used * (1 + 1e-9), (pin, vx)


# ==================================================================
# Worst over corners, in either order
# ==================================================================
def test_worst_corner_picks_do_not_depend_on_order(sized):
    spec, tables, _, result = sized
    devices = result["devices"]
    hot = sizing.flow._hot_corners(spec)
    forward, _ = sizing.flow._flicker(tables, spec, devices, hot)
    backward, _ = sizing.flow._flicker(tables, spec, devices, hot[::-1])
    singles = [sizing.flow._flicker(tables, spec, devices, [corner])[0] for corner in hot]
    assert forward == backward == max(singles)
    assert len(set(singles)) == len(singles)

    corners = sizing.signoff_corners(spec)
    forward = sizing.flow._offset_parts(tables, spec, devices, corners)[0]
    backward = sizing.flow._offset_parts(tables, spec, devices, corners[::-1])[0]
    singles = [sizing.flow._offset_parts(tables, spec, devices, [corner])[0] for corner in corners]
    assert forward == backward == max(singles)


def test_box_ranges_are_the_common_part(sized):
    spec, tables, _, result = sized
    typical = sizing.typical_points(tables, spec, result["devices"])
    x_low, x_high, out_low, out_high = sizing.box_ranges(spec, typical)
    for signs in ota.BOX_SIGNS:
        vgs, saturation = ota.box_point(typical, spec.tol_threshold, spec.tol_overdrive, *signs)
        low, high = ota.input_range(vgs, saturation, spec.supply_min)
        assert low <= x_low and x_high <= high
        low, high = ota.output_range(vgs, saturation, spec.supply_min)
        assert low <= out_low and out_high <= high


# ==================================================================
# DC gain
# ==================================================================
def _side(gds_source):
    return {"pair":   {"gm": 100e-6, "gds": 0.2e-6},
            "sink":   {"gm": 120e-6, "gds": 0.3e-6},
            "ncas":   {"gm": 90e-6,  "gmb": 10e-6, "gds": 1.0e-6},
            "pcas":   {"gm": 95e-6,  "gmb": 5e-6,  "gds": 2.0e-6},
            "source": {"gm": 80e-6,  "gds": gds_source}}


def test_dc_gain_by_hand():
    # down: 1e-6 x 0.5e-6 / 100e-6 = 5e-9, up: 2e-6 x 0.5e-6 / 100e-6 = 10e-9,
    # so gm/g_out = 100e-6 / 15e-9 = 6667 (76.5 dB)
    side = _side(0.5e-6)
    assert ota.output_conductance(side) == pytest.approx(15e-9, rel=1e-12, abs=0.0)
    assert ota.dc_gain(side, side) == pytest.approx(100e-6 / 15e-9, rel=1e-12)


def test_dc_gain_averages_both_sides_in_either_order():
    low, high = _side(0.5e-6), _side(1.5e-6)
    # the second side's up conductance is 30e-9, so the mean output conductance is 25e-9
    assert ota.dc_gain(low, high) == ota.dc_gain(high, low)
    assert ota.dc_gain(low, high) == pytest.approx(100e-6 / 25e-9, rel=1e-12)


def test_dc_gain_prediction_is_the_least(sized):
    spec, tables, _, result = sized
    corner = sizing.signoff_corners(spec)[0]
    least = sizing.dc_gain_least(tables, spec, corner, result["state"], result["devices"],
                                 result["vcmo"])
    for vx in sizing.flow._vx_ends(spec, result["state"]):
        middle = sizing.biased_points(tables, corner, result["devices"], vx, result["vcmo"])
        assert least <= ota.dc_gain(middle, middle) * (1 + 1e-12)
    assert 20 * math.log10(least) == pytest.approx(result["predictions"]["tt"]["dc_gain_db"],
                                                   abs=1e-9)


def test_output_window_with_the_common_mode_error(sized):
    # both swing ends with the predicted error, 2 mV inside and 2 mV past each cascode edge
    _, _, _, result = sized
    plan = result["common_mode"]
    low, high = plan["out_range"]
    down, up, residual = plan["down"], plan["up"], plan["residual"]
    swing = 0.15
    for vcmo, fails in ((low + swing + down + residual + 2e-3, None),
                        (low + swing + down + residual - 2e-3, "below the NMOS cascode edge"),
                        (high - swing - up - residual - 2e-3, None),
                        (high - swing - up - residual + 2e-3, "above the PMOS cascode edge")):
        rows = sizing.commonmode.window_rows(vcmo, swing, down, up, residual, low, high)
        if fails is None:
            sizing.commonmode.refuse_window(rows)
        else:
            with pytest.raises(sizing.SizingError, match=f"output window: .*{fails}"):
                sizing.commonmode.refuse_window(rows)
    # the chosen vcmo keeps both ends inside
    sizing.commonmode.refuse_window(plan["window"])
    assert plan["vcmo"] >= plan["window_vcmo"]


def test_next_stage_charge_by_hand(sized):
    # 0.4 pF times 0.15 V, the largest output a side
    spec = sized[0]
    assert sizing.next_stage_charge(spec) == pytest.approx(60e-15, rel=1e-12, abs=0.0)


# ==================================================================
# Corner margins beside the ota_op testbench
# ==================================================================
def _margin_rows(spec, state, margins):
    ends = sizing.flow._vx_ends(spec, state)
    rows = [{"threshold": 1, "overdrive": 1, "vx": ends[0], "vout": 0.9, "role": "tail",
             "margin": -1.0}]
    for corner in sizing.signoff_corners(spec):
        for vx, margin in zip(ends, margins):
            rows.append({"corner": corner.process, "temp": corner.temp, "vx": vx,
                         "vout": 0.9, "role": "tail", "margin": margin})
        # another temperature and a V_X inside the range are not ota_op points
        rows.append({"corner": corner.process, "temp": corner.temp + 1.0, "vx": ends[0],
                     "vout": 0.9, "role": "tail", "margin": 0.002})
        rows.append({"corner": corner.process, "temp": corner.temp, "vx": sum(ends) / 2,
                     "vout": 0.9, "role": "tail", "margin": 0.001})
    return rows


@pytest.mark.parametrize("margins", [(0.10, 0.05), (0.05, 0.10)])
def test_corner_margins_take_the_least_in_either_order(sized, margins):
    spec, _, _, result = sized
    least = sizing.corner_margins(spec, result["state"],
                                  _margin_rows(spec, result["state"], margins))
    assert set(least) == {corner.name for corner in sizing.signoff_corners(spec)}
    for roles in least.values():
        assert roles == {"tail": 0.05}


def test_corner_margins_refuse_a_missing_corner(sized):
    spec, _, _, result = sized
    rows = [row for row in _margin_rows(spec, result["state"], (0.1, 0.1))
            if row.get("corner") != "sf"]
    with pytest.raises(sizing.SizingError, match="no row at sf_1v62_m40c"):
        sizing.corner_margins(spec, result["state"], rows)


def test_loop_points_carry_the_sink_the_loop_leaves(sized):
    # the fixed part at cmref and the controlled part with the rest of the need
    from icefloe.sizing import checks, commonmode
    from icefloe.sizing.corners import Corner
    spec, tables, _, result = sized
    devices = result["devices"]
    corner = Corner("tt", "tt at 27 C", spec.supply_min, spec.temp_nominal, "nominal")
    design = sizing.corner_points(tables, corner, devices)
    placed = checks.loop_points(tables, spec, corner, devices, design, 0.0)
    condition = commonmode.Condition(corner.name, "tt", spec.temp_nominal, spec.supply_min)
    row = commonmode.common_mode_error(tables, spec, condition, devices, 0.0)
    assert placed["sink"]["vgs"] == pytest.approx(row["cmref"], abs=2e-3)
    assert placed["sink_control"]["vgs"] == pytest.approx(row["cmfb"], abs=2e-3)
    for role in set(design) - {"sink", "sink_control"}:
        assert placed[role] is design[role]
    whole = {role: device for role, device in devices.items() if role != "sink_control"}
    assert checks.loop_points(tables, spec, corner, whole, design, 0.0) is design
