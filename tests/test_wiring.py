# ------------------------------------------------------------------
# test_wiring.py  wiring capacitance per net on small netlists
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from layout import wiring
from layout.wiring import WiringError

CASES = Path(__file__).parent / "cases" / "wiring"
FF    = 1e-15


def run(case, *pairs, limit=None):
    argv = [str(CASES / f"{case}.spice")]
    for a, b in pairs:
        argv += ["--pair", a, b]
    if limit is not None:
        argv += ["--limit", str(limit)]
    return wiring.main(argv)


# ==================================================================
# Sums
# ==================================================================
def test_sums_per_net():
    caps = wiring.read(CASES / "balanced.spice")
    hand = {"outp": 17.5, "outn": 17.5, "inp": 21.5, "inn": 21.1, "vdd": 20.0, "vss": 49.6}
    assert caps.keys() == hand.keys()
    for net, femtofarads in hand.items():
        assert caps[net] == pytest.approx(femtofarads * FF, rel=1e-12), net


def test_devices_counted_apart():
    netlist = wiring.parse(CASES / "balanced.spice")
    assert netlist.name == "pair"
    assert (netlist.devices, netlist.capacitors) == (3, 1)


# ==================================================================
# Pairs
# ==================================================================
def test_both_orders_differ_alike():
    caps = wiring.read(CASES / "unbalanced.spice")
    ca, cb, diff = wiring.pair(caps, "outp", "outn")
    cb_swapped, ca_swapped, diff_swapped = wiring.pair(caps, "outn", "outp")
    assert (ca, cb) == (ca_swapped, cb_swapped)
    assert diff == diff_swapped == pytest.approx(0.049, rel=1e-9)
    assert wiring.pair(caps, "inp", "inn")[2] == pytest.approx(0.051, rel=1e-9)


def test_just_inside_passes(capsys):
    assert run("unbalanced", ("outp", "outn")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["outp 100.00 fF  outn 95.10 fF  differ 4.9 %  limit 5 %  PASS",
                     "wiring: PASS"]


def test_just_outside_fails(capsys):
    assert run("unbalanced", ("outp", "outn"), ("inp", "inn")) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].endswith("differ 5.1 %  limit 5 %  FAIL")
    assert lines[2] == "wiring: FAIL (pairs over the limit: inp/inn)"


def test_limit_option(capsys):
    assert run("unbalanced", ("inp", "inn"), limit=5.2) == 0
    assert "limit 5.2 %  PASS" in capsys.readouterr().out


# ==================================================================
# Input errors
# ==================================================================
# case file, line number, words the error must contain
REJECTED = [
    ("garbled_value", 4, "Cw1: value '1O.2e-15' is not a number"),
    ("field_count",   4, "Cw1: 3 fields, expected 4"),
    ("unknown_line",  4, "unrecognised line 'R0 outp outn 100'"),
    ("no_ends",       4, "no .ends for .subckt pair"),
    ("no_subckt",     2, "Cw0 outside the .subckt"),
]


@pytest.mark.parametrize("case, line, words", REJECTED, ids=[case for case, _, _ in REJECTED])
def test_rejected(case, line, words):
    with pytest.raises(WiringError, match=f"{case}.spice:{line}: ") as caught:
        wiring.read(CASES / f"{case}.spice")
    assert words in str(caught.value)
    assert caught.value.line == line


@pytest.mark.parametrize("case", [case for case, _, _ in REJECTED] + ["absent"])
def test_rejected_exit(case, capsys):
    assert run(case, ("outp", "outn")) == 2
    assert capsys.readouterr().err.startswith("wiring: error:")


def test_missing_file():
    with pytest.raises(WiringError, match="absent.spice: no such file"):
        wiring.read(CASES / "absent.spice")


def test_missing_net(capsys):
    caps = wiring.read(CASES / "balanced.spice")
    with pytest.raises(WiringError, match="net outq: no wiring capacitance"):
        wiring.pair(caps, "outp", "outq")
    assert run("balanced", ("outp", "outn"), ("inp", "imn")) == 2
    assert "net imn" in capsys.readouterr().err
