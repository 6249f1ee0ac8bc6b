# ------------------------------------------------------------------
# test_balance.py  V_X balance, sampling and next-stage switches
# ------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from icefloe.sizing import balance, commonmode
from icefloe.sizing.corners import Corner, integration_time
from icefloe.sizing.method import SAMPLING_FINENESS, SWITCH_WF
from icefloe.sizing.switches import Switch, switch_junction
from icefloe.tables import TableError

CORNER = Corner("tt", "tt", 1.8, 27.0, "nominal")
HALF   = 1.2e-12
VREF   = 0.25
VCMI   = 0.175


class Tables:
    """Stand-in tables: flat junction and gate coupling, conductance per um."""

    def __init__(self, junction=0.0, coupling=0.0, conductance=1e-4, missing=()):
        self.junction, self.coupling = junction, coupling
        self.conductance, self.missing = conductance, missing

    def value(self, corner, dev, quantity, temp, l, wf, vgs, vds, vsb=0.0):
        if quantity in self.missing:
            raise TableError(f"{corner} {dev}: no {quantity}")
        return self.coupling / 2.0

    def switch_junction_cap(self, corner, dev, temp, vdd, wf, node):
        return self.junction

    def switch_conductance(self, corner, dev, temp, vdd, wf, node):
        return self.conductance(node) if callable(self.conductance) else self.conductance


def cycles(tables, switch, sampling, vref, vin, charge, count=400, cx=2.5e-12):
    """Phase-by-phase charge of one side, run until V_X stops moving."""
    def gates(unit, node):
        return balance.coupled_charge(tables, CORNER, unit, node) if charge else 0.0

    cj = (switch_junction(tables, CORNER, switch, 0.0)
          + switch_junction(tables, CORNER, sampling, 0.0))
    vx = vref + 2.0 * (VCMI - vin)
    vs = 0.5 * (vref + vx)
    held = cx * vx
    for _ in range(count):
        # phase 2 samples, then the phase-2 switches open and leave half their charge
        x_plate = HALF * (VCMI - vin) + cj * VCMI - 0.5 * gates(sampling, VCMI)
        series = (cj * VCMI + cj * vin - 0.5 * gates(sampling, VCMI)
                  - 0.5 * gates(sampling, vin))

        # phase 1: the series and x switches close over their floating islands
        series += gates(switch, vs)
        on_x = gates(switch, vx)
        island = held + x_plate + on_x
        a, b, c, d = 2 * HALF + 2 * cj, -HALF, -HALF, HALF + cj + cx
        right = (series + HALF * vref, island)
        det = a * d - b * c
        vs = (right[0] * d - b * right[1]) / det
        vx = (a * right[1] - c * right[0]) / det

        # the x switch opens and gives half its charge back to the virtual ground
        held = cx * vx - 0.5 * gates(switch, vx)
    return vx


# ==================================================================
# Balance
# ==================================================================
def test_bare_capacitors_give_the_ideal_balance():
    tables = Tables()
    vx = balance.side_balance(tables, CORNER, Switch(2), Switch(1), HALF, VREF, VCMI, 0.3,
                              charge=True)
    assert vx == pytest.approx(VREF + 2.0 * (VCMI - 0.3), abs=1e-12)


@pytest.mark.parametrize("junction, coupling", [(2e-15, 0.0), (0.0, 1e-15), (2e-15, 1e-15)])
def test_balance_matches_the_cycle_by_cycle_charge(junction, coupling):
    tables = Tables(junction=junction, coupling=coupling)
    for vin in (0.2, 0.3):
        closed = balance.side_balance(tables, CORNER, Switch(2), Switch(1), HALF, VREF, VCMI,
                                      vin, charge=True)
        stepped = cycles(tables, Switch(2), Switch(1), VREF, vin, charge=True)
        assert closed == pytest.approx(stepped, abs=1e-7)


