# ------------------------------------------------------------------
# test_commonmode.py  split sinks, replica bias and SC-CMFB sizing
# ------------------------------------------------------------------
import math
from dataclasses import replace

import pytest

from icefloe import ota, sizing
from icefloe.ota import Device
from icefloe.sizing import commonmode, method
from icefloe.sizing.method import SizingError


def _split(result):
    return result["state"].split


def _tt(spec):
    return commonmode.Condition("tt", "tt", spec.temp_nominal, spec.supply_nominal)


# ==================================================================
# Split and replica
# ==================================================================
def test_split_carries_the_whole_sink(sized):
    _, _, _, result = sized
    devices, split = result["devices"], _split(result)
    parts = devices["sink"].current + devices["sink_control"].current
    assert parts == pytest.approx(split.fixed_current + split.control_current, rel=1e-12)
    # the replica is an exact scaled copy in width, fed the scaled sink current
    scale = split.scale
    assert devices["sink"].w == pytest.approx(scale * devices["replica_fixed"].w, rel=1e-9)
    assert devices["sink_control"].w == pytest.approx(scale * devices["replica_control"].w,
                                                      rel=1e-9)
    assert devices["replica_feed"].current == pytest.approx(parts / scale, rel=1e-12)
    unit = commonmode.feed_unit(devices)
    assert devices["replica_feed"].current == pytest.approx(split.feed_fingers * unit, rel=1e-9)
    for role, part in (("replica_fixed", "sink"), ("replica_control", "sink_control")):
        assert devices[role].l == devices[part].l
        assert devices[role].wf <= devices[part].wf


def _exact(result, spec):
    devices = result["devices"]
    return commonmode.exact_replicas(spec, devices["sink"], devices["sink_control"], 2.0,
                                     commonmode.feed_unit(devices))


def test_exact_replicas_least_feed_first(sized):
    spec, _, _, result = sized
    rows = _exact(result, spec)
    feeds = [row[3] for row in rows]
    assert feeds == sorted(feeds) and len(set(feeds)) == len(feeds) > 1
    devices = result["devices"]
    for scale, fixed, control, feed, fixed_wf, control_wf, _ in rows:
        assert fixed * fixed_wf * scale == pytest.approx(devices["sink"].w, rel=1e-9)
        assert control * control_wf * scale == pytest.approx(devices["sink_control"].w, rel=1e-9)
        need = devices["sink"].current + devices["sink_control"].current
        assert feed * commonmode.feed_unit(devices) == pytest.approx(need / scale, rel=1e-9)
        assert fixed_wf <= devices["sink"].wf and control_wf <= devices["sink_control"].wf


def test_exact_replicas_keep_the_wider_fingers(sized):
    # 2 x 1 um and 1 x 2 um make the same scale, and the 2 um finger is kept
    spec, _, _, result = sized
    for scale, _, _, _, fixed_wf, control_wf, _ in _exact(result, spec):
        devices = result["devices"]
        for width, finger in ((devices["sink"].w / scale, fixed_wf),
                              (devices["sink_control"].w / scale, control_wf)):
            wider = [wf for wf in sizing.FINGER_WIDTHS if finger < wf <= width + 1e-9
                     and abs(width / wf - round(width / wf)) < 1e-6]
            assert not wider, (scale, width, finger)


def test_choose_split_takes_the_least_feed_that_fits(sized):
    spec, tables, unit, result = sized
    state = result["state"]
    devices = sizing.build_devices(tables, spec, state.tail, state.pair_l, state.lengths)
    corners = sizing.signoff_corners(spec)
    cap = sizing.unit_capacitance(unit)
    cmfb = result["state"].cmfb
    found = commonmode.candidates(tables, spec, devices, cmfb, cap)
    feeds = sorted({row[0] for row in found})
    assert len(feeds) > 1

    # every feed below a bar misses, and the least feed at the bar is taken
    for bar in feeds[1:3]:
        def fits(parts, bar=bar):
            fed = round(parts["replica_feed"].current / commonmode.feed_unit(parts))
            return None if fed >= bar else f"output window: feed of {fed} fingers"
        split = commonmode.choose_split(tables, spec, devices, cmfb, cap, corners, fits=fits)
        assert split.feed_fingers == bar
    with pytest.raises(SizingError, match="output window: feed of"):
        commonmode.choose_split(tables, spec, devices, cmfb, cap, corners,
                                fits=lambda parts: "output window: feed of every finger")


