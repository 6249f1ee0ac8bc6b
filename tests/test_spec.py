# ------------------------------------------------------------------
# test_spec.py  specification file loader and its range checks
# ------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import pytest

from icefloe.spec import SpecError, load_spec

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "spec"

# case file, words the error must contain
REJECTED = [
    # missing keys and tables
    ("missing_kit",             "kit: missing key"),
    ("missing_nfet",            "devices.nfet: missing key"),
    ("missing_mim",             "devices.mim: missing key"),
    ("missing_osr",             "timing.osr: missing key"),
    ("missing_reference",       "integrator.reference: missing key"),
    ("missing_load_reset",      "load.reset: missing key"),
    ("missing_band_low",        "noise.band_low: missing key"),
    ("missing_supply_nominal",  "supply.nominal: missing key"),
    ("missing_temp_max",        "temperature.max: missing key"),
    ("missing_overdrive",       "tolerance.overdrive: missing key"),
    ("missing_process",         "corners.process: missing key"),
    ("missing_table",           "noise: missing table"),
    ("unknown_key",             "integrator.gain: unknown key"),
    ("unknown_table",           "bias: unknown table"),
    ("unknown_top_key",         "osr: unknown key"),
    ("scalar_table",            "timing: expected a table, got 5"),

    # garbled values and wrong units
    ("rate_number",             "timing.sampling_rate: expected a frequency such as '2.56 MHz'"),
    ("rate_no_unit",            "timing.sampling_rate: '2560000' has no unit"),
    ("rate_no_number",          "timing.sampling_rate: expected a number and a unit"),
    ("rate_junk",               "timing.sampling_rate: 'MHzz' is not a unit"),
    ("rate_two_words",          "timing.sampling_rate: 'MHz fast' is not a unit"),
    ("reference_bool",          "integrator.reference: expected a voltage such as '0.2 V'"),
    ("coefficient_string",      "integrator.coefficient: expected a number, got '0.5'"),
    ("coefficient_bool",        "integrator.coefficient: expected a number, got True"),
    ("threshold_nan",           "tolerance.threshold: expected a finite number"),
    ("osr_fraction",            "timing.osr: expected a whole number, got 128.0"),
    ("nfet_number",             "devices.nfet: expected a string, got 130"),
    ("kit_number",              "kit: expected a string, got 130"),
    ("process_string",          "corners.process: expected a list of names"),
    ("process_numbers",         "corners.process: expected a list of names"),
    ("rate_volts",              "timing.sampling_rate: the unit 'MV' is not a frequency"),
    ("load_volts",              "load.capacitance: the unit 'pV' is not a capacitance"),
    ("temperature_kelvin",      "temperature.nominal: 'K' is not a unit"),
    ("settling_no_percent",     "integrator.settling_error: '0.05' has no unit"),
    ("noise_millihertz",        "noise.band_low: 'mHz' is not accepted for a frequency"),

    # ranges
    ("rate_zero",               "timing.sampling_rate: 0 Hz must be above 0 Hz"),
    ("bandwidth_zero",          "timing.signal_bandwidth: 0 Hz must be above 0 Hz"),
    ("osr_one",                 "timing.osr: 1 is below 2"),
    ("coefficient_zero",        "integrator.coefficient: 0 must be above 0"),
    ("coefficient_over",        "integrator.coefficient: 1.001 is above 1"),
    ("step_zero",               "integrator.largest_step: 0 V must be above 0 V"),
    ("step_over",               "integrator.largest_step: 400.1 mV is above 2 x integrator.ref"),
    ("cm_min_negative",         "integrator.input_cm_min: -1 mV is below 0 V"),
    ("cm_order",                "integrator.input_cm_max: 300 mV is below integrator.input_cm_min"),
    ("cm_max_over",             "integrator.input_cm_max: 1.621 V is above supply.min (1.62 V)"),
    ("reference_zero",          "integrator.reference: 0 V must be above 0 V"),
    ("reference_over",          "integrator.reference: 811 mV is above supply.min / 2 (810 mV)"),
    ("swing_zero",              "integrator.output_swing: 0 V must be above 0 V"),
    ("swing_at_supply",         "integrator.output_swing: 1.62 V must be below supply.min"),
    ("settling_zero",           "integrator.settling_error: 0 % must be above 0 %"),
    ("settling_over",           "integrator.settling_error: 1.001 % is above 1 %"),
    ("load_negative",           "load.capacitance: -1 fF is below 0 F"),
    ("load_sampling",           "load.connected: 'sampling' is not accepted"),
    ("load_reset_reference",    "load.reset: 'reference' is refused because a load reset to a "
                                "reference level dumps common-mode charge"),
    ("load_reset_none",         "load.reset: 'none' is not accepted"),
    ("noise_zero",              "noise.target: 0 V must be above 0 V"),
    ("band_low_zero",           "noise.band_low: 0 Hz must be above 0 Hz"),
    ("band_order",              "noise.band_low: 10 kHz must be below noise.band_high (10 kHz)"),
    ("band_high_over",          "noise.band_high: 10.001 kHz is above timing.signal_bandwidth"),
    ("supply_min_low",          "supply.min: 1.195 V is below 1.2 V"),
    ("supply_order_low",        "supply.nominal: 1.61 V must be above supply.min (1.62 V)"),
    ("supply_equal",            "supply.nominal: 1.62 V must be above supply.min (1.62 V)"),
    ("supply_order_high",       "supply.max: 1.79 V must be above supply.nominal (1.8 V)"),
    ("supply_max_over",         "supply.max: 1.985 V is above 1.98 V, the top of the device"),
    ("temp_min_low",            "temperature.min: -41 C is below -40 C"),
    ("temp_order_low",          "temperature.nominal: 27 C must be above temperature.min (30 C)"),
    ("temp_equal",              "temperature.max: 27 C must be above temperature.nominal (27 C)"),
    ("temp_order",              "temperature.max: 125 C must be above temperature.nominal (126 C)"),
    ("temp_max_over",           "temperature.max: 126 C is above 125 C"),
    ("threshold_one",           "tolerance.threshold: 1 must be below 1"),
    ("threshold_negative",      "tolerance.threshold: -0.01 is below 0"),
    ("overdrive_one",           "tolerance.overdrive: 1 must be below 1"),
    ("corners_empty",           "corners.process: no corner given"),
    ("corners_duplicate",       "corners.process: corner 'tt' is given twice"),
    ("corners_unknown",         "corners.process: unknown corner 'sn'"),
    ("corners_no_tt",           "corners.process: 'tt' is missing"),

    # sampling rate against 2 x OSR x bandwidth
    ("osr_64",                  "timing.sampling_rate: 2.56 MHz differs from 2 x timing.osr x "
                                "timing.signal_bandwidth = 1.28 MHz"),
    ("rate_just_outside",       "timing.sampling_rate: 2.5626 MHz differs from 2 x timing.osr x "
                                "timing.signal_bandwidth = 2.56 MHz by 0.102 %"),
    ("rate_just_outside_below", "timing.sampling_rate: 2.5574 MHz differs"),

    # kit and devices
    ("nokit",                   "kit: 'nokit' is not supported"),
    ("nfet_not_in_kit",         "devices.nfet: 'sky130_fd_pr__nfet_01v8_nosuch' is not a device of "
                                "the sky130 kit"),
    ("pfet_as_nfet",            "devices.nfet: 'sky130_fd_pr__pfet_01v8' is not an nfet"),
    ("nfet_as_pfet",            "devices.pfet: 'sky130_fd_pr__nfet_01v8' is not a pfet"),
    ("mim_not_capacitor",       "devices.mim: 'sky130_fd_pr__nfet_01v8' is not a MIM capacitor"),
    ("not_toml",                "not_toml.toml: not valid TOML"),
]


