# ------------------------------------------------------------------
# test_tables.py  device table reader and lookup
# ------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import zipfile

import numpy as np
import pytest

from icefloe import grid, tables
from icefloe.tables import TableError, load_tables
from standin import Spec

SPEC = Spec()
META = {"corner": "tt", "kit": "sky130", "generator": "icefloe.characterise",
        "devices": {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"},
        "diffusion_um": 0.29, "switch_l_um": 0.15}

# ==================================================================
# Synthetic devices
# ==================================================================
# Square law above vth + 2 s, exponential below with the same slope, so
# gm/ID is 1/s in weak inversion and 2/(vgs - vth) above.
SCALE  = {"tt": 1.0, "ss": 0.8}
PFET   = 0.4
K0     = 2.0e-4
CGG    = 2.0e-15
NOISE0 = 1.0e-24


def slope(temp):
    return 0.04 * (temp + 273.15) / 300.15


def threshold(vsb):
    return 0.4 + 0.1 * vsb


def square(x, s):
    knee = 2.0 * s
    return np.where(x >= knee, x * x, knee * knee * np.exp((np.minimum(x, knee) - knee) / s))


def square_slope(x, s):
    knee = 2.0 * s
    return np.where(x >= knee, 2.0 * x, 2.0 * knee * np.exp((np.minimum(x, knee) - knee) / s))


def strength(corner, dev, temp, l, wf):
    mobility = (300.15 / (temp + 273.15)) ** 1.5
    return SCALE[corner] * (PFET if dev == "pfet" else 1.0) * K0 * mobility * (0.15 / l) * (1.0 + 0.01 * wf)


def current(corner, dev, temp, l, wf, vgs, vds, vsb=0.0):
    x = vgs - threshold(vsb)
    return strength(corner, dev, temp, l, wf) * square(x, slope(temp)) * (1.0 + 0.1 * vds)


def transconductance(corner, dev, temp, l, wf, vgs, vds, vsb=0.0):
    x = vgs - threshold(vsb)
    return strength(corner, dev, temp, l, wf) * square_slope(x, slope(temp)) * (1.0 + 0.1 * vds)


def noise(corner, dev, vgs, vds, freq):
    return SCALE[corner] * NOISE0 * (1.0 + vgs) * (1.0 + vds) * (1000.0 if freq < 10.0 else 1.0)


def conductance(corner, vdd, node):
    return SCALE[corner] * 1.0e-4 * vdd * (2.5 - node)


def mesh(axes, names):
    count = len(names)
    return [axes[name].reshape([-1 if axis == position else 1 for axis in range(count)])
            for position, name in enumerate(names)]


def build(corner):
    axes = grid.expected(SPEC)
    data = {name: values.astype(float) for name, values in axes.items()}
    data["meta"] = np.array(json.dumps(dict(META, corner=corner)))

    temp, l, wf, vsb, vgs, vds = mesh(axes, tables.BIAS_AXES)
    shape = tuple(axes[name].size for name in tables.BIAS_AXES)
    for dev in tables.DEVICES:
        gm = transconductance(corner, dev, temp, l, wf, vgs, vds, vsb)
        bias = {
            "id_w":  current(corner, dev, temp, l, wf, vgs, vds, vsb),
            "gm_w":  gm,
            "gds_w": 0.1 * current(corner, dev, temp, l, wf, vgs, 0.0, vsb),
            "gmb_w": 0.2 * gm,
            "cgg_w": CGG * l,
            "cgs_w": 0.7 * CGG * l,
            "cgd_w": 0.3 * CGG * l,
            "cjd_w": 1.0e-15 + 0.0 * wf,
            "vth":   threshold(vsb),
            "vdsat": np.maximum(vgs - threshold(vsb), 2.0 * slope(temp)),
        }
        for quantity, values in bias.items():
            data[f"{dev}/{quantity}"] = np.broadcast_to(values, shape).astype(np.float32)

        _, _, _, vds_n, vgs_n, freq_n = mesh(axes, tables.NOISE_AXES)
        shape_n = tuple(axes[name].size for name in tables.NOISE_AXES)
        sid = noise(corner, dev, vgs_n, vds_n, 1.0e6) * np.where(freq_n < 10.0, 1000.0, 1.0)
        data[f"{dev}/sid_w"] = np.broadcast_to(sid, shape_n).astype(np.float32)

        _, vdd_s, _, node_s = mesh(axes, tables.SWITCH_AXES)
        shape_s = tuple(axes[name].size for name in tables.SWITCH_AXES)
        switch = {
            "switch_g_w":  conductance(corner, vdd_s, node_s),
            "switch_cj_w": SCALE[corner] * 1.0e-15 * (1.0 + 0.1 * node_s),
            "switch_ij_w": SCALE[corner] * 1.0e-6 * np.maximum(-node_s, 0.0),
        }
        for quantity, values in switch.items():
            data[f"{dev}/{quantity}"] = np.broadcast_to(values, shape_s).astype(np.float32)
    return data


# ==================================================================
# Fixtures
# ==================================================================
@pytest.fixture(scope="module")
def source():
    return {corner: build(corner) for corner in SCALE}


@pytest.fixture(scope="module")
def folder(tmp_path_factory, source):
    # Written without compression, which takes seconds here. The compressed
    # form has a test of its own.
    path = tmp_path_factory.mktemp("tables")
    for corner, data in source.items():
        np.savez(path / f"{corner}.npz", **data)
    return path


@pytest.fixture(scope="module")
def tset(folder):
    return load_tables(folder, SPEC)


@pytest.fixture
def broken(tmp_path, source):
    """Writes ss with one change and loads it alone."""
    def load(change, header_only=False):
        data = {key: values for key, values in source["ss"].items()
                if not header_only or "/" not in key}
        change(data)
        np.savez(tmp_path / "ss.npz", **data)
        return load_tables(tmp_path, Spec(corners=("ss",)))
    return load


# ==================================================================
# Loading
# ==================================================================
def test_loads_every_corner(tset, folder):
    assert tset.corners == ("tt", "ss")
    assert tset.meta["ss"]["corner"] == "ss"
    assert tset.arrays["tt"]["nfet/id_w"].shape == (3, 10, 3, 4, 81, 41)

    open_files = [os.readlink(f"/proc/self/fd/{fd}") for fd in os.listdir("/proc/self/fd")
                  if os.path.islink(f"/proc/self/fd/{fd}")]
    assert not any(name.startswith(str(folder)) for name in open_files)


def test_compressed_table_loads(tmp_path, source):
    # zero tables compress quickly and pass every load check
    data = {key: np.zeros_like(values) if "/" in key else values
            for key, values in source["tt"].items()}
    np.savez_compressed(tmp_path / "tt.npz", **data)
    loaded = load_tables(tmp_path, Spec(corners=("tt",)))
    assert loaded.meta["tt"]["kit"] == "sky130"
    assert not loaded.arrays["tt"]["pfet/sid_w"].any()


def test_missing_corner_is_named(tmp_path, folder):
    shutil.copy(folder / "tt.npz", tmp_path / "tt.npz")
    with pytest.raises(TableError, match=re.escape(f"ss: no table at {tmp_path / 'ss.npz'}")):
        load_tables(tmp_path, SPEC)


def test_random_bytes_are_refused(tmp_path):
    (tmp_path / "ss.npz").write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(TableError, match=r"^ss: .*ss\.npz is not a readable npz"):
        load_tables(tmp_path, Spec(corners=("ss",)))


def test_truncated_archive_is_refused(tmp_path, folder):
    whole = (folder / "ss.npz").read_bytes()
    (tmp_path / "ss.npz").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(TableError, match=r"^ss: .*ss\.npz is not a readable npz"):
        load_tables(tmp_path, Spec(corners=("ss",)))


def test_damaged_member_is_refused(tmp_path, folder):
    # the directory is intact, the data of one array is not
    with zipfile.ZipFile(folder / "ss.npz") as archive:
        start = archive.getinfo("nfet/gm_w.npy").header_offset + 1000
    whole = bytearray((folder / "ss.npz").read_bytes())
    whole[start:start + 16] = bytes(16)
    (tmp_path / "ss.npz").write_bytes(bytes(whole))
    with pytest.raises(TableError, match=r"^ss: .*ss\.npz is not a readable npz \(nfet/gm_w: "):
        load_tables(tmp_path, Spec(corners=("ss",)))


def test_single_array_is_refused(tmp_path):
    with open(tmp_path / "ss.npz", "wb") as handle:
        np.save(handle, np.zeros(3))
    with pytest.raises(TableError, match=r"^ss: .*is not a readable npz \(a single array\)"):
        load_tables(tmp_path, Spec(corners=("ss",)))


def _delete(key):
    return lambda data: data.pop(key)


def _replace(key, value):
    return lambda data: data.__setitem__(key, value)


def _poison(key, index, value):
    def change(data):
        values = data[key].copy()
        values[index] = value
        data[key] = values
    return change


def _meta(**fields):
    return _replace("meta", np.array(json.dumps({**META, "corner": "ss", **fields})))


def _meta_without(key):
    fields = dict(META, corner="ss")
    del fields[key]
    return _replace("meta", np.array(json.dumps(fields)))


VGS_STEP_30MV = np.round(np.arange(0.0, 2.0 + 1e-9, 0.03), 9)

# change to ss, words the error must contain
BROKEN_ARRAYS = [
    ("missing_array",   _delete("nfet/gds_w"),          "ss: nfet/gds_w: missing key"),
    ("missing_noise",   _delete("pfet/sid_w"),          "ss: pfet/sid_w: missing key"),
    ("wrong_shape",     lambda data: data.__setitem__("nfet/cgg_w", data["nfet/cgg_w"][..., :40]),
                        "ss: nfet/cgg_w: wrong shape (3, 10, 3, 4, 81, 40), expected (3, 10, 3, 4, 81, 41)"),
    ("text_array",      _replace("pfet/switch_g_w", np.array(["a", "b"])),
                        "ss: pfet/switch_g_w: expected floating-point values, got <U1"),
    ("integer_array",   lambda data: data.__setitem__("nfet/vdsat", data["nfet/vdsat"].astype(int)),
                        "ss: nfet/vdsat: expected floating-point values, got int64"),
    ("nan_id",          _poison("nfet/id_w", (1, 2, 0, 0, 30, 5), np.nan),
                        "ss: nfet/id_w: non-finite value nan at temp=27 l=0.35 wf=1 vsb=0 vgs=0.75 vds=0.25"),
    ("nan_gm",          _poison("pfet/gm_w", (0, 0, 0, 0, 0, 0), np.nan), "ss: pfet/gm_w: non-finite"),
    ("nan_vth",         _poison("pfet/vth", (2, 9, 2, 3, 80, 40), np.nan), "ss: pfet/vth: non-finite"),
    ("inf_gds",         _poison("nfet/gds_w", (0, 0, 0, 0, 0, 0), np.inf),
                        "ss: nfet/gds_w: non-finite value inf"),
]

# Meta and axes are checked before any array is read, so these files hold
# nothing else. A header that passed would fail on the first array instead.
BROKEN_HEADERS = [
    ("missing_axis",    _delete("tg_node"),             "ss: axis tg_node: missing key"),
    ("missing_meta",    _delete("meta"),                "ss: meta: missing key"),
    ("meta_corner",     _meta(corner="tt"),             "ss: meta: corner is 'tt', expected 'ss'"),
    ("meta_kit",        _meta(kit="nokit"),             "ss: meta: kit is 'nokit', expected 'sky130'"),
    ("meta_generator",  _meta(generator="other"),       "ss: meta: generator is 'other'"),
    ("meta_devices",    _meta(devices={"nfet": "sky130_fd_pr__nfet_01v8"}), "ss: meta: devices is"),
    ("meta_diffusion",  _meta(diffusion_um=0.3),        "ss: meta: diffusion_um is 0.3, expected 0.29"),
    ("meta_switch_l",   _meta_without("switch_l_um"),   "ss: meta: switch_l_um: missing key"),
    ("meta_not_json",   _replace("meta", np.array("{corner: ss")), "ss: meta: not valid JSON"),
    ("meta_list",       _replace("meta", np.array("[1, 2]")), "ss: meta: expected a JSON object"),
    ("meta_numbers",    _replace("meta", np.zeros(2)),  "ss: meta: expected a JSON string"),
    ("vgs_step_30mv",   _replace("vgs", VGS_STEP_30MV),
                        "ss: axis vgs is off the grid: 67 points, the grid has 81"),
    ("length_off",      _replace("l", np.array([0.15, 0.25, 0.35, 0.55, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0])),
                        "ss: axis l is off the grid: point 3 is 0.55 um, the grid has 0.5"),
    ("temp_of_another", _replace("temp", np.array([-40.0, 27.0, 85.0])),
                        "ss: axis temp is off the grid: point 2 is 85 C, the grid has 125"),
    ("supply_just_off", _replace("tg_vdd", np.array([1.62, 1.8, 1.98 + 2e-6])),
                        "ss: axis tg_vdd is off the grid: point 2"),
    ("axis_2d",         _replace("wf", np.ones((3, 1))), "ss: axis wf: expected a 1-d array"),
    ("good_header",     lambda data: None,              "ss: nfet/id_w: missing key"),
]


@pytest.mark.parametrize("change, words", [case[1:] for case in BROKEN_ARRAYS],
                         ids=[case[0] for case in BROKEN_ARRAYS])
def test_broken_array_is_refused(broken, change, words):
    with pytest.raises(TableError, match="^" + re.escape(words)):
        broken(change)


@pytest.mark.parametrize("change, words", [case[1:] for case in BROKEN_HEADERS],
                         ids=[case[0] for case in BROKEN_HEADERS])
def test_broken_header_is_refused(broken, change, words):
    with pytest.raises(TableError, match="^" + re.escape(words)):
        broken(change, header_only=True)


def test_supply_within_tolerance_loads(broken):
    loaded = broken(_replace("tg_vdd", np.array([1.62, 1.8, 1.98 + 5e-7])))
    assert loaded.corners == ("ss",)


def test_nan_outside_the_required_quantities_refuses_only_its_lookups(broken):
    loaded = broken(_poison("nfet/gds_w", (1, 4, 0, 0, 24, 18), np.nan))
    with pytest.raises(TableError, match=r"^ss nfet: no gain at temp=27 l=0\.75"):
        loaded.value("ss", "nfet", "gain", 27.0, 0.75, 1.0, 0.61, 0.9)
    assert loaded.value("ss", "nfet", "gain", 27.0, 0.75, 1.0, 0.7, 0.9) > 0.0


def test_table_of_other_devices_is_refused(folder):
    spec = Spec(corners=("tt",))
    spec.nfet = "sky130_fd_pr__nfet_01v8_lvt"
    spec.pfet = "sky130_fd_pr__pfet_01v8"
    with pytest.raises(TableError, match=r"^tt: meta: devices is .*'sky130_fd_pr__nfet_01v8_lvt'"):
        load_tables(folder, spec)


@pytest.mark.parametrize("corners, words", [
    (("tt", "xx"),  "xx: not a process corner"),
    (("tt", "tt"),  "tt: named twice"),
    ((),            "specification: corners: the list is empty"),
    ("tt",          "specification: corners: expected a list"),
])
def test_bad_corner_list_is_refused(folder, corners, words):
    with pytest.raises(TableError, match="^" + re.escape(words)):
        load_tables(folder, Spec(corners=corners))


# ==================================================================
# Bias lookup
# ==================================================================
def test_grid_point_is_the_table_value(tset):
    got = tset.value("tt", "nfet", "id_w", 27.0, 0.5, 2.0, 0.6, 0.9)
    assert got == pytest.approx(float(current("tt", "nfet", 27.0, 0.5, 2.0, 0.6, 0.9)), rel=1e-6)


def test_off_grid_vgs_vds_and_length(tset):
    # l is the geometric mean of 0.5 and 0.75, half a step in log(l), where
    # the geometric blend of a 1/l strength is exact
    l = math.sqrt(0.5 * 0.75)
    got = tset.value("tt", "nfet", "id_w", 27.0, l, 1.0, 0.6125, 0.9125)
    hand = K0 * 1.01 * (0.15 / l) * (0.2 * 0.225) * (1.0 + 0.1 * 0.9125)
    assert got == pytest.approx(hand, rel=1e-5)


def test_current_between_gate_voltages_is_geometric(tset):
    low = float(current("tt", "nfet", 27.0, 0.5, 1.0, 0.6, 0.9))
    high = float(current("tt", "nfet", 27.0, 0.5, 1.0, 0.625, 0.9))
    got = tset.value("tt", "nfet", "id_w", 27.0, 0.5, 1.0, 0.61, 0.9)
    assert got == pytest.approx(low ** 0.6 * high ** 0.4, rel=1e-5)
    assert got < 0.6 * low + 0.4 * high


def test_current_between_lengths_is_geometric(tset):
    short = float(current("tt", "pfet", 125.0, 0.5, 4.0, 0.8, 0.6))
    long = float(current("tt", "pfet", 125.0, 0.75, 4.0, 0.8, 0.6))
    fraction = math.log(0.6 / 0.5) / math.log(0.75 / 0.5)
    got = tset.value("tt", "pfet", "id_w", 125.0, 0.6, 4.0, 0.8, 0.6)
    assert got == pytest.approx(short ** (1.0 - fraction) * long ** fraction, rel=1e-5)


def test_current_on_the_grid_is_unchanged(tset):
    for l, vgs in ((0.5, 0.6), (2.0, 1.375), (8.0, 0.2)):
        got = tset.value("ss", "pfet", "id_w", 125.0, l, 2.0, vgs, 0.45)
        assert got == pytest.approx(float(current("ss", "pfet", 125.0, l, 2.0, vgs, 0.45)),
                                    rel=1e-6)


def test_other_quantities_stay_linear(tset):
    fraction = math.log(0.6 / 0.5) / math.log(0.75 / 0.5)
    got = tset.value("tt", "nfet", "cgg_w", 27.0, 0.6, 1.0, 0.61, 0.9)
    assert got == pytest.approx(CGG * (0.5 + fraction * 0.25), rel=1e-5)

    corners = [[float(transconductance("tt", "nfet", 27.0, l, 1.0, vgs, 0.9))
                for vgs in (0.6, 0.625)] for l in (0.5, 0.75)]
    along_vgs = [0.6 * low + 0.4 * high for low, high in corners]
    hand = (1.0 - fraction) * along_vgs[0] + fraction * along_vgs[1]
    got = tset.value("tt", "nfet", "gm_w", 27.0, 0.6, 1.0, 0.61, 0.9)
    assert got == pytest.approx(hand, rel=1e-5)


def test_current_density_is_met_off_the_grid(tset):
    target = 3.0e-7
    got = tset.at_current_density("tt", "pfet", "id_w", 27.0, 0.6, 2.0, target, 0.45)
    assert got == pytest.approx(target, rel=1e-9)


# poisoned point: temp=27 l=0.5 wf=1 vsb=0 vgs=0.6, at vds 0.9 or at vds 0
ZERO_CURRENT = (1, 3, 0, 0, 24, 18)
ZERO_DRAIN = (1, 3, 0, 0, 24, 0)


@pytest.mark.parametrize("value, l, vgs, words", [
    (0.0,    0.5, 0.61, "id_w is 0 at the table point vgs=0.6, so it cannot be interpolated in "
                        "log(id_w) at temp=27 l=0.5 wf=1 vgs=0.61 vds=0.9 vsb=0"),
    (-1e-12, 0.6, 0.6,  "id_w is -1e-12 at the table point l=0.5 vgs=0.6, so it cannot be "
                        "interpolated in log(id_w) at temp=27 l=0.6 wf=1 vgs=0.6 vds=0.9 vsb=0"),
])
def test_current_not_positive_is_refused(broken, value, l, vgs, words):
    loaded = broken(_poison("nfet/id_w", ZERO_CURRENT, value))
    assert loaded.value("ss", "nfet", "id_w", 27.0, 0.5, 1.0, 0.6, 0.9) == np.float32(value)
    with pytest.raises(TableError, match="^ss nfet: " + re.escape(words)):
        loaded.value("ss", "nfet", "id_w", 27.0, l, 1.0, vgs, 0.9)


def test_current_density_past_a_zero_current_is_refused(broken):
    loaded = broken(_poison("nfet/id_w", ZERO_CURRENT, 0.0))
    with pytest.raises(TableError, match=r"^ss nfet: id_w is 0 at the table point l=0\.5 vgs=0\.6, "
                                         r"so it cannot be interpolated in log\(id_w\) at temp=27 l=0\.6"):
        loaded.at_current_density("ss", "nfet", "vgs", 27.0, 0.6, 1.0, 1.0e-6, 0.9)


def test_zero_drain_bias_blends_linearly(broken):
    loaded = broken(_poison("nfet/id_w", ZERO_DRAIN, 0.0))
    high = float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.0))
    got = loaded.value("ss", "nfet", "id_w", 27.0, 0.5, 1.0, 0.61, 0.0)
    assert got == pytest.approx(0.4 * high, rel=1e-5)

    # just above zero the vds blend comes first and leaves a positive current
    low = 0.2 * float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.6, 0.05))
    high = 0.8 * high + 0.2 * float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.05))
    got = loaded.value("ss", "nfet", "id_w", 27.0, 0.5, 1.0, 0.61, 0.01)
    assert got == pytest.approx(low ** 0.6 * high ** 0.4, rel=1e-5)