def test_split_with_a_wrong_current_is_refused(sized):
    _, _, _, result = sized
    split = replace(_split(result), control_current=_split(result).control_current * 1.01)
    whole = dict(result["devices"])
    whole["sink"] = Device("sink", whole["sink"].l, whole["sink"].wf, 1,
                           _split(result).fixed_current + _split(result).control_current)
    with pytest.raises(SizingError, match="the split carries"):
        commonmode.split_devices(whole, split)


def test_replica_sigma_by_hand(sized):
    # error = (d_c - d_cr) + (gm_f/gm_c)(d_f - d_fr): the replica's part is
    # hypot(ratio sigma_fr, sigma_cr)
    spec, tables, _, result = sized
    devices = result["devices"]
    points = {role: ota.operating_point(tables, "tt", spec.temp_nominal, devices[role])
              for role in ("sink", "sink_control", "replica_feed", "source", "tail",
                           "mirror_tail", "mirror_source")}
    ratio = points["sink"]["gm"] / points["sink_control"]["gm"]
    fixed = ota.sigma_vt(spec.nfet, devices["replica_fixed"].w, devices["replica_fixed"].l)
    control = ota.sigma_vt(spec.nfet, devices["replica_control"].w, devices["replica_control"].l)
    total, replica = commonmode.error_sigma(spec, devices, points)
    assert replica == pytest.approx(math.sqrt((ratio * fixed) ** 2 + control ** 2), rel=1e-12)
    assert total > replica


def test_bias_chain_by_hand(sized):
    # each bias diode or mirror moves the sinks' need by its relative current
    # error times half the tail current
    spec, tables, _, result = sized
    devices = result["devices"]
    points = {role: ota.operating_point(tables, "tt", spec.temp_nominal, devices[role])
              for role in ("sink", "sink_control", "replica_feed", "source", "tail",
                           "mirror_tail", "mirror_source")}
    gm_control = points["sink_control"]["gm"]
    half_tail = devices["tail"].current / 2.0
    expected = 0.0
    for role, follower in (("tail_diode", "tail"), ("mirror_tail", "mirror_tail"),
                           ("source_diode", "source"), ("mirror_source", "mirror_source")):
        device = devices[role]
        name = spec.nfet if device.dev == "nfet" else spec.pfet
        relative = (points[follower]["gm"] / devices[follower].current
                    * ota.sigma_vt(name, device.w, device.l))
        expected += (relative * half_tail / gm_control) ** 2
    assert commonmode.bias_chain(spec, devices, points) == pytest.approx(expected, rel=1e-12)
    # 4.4 mV at tt in this design, past the 2.2 mV of every other part together
    assert math.sqrt(expected) > 3e-3
    without = {role: point for role, point in points.items() if role != "mirror_tail"}
    with pytest.raises(commonmode.SizingError, match="mirror_tail"):
        commonmode.bias_chain(spec, devices, without)


# ==================================================================
# Offset with the controlled part counted
# ==================================================================
def test_offset_counts_the_controlled_part(sized):
    spec, tables, _, result = sized
    devices = result["devices"]
    points = {role: ota.operating_point(tables, "tt", spec.temp_nominal, devices[role])
              for role in ota.OFFSET_ROLES}
    sigma, parts = ota.offset_sigma(devices, points, spec.nfet, spec.pfet)
    assert set(parts) == set(ota.OFFSET_ROLES)
    assert sigma == pytest.approx(math.sqrt(sum(part ** 2 for part in parts.values())))
    assert result["predictions"]["tt"]["offset_sigma_mv"] == pytest.approx(sigma * 1e3)


@pytest.mark.parametrize("sigma, refused", [(1.698e-3, False), (1.702e-3, True)])
def test_offset_target_edge(sized, sigma, refused):
    _, _, _, result = sized
    reason = commonmode.offset_refusal(sigma, "tt", _split(result))
    assert (reason is not None) is refused
    if refused:
        assert "controlled part" in reason and "1.70 mV target" in reason