@pytest.mark.parametrize("case, words", REJECTED, ids=[case for case, _ in REJECTED])
def test_rejected(case, words):
    with pytest.raises(SpecError, match=re.escape(words)):
        load_spec(CASES / f"{case}.toml")


def test_missing_file():
    with pytest.raises(SpecError, match="absent.toml: cannot read"):
        load_spec(CASES / "absent.toml")


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpecError, match="kit: no model files"):
        load_spec(CASES / "good.toml")


@pytest.mark.parametrize("case", ["rate_junk", "nokit", "good"])
def test_nothing_written(case, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    try:
        load_spec(CASES / f"{case}.toml")
    except SpecError:
        pass
    assert list(tmp_path.iterdir()) == []


# ==================================================================
# Accepted files
# ==================================================================
def test_project_spec():
    spec = load_spec(ROOT / "specs" / "cp_integrator.toml")
    assert (spec.kit, spec.nfet, spec.pfet, spec.mim) == (
        "sky130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__cap_mim_m3_1")
    assert (spec.sampling_rate, spec.signal_bandwidth, spec.osr) == (2.56e6, 1e4, 128)
    assert (spec.coefficient, spec.largest_step, spec.reference, spec.output_swing) == (
        0.5, 0.15, 0.2, 0.3)
    assert (spec.input_cm_min, spec.input_cm_max, spec.settling_error) == (0.2, 0.3, 5e-4)
    assert (spec.load_capacitance, spec.load_connected, spec.load_reset) == (
        0.4e-12, "integration", "differential")
    assert (spec.noise_target, spec.noise_band_low, spec.noise_band_high) == (20e-6, 1.0, 1e4)
    assert (spec.supply_min, spec.supply_nominal, spec.supply_max) == (1.62, 1.8, 1.98)
    assert (spec.temp_min, spec.temp_nominal, spec.temp_max) == (-40.0, 27.0, 125.0)
    assert (spec.tol_threshold, spec.tol_overdrive) == (0.3, 0.2)
    assert spec.corners == ("tt", "ss", "ff", "sf", "fs")
    assert isinstance(spec.osr, int)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.osr = 64


def test_good_case_matches_project_spec():
    good = dataclasses.replace(load_spec(CASES / "good.toml"), path="")
    assert good == dataclasses.replace(load_spec(ROOT / "specs" / "cp_integrator.toml"), path="")


def test_other_units_and_spellings():
    units = dataclasses.replace(load_spec(CASES / "units.toml"), path="")
    assert units == dataclasses.replace(load_spec(CASES / "good.toml"), path="")


def test_rate_just_inside_tolerance():
    assert load_spec(CASES / "rate_just_inside.toml").sampling_rate == 2.5625e6


def test_lower_limits_pass():
    spec = load_spec(CASES / "edges_low.toml")
    assert (spec.osr, spec.sampling_rate) == (2, 4e4)
    assert (spec.input_cm_min, spec.input_cm_max, spec.load_capacitance) == (0.0, 0.0, 0.0)
    assert (spec.supply_min, spec.supply_nominal) == (1.2, 1.201)
    assert (spec.temp_min, spec.temp_nominal) == (-40.0, -39.0)
    assert (spec.tol_threshold, spec.tol_overdrive, spec.corners) == (0.0, 0.0, ("tt",))


def test_upper_limits_pass():
    spec = load_spec(CASES / "edges_high.toml")
    assert (spec.coefficient, spec.settling_error) == (1.0, 0.01)
    assert (spec.largest_step, spec.reference) == (1.62, 0.81)
    assert (spec.input_cm_min, spec.input_cm_max, spec.output_swing) == (1.62, 1.62, 1.619)
    assert spec.noise_band_high == spec.signal_bandwidth
    assert (spec.supply_nominal, spec.supply_max) == (1.979, 1.98)
    assert (spec.temp_nominal, spec.temp_max) == (124.0, 125.0)
