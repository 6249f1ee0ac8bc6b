# ------------------------------------------------------------------
# test_merged_ota.py  merged-finger OTA against Magic's extraction
# ------------------------------------------------------------------
import csv
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cp_integrator.toml"
MERGED = ROOT / "build" / "extracted" / "ota_merged.spice"
MAGIC  = ROOT / "build" / "extracted" / "ota.spice"
SETTING = 'extracted = "build/extracted/ota_merged.spice"\n'


def _magic_config(folder):
    """The project's configuration without the merged netlist, so that signoff
    simulates Magic's extraction of the OTA."""
    text = CONFIG.read_text()
    assert text.count(SETTING) == 1, "the OTA's extracted setting moved"
    config = folder / "magic_ota.toml"
    config.write_text(text.replace(SETTING, ""))
    return config


def _rows(config, bench, *options, corner="tt"):
    """Row values of one signoff sim at one corner, from its values.csv."""
    for path in (MERGED, MAGIC):
        assert path.is_file(), f"{path} is missing: make extracted builds it"
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, *options],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Extracted netlists" in done.stdout, done.stdout
    table = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
    with table.open() as handle:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}


@pytest.fixture(scope="module")
def magic(tmp_path_factory):
    return _magic_config(tmp_path_factory.mktemp("magic"))


def _instances(config, bench, corner):
    runs = list((ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench)
                .glob(f"{corner}*/cells.spice"))
    assert len(runs) == 1, runs
    return sum(1 for line in runs[0].read_text().splitlines() if line[:1] in "Xx")


# fs_1v98_125c as well, where the kit's width-scaled shift of VT tells a merged
# instance of the whole width from its fingers
@pytest.mark.parametrize("corner", ["tt", "fs_1v98_125c"])
def test_gain_and_supply_against_magic(magic, corner):
    merged = _rows(CONFIG, "dc_gain", corner=corner)
    whole = _rows(magic, "dc_gain", corner=corner)
    assert _instances(CONFIG, "dc_gain", corner) * 4 < _instances(magic, "dc_gain", corner)
    assert merged["dc_gain"] == pytest.approx(whole["dc_gain"], abs=0.1), (merged, whole)
    assert merged["ota_supply_dc"] == pytest.approx(whole["ota_supply_dc"], rel=0.005)


# Both netlists scale each device's mismatch by its whole area, but Magic's has
# 356 instances and the merged one 69, so the same seeds draw other deviations.
@pytest.mark.xfail(strict=True, reason="listed miss: over 40 samples at tt the merged OTA's "
                   "offset sigma reads 1.542 mV against 1.277 mV for Magic's, 17 % apart "
                   "(1.483 against 1.522 mV, 2.6 %, on the layout of commit 6f76206), because "
                   "the fixed seeds draw other deviations on fewer instances, and the "
                   "difference of two independent sigmas of 40 samples has a standard "
                   "deviation of about 16 %")
def test_offset_sigma_against_magic(magic):
    merged = _rows(CONFIG, "offset", "--samples", "40")
    whole = _rows(magic, "offset", "--samples", "40")
    assert merged["offset_sigma"] == pytest.approx(whole["offset_sigma"], rel=0.02)
