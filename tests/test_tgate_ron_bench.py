# ------------------------------------------------------------------
# test_tgate_ron_bench.py  on-resistance bench on stand-in gates
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "tgate_ron.sp"

# A behavioural gate whose resistance follows a given expression of v(a),
# so every figure of the bench has a known value without the kit.
STAND_IN = """
.subckt tgate a b en enb vdd vss
Bron b a I = (v(b) - v(a)) / ({resistance})
.ends tgate
"""


def run_bench(resistance, tmp_path):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    deck = tmp_path / "tgate_ron.sp"
    deck.write_text(title + "\n" + STAND_IN.format(resistance=resistance)
                    + body.replace("{vdd}", "1.8"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(ron_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    assert sorted(figures) == ["ron_100mv_ohm", "ron_500mv_ohm", "ron_650mv_ohm",
                               "ron_max_ohm"], result.stdout
    return figures


# resistance of v(a), expected worst in 0.1 to 0.5 V, expected at 0.65 V
CASES = [
    ("rising",         "400 + 1000 * (v(a) - 0.1)",            800.0, 950.0),
    ("falling",        "800 - 1000 * (v(a) - 0.1)",            800.0, 250.0),
    ("past_window",    "400 + 20000 * max(v(a) - 0.505, 0)",   400.0, 3300.0),
    ("peak_in_window", "400 + 500 * (1 - 4 * (v(a) - 0.3)^2)",  900.0, 655.0),
]


@pytest.mark.parametrize("resistance, worst, at_650mv",
                         [case[1:] for case in CASES], ids=[case[0] for case in CASES])
def test_figures_of_known_gates(resistance, worst, at_650mv, tmp_path):
    figures = run_bench(resistance, tmp_path)
    assert figures["ron_max_ohm"] == pytest.approx(worst, rel=1e-3)
    assert figures["ron_650mv_ohm"] == pytest.approx(at_650mv, rel=1e-3)


def test_the_end_points(tmp_path):
    figures = run_bench("400 + 1000 * (v(a) - 0.1)", tmp_path)
    assert figures["ron_100mv_ohm"] == pytest.approx(400.0, rel=1e-3)
    assert figures["ron_500mv_ohm"] == pytest.approx(800.0, rel=1e-3)


def test_a_broken_gate_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench("400 +* v(a)", tmp_path)
