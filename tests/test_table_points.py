# ------------------------------------------------------------------
# test_table_points.py  device tables against direct ngspice points
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from icefloe import spice
from icefloe.spec import load_spec
from icefloe.tables import load_tables

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cp_integrator.toml"
TABLES = ROOT / "build" / "tables"

# The pfet is biased here from a 1.8 V source rail with true polarities,
# while the sweep drives it by inverting sources, so a sign or device swap
# in the builder shows up as a mismatch.
DECK = """\
* points  single devices at table grid points
.lib {library} tt
Vg    g    0   dc 0.8 ac 1
Vd    d    0   dc 0.9
Vb    b    0   dc -0.2
Vm    d    dn  dc 0
Xn    dn   g   0   b   sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vs    s    0   dc 1.8
Vgp   gp   0   dc 0.8 ac 1
Vdp   dp   0   dc 1.2
Xp    dp   gp  s   s   sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vnn   nn   0   dc 0.65
Vsw   sw   0   dc 1.62
Vst   nnp  nn  dc 1m
Xs    nnp  sw  nn  0   sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Lo    ln   0   1e12
Vno   d2   ln  dc 0
Xn2   d2   g2  0   0   sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vg2   g2   0   dc 0.8 ac 1
.control
option temp=27
op
{echo_n}
{echo_p}
echo point gm2 $&@m.xn2.msky130_fd_pr__nfet_01v8[gm]
noise v(ln) Vg2 lin 2 1 1e6
setplot noise1
let low = inoise_spectrum[0]
let high = inoise_spectrum[1]
echo point noise_low $&low
echo point noise_high $&high
setplot const
destroy all
alter Vg dc = 0.8125
op
echo point gm_off $&@m.xn.msky130_fd_pr__nfet_01v8[gm]
option temp=-40
op
let current = i(vst)
echo point switch $&current
.endc
.end
"""

QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg", "vth")


def echo_lines(prefix, instance, model):
    return "\n".join(f"echo point {prefix}_{quantity} $&@m.{instance}.m{model}[{quantity}]"
                     for quantity in QUANTITIES)


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    deck = DECK.format(library=spice.kit_library(),
                       echo_n=echo_lines("n", "xn", "sky130_fd_pr__nfet_01v8"),
                       echo_p=echo_lines("p", "xp", "sky130_fd_pr__pfet_01v8"))
    output = spice.run(deck, tmp_path_factory.mktemp("points"), name="points.sp")
    found = dict(re.findall(r"^point (\w+) (\S+)$", output, re.MULTILINE))
    expected = ({f"n_{q}" for q in QUANTITIES} | {f"p_{q}" for q in QUANTITIES}
                | {"gm2", "noise_low", "noise_high", "gm_off", "switch"})
    assert set(found) == expected, output[-2000:]
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def tables():
    return load_tables(TABLES, load_spec(SPEC))


# table quantity per um, direct op parameter, width, sign of the direct value
STORED = [("id_w", "id", True), ("gm_w", "gm", True), ("gds_w", "gds", True),
          ("vdsat", "vdsat", False), ("cgg_w", "cgg", True), ("vth", "vth", False)]


@pytest.mark.parametrize("quantity, parameter, per_width", STORED,
                         ids=[row[0] for row in STORED])
def test_nfet_grid_point(points, tables, quantity, parameter, per_width):
    table = tables.value("tt", "nfet", quantity, temp=27.0, l=1.0, wf=2.0, vgs=0.8, vds=0.9,
                         vsb=0.2)
    direct = points[f"n_{parameter}"] / (2.0 if per_width else 1.0)
    assert table == pytest.approx(direct, rel=2e-3)


@pytest.mark.parametrize("quantity, parameter, per_width", STORED,
                         ids=[row[0] for row in STORED])
def test_pfet_grid_point(points, tables, quantity, parameter, per_width):
    table = tables.value("tt", "pfet", quantity, temp=27.0, l=0.5, wf=4.0, vgs=1.0, vds=0.6,
                         vsb=0.0)
    direct = abs(points[f"p_{parameter}"]) / (4.0 if per_width else 1.0)
    assert table == pytest.approx(direct, rel=2e-3)


def test_noise_density(points, tables):
    # gate-referred density times gm squared, through an inductor load,
    # against the sweep's drain-current contributions
    gm = points["gm2"]
    for freq, name in ((1.0, "noise_low"), (1.0e6, "noise_high")):
        table = tables.noise_density("tt", "nfet", temp=27.0, l=1.0, wf=2.0, vgs=0.8,
                                     vds=0.9, freq=freq)
        direct = points[name] ** 2 * gm ** 2 / 2.0
        assert table == pytest.approx(direct, rel=2e-2), freq


def test_interpolated_gm(points, tables):
    table = tables.value("tt", "nfet", "gm_w", temp=27.0, l=1.0, wf=2.0, vgs=0.8125, vds=0.9,
                         vsb=0.2)
    assert table == pytest.approx(points["gm_off"] / 2.0, rel=2e-2)


def test_switch_conductance(points, tables):
    table = tables.switch_conductance("tt", "nfet", temp=-40.0, vdd=1.62, wf=1.0, node=0.65)
    assert table == pytest.approx(abs(points["switch"]) / 1e-3, rel=2e-3)