def test_small_controlled_part_alone_breaks_the_offset(sized):
    # one 1/0.5 um finger carrying the controlled share has a threshold sigma
    # of several mV, weighted by gm_c/gm_pair it alone is past the target
    spec, tables, _, result = sized
    split = replace(_split(result), control_l=0.5, control_wf=1.0, control_fingers=1,
                    replica_control=1)
    devices = commonmode.split_devices(dict(result["devices"], sink=Device(
        "sink", result["devices"]["sink"].l, result["devices"]["sink"].wf, 1,
        split.fixed_current + split.control_current)), split)
    corner = next(corner for corner in sizing.signoff_corners(spec) if corner.name == "tt")
    sigma, where = commonmode.offset_worst(tables, spec, devices, [corner])
    points = {role: ota.operating_point(tables, "tt", spec.temp_nominal, devices[role])
              for role in ota.OFFSET_ROLES}
    _, parts = ota.offset_sigma(devices, points, spec.nfet, spec.pfet)
    assert parts["sink_control"] > method.OFFSET_TARGET
    reason = commonmode.offset_refusal(sigma, where, split)
    assert reason is not None and reason.startswith("offset:") and "1/0.5 um" in reason


def test_offset_worst_in_both_orders(sized):
    spec, tables, _, result = sized
    corners = sizing.signoff_corners(spec)
    forward = commonmode.offset_worst(tables, spec, result["devices"], corners)
    backward = commonmode.offset_worst(tables, spec, result["devices"], corners[::-1])
    singles = [commonmode.offset_worst(tables, spec, result["devices"], [corner])[0]
               for corner in corners]
    assert forward == backward
    assert forward[0] == max(singles)
    assert len(set(singles)) == len(singles)


# ==================================================================
# Output common-mode error
# ==================================================================
def test_error_rows_cover_corners_crossings_and_box(sized):
    spec, _, _, result = sized
    rows = result["common_mode"]["rows"]
    names = {row["condition"] for row in rows}
    assert {corner.name for corner in sizing.signoff_corners(spec)} <= names
    assert "ss at 1.62 V, -40 C" in names and "ff at 1.62 V, 125 C" in names
    assert sum(name.startswith("box ") for name in names) == 4
    assert len(rows) == 2 * len(names)


def test_error_span_in_both_orders():
    rows = [{"error": -2e-3, "sigma": 1e-3}, {"error": 3e-3, "sigma": 0.5e-3},
            {"error": 0.5e-3, "sigma": 2e-3}]
    forward = commonmode.error_span(rows)
    backward = commonmode.error_span(rows[::-1])
    assert forward == backward
    assert forward == pytest.approx((6e-3, 6.5e-3))


def test_error_span_takes_the_plate_gain():
    rows = [{"error": -2e-3, "sigma": 1e-3}, {"error": 3e-3, "sigma": 0.5e-3}]
    assert commonmode.error_span(rows, 1.5) == pytest.approx((7.5e-3, 6.75e-3))


def test_plate_gain_by_hand(sized):
    # 1 + (control and reference switch junctions at cmref and the drawn top
    # wiring) / (Cr and the wiring between its plates), greatest corner; the
    # sized fixture hands the functions the build's record
    spec, tables, unit, result = sized
    cmfb = result["state"].cmfb
    rows = result["common_mode"]["rows"]
    top, between = method.REFRESH["top"], method.REFRESH["between"]
    assert top > 10e-15 and between > 1e-15 and 0.6 < method.REFRESH["junction"] < 0.7
    gains = []
    for corner in sizing.signoff_corners(spec):
        node = [row["cmref"] for row in rows if row["condition"] == corner.name]
        node = sum(node) / len(node)
        plate = 2.0 * method.REFRESH["junction"] * sum(
            sizing.switch_junction(tables, corner, cmfb.switch(kind), node)
            for kind in ("control", "reference"))
        refresh = cmfb.cr_units * sizing.unit_capacitance(unit, corner.cap)
        gains.append(1.0 + (plate + top) / (refresh + between))
    assert result["common_mode"]["plate_gain"] == pytest.approx(max(gains), rel=1e-12)
    assert 1.05 < max(gains) < 2.0
    with pytest.raises(SizingError, match="no error row at tt"):
        commonmode.plate_gain(tables, spec, cmfb, unit,
                              [row for row in rows if row["condition"] != "tt"])


def test_fixed_part_alone_past_the_need_is_refused(sized):
    # a fixed part twice as wide draws more than the whole sink at cmref
    spec, tables, _, result = sized
    devices = dict(result["devices"])
    fixed = devices["sink"]
    devices["sink"] = replace(fixed, fingers=4 * fixed.fingers)
    with pytest.raises(SizingError, match="fixed sink part alone draws .* loop cannot close"):
        commonmode.common_mode_error(tables, spec, _tt(spec), devices, 0.1)