def test_switch_charge_moves_vx_by_its_hand_value():
    # without junctions V_X = ideal + 2 q_x / half + q_series / half, with the
    # switch charge taken at the ideal node voltages (the shift is a few mV)
    tables = Tables(coupling=1e-15)
    switch, sampling = Switch(2), Switch(1)
    vin = 0.3
    ideal = VREF + 2.0 * (VCMI - vin)
    vs = 0.5 * (VREF + ideal)
    charge = lambda unit, node: balance.coupled_charge(tables, CORNER, unit, node)
    q_x = 0.5 * charge(switch, ideal) - 0.5 * charge(sampling, VCMI)
    q_series = charge(switch, vs) - 0.5 * charge(sampling, VCMI) - 0.5 * charge(sampling, vin)
    expected = 2.0 * q_x / HALF + q_series / HALF
    moved = balance.side_balance(tables, CORNER, switch, sampling, HALF, VREF, VCMI, vin)
    assert expected > 1e-3
    assert moved - ideal == pytest.approx(expected, rel=0.05)


def test_coupled_charge_follows_the_gate_swing():
    tables = Tables(coupling=1e-15)
    for node in (0.0, 0.2, 0.5):
        q = balance.coupled_charge(tables, CORNER, Switch(2), node)
        expected = 1e-15 * (4.0 * (1.8 - node) - 8.0 * node)
        assert q == pytest.approx(expected, rel=1e-9)


def test_x_balance_parts_add_up():
    spec = SimpleNamespace(reference=0.2)
    tables = Tables(junction=2e-15, coupling=1e-15)
    row = balance.x_balance(tables, spec, CORNER, Switch(2), Switch(1), HALF, VREF, VCMI, 0.3)
    assert row["vx_ideal"] == pytest.approx(0.0, abs=1e-12)
    assert row["vx"] - row["vx_ideal"] == pytest.approx(
        (row["junction_mv"] + row["charge_mv"]) * 1e-3)
    assert row["junction_mv"] != 0.0 and row["charge_mv"] != 0.0


def test_missing_table_quantity_fails():
    with pytest.raises(TableError, match="cgd_w"):
        balance.coupled_charge(Tables(missing=("cgd_w",)), CORNER, Switch(1), 0.1)


# ==================================================================
# Phase-2 and next-stage switches
# ==================================================================
def _spec():
    return SimpleNamespace(input_cm_min=0.2, input_cm_max=0.3, reference=0.2,
                           settling_error=5e-4, sampling_rate=2.56e6, load_capacitance=0.4e-12,
                           corners=("tt",), supply_min=1.62, supply_max=1.98,
                           supply_nominal=1.8, temp_min=-40.0, temp_max=125.0,
                           temp_nominal=27.0)


def _sampling_limit(spec):
    return integration_time(spec) / math.log(SAMPLING_FINENESS / spec.settling_error)


def test_sampling_switch_just_inside_and_just_past_its_limit():
    spec = _spec()
    limit = _sampling_limit(spec)
    # one unit: input and vcmi halves of 6 um each in series
    per_um = lambda tau: 2.0 * HALF / (6.0 * tau)
    switch, row = commonmode.size_sampling_switch(Tables(conductance=per_um(limit * 0.99)),
                                                  spec, HALF, VCMI)
    assert switch.fingers == 1 and row["tau_ns"] <= row["limit_ns"]
    switch, row = commonmode.size_sampling_switch(Tables(conductance=per_um(limit * 1.01)),
                                                  spec, HALF, VCMI)
    assert switch.fingers == 2


def test_sampling_switch_takes_the_worst_node():
    spec = _spec()
    limit = _sampling_limit(spec)
    good = 2.0 * HALF / (6.0 * limit * 0.9)
    for worst_at in (0.1, 0.4):
        tables = Tables(conductance=lambda node: good / 2.0 if abs(node - worst_at) < 1e-9
                        else good)
        switch, row = commonmode.size_sampling_switch(tables, spec, HALF, VCMI)
        assert switch.fingers == 2 and row["peak_node"] == pytest.approx(worst_at)


def test_next_stage_reset_sees_half_the_load():
    spec = _spec()
    limit = 0.1 * integration_time(spec)
    # one unit just charges the reset's plates in series within the limit
    per_um = 1.0 / (6.0 * limit * 0.99 / (spec.load_capacitance / 2.0))
    rows = commonmode.size_next_stage(Tables(conductance=per_um), spec, 0.6, 0.9)
    assert rows["reset"]["fingers"] == 1
    assert rows["reset"]["tau_ns"] <= limit * 1e9
    # twice the capacitor: one unit is just past the limit, two are inside
    assert rows["load"]["fingers"] == 2
    assert rows["load"]["tau_ns"] == pytest.approx(rows["reset"]["tau_ns"])