def test_negative_current_in_the_first_drain_step_blends_linearly(broken):
    loaded = broken(_poison("nfet/id_w", ZERO_DRAIN, -1.0e-3))
    low = -0.8e-3 + 0.2 * float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.6, 0.05))
    high = (0.8 * float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.0))
            + 0.2 * float(current("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.05)))
    got = loaded.value("ss", "nfet", "id_w", 27.0, 0.5, 1.0, 0.61, 0.01)
    assert got == pytest.approx(0.6 * low + 0.4 * high, rel=1e-5)


def test_off_grid_source_bias(tset):
    got = tset.value("tt", "pfet", "vth", 27.0, 1.0, 4.0, 0.8, 0.5, vsb=0.3)
    assert got == pytest.approx(0.43, abs=1e-6)


def test_derived_quantities(tset):
    assert tset.value("tt", "nfet", "gm_id", 27.0, 0.5, 1.0, 0.6, 0.9) == pytest.approx(10.0, rel=1e-5)
    # formed at 0.6 and 0.625 first, then interpolated
    got = tset.value("tt", "nfet", "gm_id", 27.0, 0.5, 1.0, 0.6125, 0.9)
    assert got == pytest.approx((2.0 / 0.2 + 2.0 / 0.225) / 2.0, rel=1e-5)
    assert tset.value("tt", "nfet", "gain", 27.0, 0.5, 1.0, 0.6, 0.9) == pytest.approx(109.0, rel=1e-5)
    gm = float(transconductance("tt", "nfet", 27.0, 0.5, 1.0, 0.6, 0.9))
    hand = gm / (2.0 * math.pi * CGG * 0.5)
    assert tset.value("tt", "nfet", "ft", 27.0, 0.5, 1.0, 0.6, 0.9) == pytest.approx(hand, rel=1e-5)
    got = tset.value("tt", "nfet", "vov", 27.0, 0.5, 1.0, 0.6125, 0.9, vsb=0.3)
    assert got == pytest.approx(0.6125 - 0.43, abs=1e-6)


AXIS_ENDS = [
    ("l",   0.149,  "l 0.149 um is outside the table (0.15 to 8)"),
    ("l",   8.001,  "l 8.001 um is outside the table (0.15 to 8)"),
    ("vgs", -0.001, "vgs -0.001 V is outside the table (0 to 2)"),
    ("vgs", 2.001,  "vgs 2.001 V is outside the table (0 to 2)"),
    ("vds", -0.001, "vds -0.001 V is outside the table (0 to 2)"),
    ("vds", 2.001,  "vds 2.001 V is outside the table (0 to 2)"),
    ("vsb", -0.001, "vsb -0.001 V is outside the table (0 to 0.6)"),
    ("vsb", 0.601,  "vsb 0.601 V is outside the table (0 to 0.6)"),
]
INSIDE = {"l": 0.5, "vgs": 0.6, "vds": 0.9, "vsb": 0.0}


@pytest.mark.parametrize("name, value, words", AXIS_ENDS,
                         ids=[f"{name}={value}" for name, value, _ in AXIS_ENDS])
def test_point_past_an_axis_end_is_refused(tset, name, value, words):
    bias = dict(INSIDE, **{name: value})
    with pytest.raises(TableError, match="^tt nfet: " + re.escape(words)):
        tset.value("tt", "nfet", "id_w", 27.0, bias["l"], 1.0, bias["vgs"], bias["vds"], bias["vsb"])


@pytest.mark.parametrize("name, value", [("l", 8.0), ("l", 0.15), ("vgs", 2.0), ("vgs", 0.0),
                                         ("vds", 2.0), ("vds", 0.0), ("vsb", 0.6)])
def test_axis_end_itself_is_accepted(tset, name, value):
    bias = dict(INSIDE, **{name: value})
    assert tset.value("tt", "nfet", "vth", 27.0, bias["l"], 1.0, bias["vgs"], bias["vds"],
                      bias["vsb"]) == pytest.approx(threshold(bias["vsb"]), abs=1e-6)


@pytest.mark.parametrize("temp, wf, words", [
    (30.0,  1.0, "temp 30 C is not a table value (-40, 27, 125)"),
    (124.9, 1.0, "temp 124.9 C is not a table value"),
    (27.0,  1.5, "wf 1.5 um is not a table value (1, 2, 4)"),
    (27.0,  4.1, "wf 4.1 um is not a table value"),
])
def test_temperature_and_width_off_the_grid_are_refused(tset, temp, wf, words):
    with pytest.raises(TableError, match="^tt nfet: " + re.escape(words)):
        tset.value("tt", "nfet", "id_w", temp, 0.5, wf, 0.6, 0.9)


@pytest.mark.parametrize("corner, dev, quantity, vgs, words", [
    ("ff",  "nfet", "id_w",  0.6,   "ff: not in the table set (tt, ss)"),
    ("tt",  "nmos", "id_w",  0.6,   "tt: unknown device 'nmos'"),
    ("tt",  "nfet", "id",    0.6,   "tt nfet: unknown quantity 'id'"),
    ("tt",  "nfet", "id_w",  "0.6", "tt nfet: vgs: expected a number"),
    ("tt",  "nfet", "id_w",  np.nan, "tt nfet: vgs: expected a finite number"),
])
def test_bad_lookup_arguments_are_refused(tset, corner, dev, quantity, vgs, words):
    with pytest.raises(TableError, match="^" + re.escape(words)):
        tset.value(corner, dev, quantity, 27.0, 0.5, 1.0, vgs, 0.9)


# ==================================================================
# Bias from current density and gm/ID
# ==================================================================
def test_at_current_density(tset):
    target = float(current("tt", "nfet", 27.0, 0.5, 1.0, 0.61, 0.9))
    low = float(current("tt", "nfet", 27.0, 0.5, 1.0, 0.6, 0.9))
    high = float(current("tt", "nfet", 27.0, 0.5, 1.0, 0.625, 0.9))
    fraction = math.log(target / low) / math.log(high / low)
    hand = 0.6 + 0.025 * fraction

    got = tset.at_current_density("tt", "nfet", "vgs", 27.0, 0.5, 1.0, target, 0.9)
    assert got == pytest.approx(hand, abs=1e-6)
    low_gm = float(transconductance("tt", "nfet", 27.0, 0.5, 1.0, 0.6, 0.9))
    high_gm = float(transconductance("tt", "nfet", 27.0, 0.5, 1.0, 0.625, 0.9))
    got = tset.at_current_density("tt", "nfet", "gm_w", 27.0, 0.5, 1.0, target, 0.9)
    assert got == pytest.approx(low_gm + fraction * (high_gm - low_gm), rel=1e-5)


def test_current_density_in_weak_inversion(tset):
    # exponential below the knee, so log(id) is exact there
    target = float(current("tt", "pfet", 27.0, 1.0, 2.0, 0.21, 0.5))
    got = tset.at_current_density("tt", "pfet", "vgs", 27.0, 1.0, 2.0, target, 0.5)
    assert got == pytest.approx(0.21, abs=1e-5)


@pytest.mark.parametrize("id_w, words", [
    (1.0,     "id_w 1 A/um is not reached"),
    (1.0e-30, "id_w 1e-30 A/um is below the table"),
    (0.0,     "id_w: expected a positive current density"),
])
def test_current_density_off_the_table_is_refused(tset, id_w, words):
    with pytest.raises(TableError, match="^tt nfet: " + re.escape(words)):
        tset.at_current_density("tt", "nfet", "vgs", 27.0, 0.5, 1.0, id_w, 0.9)


def test_at_gm_id(tset):
    # 2/x is 40/3 at vgs 0.55 and 80/7 at 0.575, so 12 lies 0.7 of the way
    assert tset.at_gm_id("tt", "nfet", "vgs", 27.0, 0.5, 1.0, 12.0, 0.9) == pytest.approx(0.5675, abs=1e-6)
    assert tset.at_gm_id("tt", "nfet", "gm_id", 27.0, 0.5, 1.0, 12.0, 0.9) == pytest.approx(12.0, rel=1e-6)
    # 25 on the weak-inversion plateau at 0.475, 20 at 0.5
    assert tset.at_gm_id("tt", "nfet", "vgs", 27.0, 0.5, 1.0, 22.0, 0.9) == pytest.approx(0.49, abs=1e-5)


def test_gm_id_above_the_peak_is_refused(tset):
    # the peak is 1/s: 25 at 27 C, 18.85 at 125 C
    assert tset.at_gm_id("tt", "nfet", "vgs", 27.0, 0.5, 1.0, 22.0, 0.9) < 0.5
    with pytest.raises(TableError, match=r"^tt nfet: gm/ID 22 1/V is not reached at temp=125 "
                                         r"l=0\.5 wf=1 vds=0\.9 vsb=0, the peak is 18\.85 1/V"):
        tset.at_gm_id("tt", "nfet", "vgs", 125.0, 0.5, 1.0, 22.0, 0.9)
    with pytest.raises(TableError, match="the peak is 25 1/V"):
        tset.at_gm_id("tt", "nfet", "vgs", 27.0, 0.5, 1.0, 25.01, 0.9)


def test_gm_id_below_the_table_is_refused(tset):
    with pytest.raises(TableError, match=r"^tt nfet: gm/ID 1 1/V is below the table"):
        tset.at_gm_id("tt", "nfet", "vgs", 27.0, 0.5, 1.0, 1.0, 0.9)


# ==================================================================
# Noise and switch
# ==================================================================
def test_noise_density(tset):
    got = tset.noise_density("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.6, 1.0)
    assert got == pytest.approx(noise("ss", "nfet", 0.625, 0.6, 1.0), rel=1e-5)
    got = tset.noise_density("ss", "nfet", 27.0, 0.5, 1.0, 0.625, 0.6, 1.0e6)
    assert got == pytest.approx(noise("ss", "nfet", 0.625, 0.6, 1.0e6), rel=1e-5)


@pytest.mark.parametrize("vgs, vds, freq, words", [
    (0.6, 0.29,  1.0,   "noise_vds 0.29 V is outside the table (0.3 to 0.9)"),
    (0.6, 0.91,  1.0,   "noise_vds 0.91 V is outside the table (0.3 to 0.9)"),
    (2.01, 0.6,  1.0,   "noise_vgs 2.01 V is outside the table (0 to 2)"),
    (0.6, 0.6,   10.0,  "freq 10 Hz is not a table value (1, 1e+06)"),
])
def test_noise_off_the_table_is_refused(tset, vgs, vds, freq, words):
    with pytest.raises(TableError, match="^tt nfet: " + re.escape(words)):
        tset.noise_density("tt", "nfet", 27.0, 0.5, 1.0, vgs, vds, freq)


def test_switch(tset):
    got = tset.switch_conductance("tt", "pfet", 125.0, 1.8, 2.0, 0.555)
    assert got == pytest.approx(conductance("tt", 1.8, 0.555), rel=1e-5)
    got = tset.switch_junction_cap("ss", "nfet", -40.0, 1.62, 1.0, 0.555)
    assert got == pytest.approx(0.8e-15 * 1.0555, rel=1e-5)
    got = tset.switch_junction_current("tt", "nfet", 27.0, 1.98, 4.0, -0.255)
    assert got == pytest.approx(1.0e-6 * 0.255, rel=1e-5)


@pytest.mark.parametrize("vdd, node, words", [
    (1.7,  0.5,   "tg_vdd 1.7 V is not a table value (1.62, 1.8, 1.98)"),
    (1.8,  -0.31, "tg_node -0.31 V is outside the table (-0.3 to 2)"),
    (1.8,  2.01,  "tg_node 2.01 V is outside the table (-0.3 to 2)"),
])
def test_switch_off_the_table_is_refused(tset, vdd, node, words):
    with pytest.raises(TableError, match="^tt nfet: " + re.escape(words)):
        tset.switch_conductance("tt", "nfet", 27.0, vdd, 1.0, node)


# ==================================================================
# Worst case
# ==================================================================
@pytest.fixture(scope="module")
def tset_reversed(folder):
    return load_tables(folder, Spec(corners=("ss", "tt")))


@pytest.mark.parametrize("pick, corner", [("max", "tt"), ("min", "ss")])
def test_worst_over_corners_in_both_orders(tset, tset_reversed, pick, corner):
    def drain(name):
        return tset.value(name, "nfet", "id_w", 27.0, 0.5, 1.0, 0.6, 0.9)

    hand = float(current(corner, "nfet", 27.0, 0.5, 1.0, 0.6, 0.9))
    for table_set in (tset, tset_reversed):
        value, found = table_set.worst(drain, pick)
        assert found == corner
        assert value == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("values, pick, expected", [
    ({"tt": 2.0, "ss": 1.0}, "max", (2.0, "tt")),
    ({"ss": 1.0, "tt": 2.0}, "max", (2.0, "tt")),
    ({"tt": 2.0, "ss": 1.0}, "min", (1.0, "ss")),
    ({"ss": 1.0, "tt": 2.0}, "min", (1.0, "ss")),
    ({"tt": -1.0, "ss": -3.0}, "max", (-1.0, "tt")),
    ({"ss": 5.0, "tt": 5.0}, "max", (5.0, "ss")),
    ({"tt": 5.0, "ss": 5.0}, "min", (5.0, "tt")),
])
def test_worst_picks_and_ties(values, pick, expected):
    assert tables.worst(list(values), values.__getitem__, pick) == expected


@pytest.mark.parametrize("values, pick, words", [
    ({"tt": 1.0, "ss": float("nan")}, "max", "ss: result: expected a finite number"),
    ({"tt": 1.0, "ss": None},         "min", "ss: result: expected a number"),
    ({"tt": 1.0},                     "mean", "pick 'mean': expected 'max' or 'min'"),
    ({},                              "max", "no corners to pick from"),
])
def test_worst_refuses_an_undecided_result(values, pick, words):
    with pytest.raises(TableError, match="^" + re.escape(words)):
        tables.worst(list(values), values.__getitem__, pick)


def test_worst_passes_a_failed_lookup_on(tset):
    with pytest.raises(TableError, match="^tt nfet: gm/ID 22 1/V is not reached"):
        tset.worst(lambda name: tset.at_gm_id(name, "nfet", "vgs", 125.0, 0.5, 1.0, 22.0, 0.9))