def test_lowest_vcmo_by_hand():
    # 0.6 + 0.15 + 0.0071 + 0.0001 = 0.7572, up to the 5 mV grid
    assert commonmode.lowest_vcmo(0.6, 0.15, 0.0071, 0.0001) == pytest.approx(0.76)
    assert commonmode.lowest_vcmo(0.6, 0.15, 0.005, 0.0) == pytest.approx(0.755)


# ==================================================================
# SC-CMFB switches, settle-in and time constants
# ==================================================================
@pytest.mark.parametrize("scale, holds", [(0.99, True), (1.01, False)])
def test_switch_pair_time_constant_edge(scale, holds):
    phase = 191e-9
    capacitor = 100e-15
    # each switch at half of a tenth of the phase, scaled
    resistance = scale * 0.05 * phase / capacitor
    tau, ok = commonmode.pair_tau_check(resistance, resistance, capacitor, phase)
    assert tau == pytest.approx(2.0 * resistance * capacitor)
    assert ok is holds


def test_switch_sized_from_its_peak(sized):
    spec, tables, unit, result = sized
    for kind, row in result["common_mode"]["switches"].items():
        low, high = row["range"]
        switch = sizing.Switch(row["fingers"])
        peak, _, _ = commonmode.peak_resistance(tables, spec, switch, low, high)
        assert peak == pytest.approx(row["peak_ohm"], rel=1e-12)
        # every node of the range at every condition stays at or below the peak
        for corner in commonmode.switch_conditions(spec):
            for node in (low, 0.5 * (low + high), high):
                value = sizing.switch_resistance(tables, corner, switch, node)
                assert value <= peak * (1 + 1e-12), (kind, corner.name, node)
        limit = method.CMFB_SWITCH_SHARE * sizing.integration_time(spec)
        assert row["tau_ns"] * 1e-9 <= limit
        if row["fingers"] > 1:
            smaller = sizing.Switch(row["fingers"] - 1)
            worse, _, _ = commonmode.peak_resistance(tables, spec, smaller, low, high)
            assert worse * row["tau_ns"] / row["peak_ohm"] * 1e-9 > limit


def test_peak_resistance_covers_the_cold_crossing(sized):
    spec, _, _, _ = sized
    names = [corner.name for corner in commonmode.switch_conditions(spec)]
    assert "ss at 1.62 V, -40 C" in names and len(names) == 6


@pytest.mark.parametrize("rho, initial, cycles", [(0.5, 9e-3, 7), (0.5, 6.4e-3, 6),
                                                  (0.75, 9e-3, 16), (0.5, 0.05e-3, 0)])
def test_settle_in_cycles_by_hand(rho, initial, cycles):
    # rho^n x initial <= 0.1 mV: 0.5^7 x 9 mV = 0.070 mV, 0.5^6 x 9 mV = 0.14 mV,
    # 0.75^16 x 9 mV = 0.090 mV, 0.75^15 x 9 mV = 0.120 mV
    assert commonmode.settle_in_cycles(rho, initial) == cycles


@pytest.mark.parametrize("rho", [0.0, 1.0, -0.5, float("nan")])
def test_settle_in_refuses_a_rho_outside(rho):
    with pytest.raises(SizingError, match="rho"):
        commonmode.settle_in_cycles(rho, 1e-3)


def test_time_constants_by_hand():
    # 1.4 pF over 50 uS x 0.5 is 56 ns; 1.4 pF over 0.7 x 140 uS is 14.3 ns
    common, differential = commonmode.time_constants(1.4e-12, 0.7, 140e-6, 50e-6, 0.5)
    assert common == pytest.approx(56e-9)
    assert differential == pytest.approx(1.4e-12 / (0.7 * 140e-6))


def test_sense_divider_of_the_choice(sized):
    # the choice holds the sensing capacitors to at least half of the control node at tt,
    # counting both controlled gates and the top plates; the corners are recorded
    spec, tables, unit, result = sized
    state = result["state"]
    cap = sizing.unit_capacitance(unit)
    point = ota.operating_point(tables, "tt", spec.temp_nominal, result["devices"]["sink_control"])
    node = 2.0 * point["cgg"] + 2.0 * (state.cmfb.cc_units + state.cmfb.cr_units) * cap \
        * method.PLATES["top"]
    assert commonmode.sense_divider(state.cmfb, cap, node) >= method.SENSE_DIVIDER
    for name, row in result["common_mode"]["corners"].items():
        assert row["control_node_pf"] > row["control_gates_pf"] > 0.0, name
