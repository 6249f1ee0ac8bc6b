# ------------------------------------------------------------------
# test_mismatch.py  kit mismatch coefficients and Monte Carlo check
# ------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest

from icefloe import mismatch
from icefloe.mismatch import MismatchError

ROOT    = Path(__file__).parents[1]
EXCERPT = ROOT / "tests" / "fixtures" / "mismatch"

NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8"
NOSUCH = "sky130_fd_pr__nfet_01v8_nosuch"


def nfet_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def kit_copy(folder, global_edit=None, fet_edit=None):
    """The kit excerpt with one text replacement in either file."""
    for name, edit in ((mismatch.GLOBAL_FILE, global_edit), (mismatch.FET_FILE, fet_edit)):
        text = (EXCERPT / name).read_text()
        if edit is not None:
            old, new = edit
            assert old in text
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return folder


# ==================================================================
# Kit coefficients
# ==================================================================

def test_avt_read_from_kit():
    assert mismatch.avt(NFET) == pytest.approx(3.356, abs=1e-9)
    assert mismatch.avt(PFET) == pytest.approx(5.856, abs=1e-9)


@pytest.mark.parametrize("w, l", [(4.0, 1.0), (1.0, 0.5)])
def test_geometry_factor_from_kit(w, l):
    assert mismatch.geometry_factor(NFET, w, l) == pytest.approx(nfet_factor(w, l), rel=1e-12)
    assert mismatch.geometry_factor(PFET, w, l) == 1.0


def test_hand_factors():
    # the nfet factor at both geometries, worked by hand
    assert nfet_factor(4.0, 1.0) == pytest.approx(1.056 * 1.02625 * 1.013, rel=1e-12)
    assert nfet_factor(1.0, 0.5) == pytest.approx(1.120 * 1.210 * 1.111, rel=1e-12)


def test_sigma_vt():
    assert mismatch.sigma_vt(NFET, 4.0, 1.0) == pytest.approx(3.356 * nfet_factor(4, 1) / 2)
    assert mismatch.sigma_vt(PFET, 1.0, 0.5) == pytest.approx(5.856 / math.sqrt(0.5))


def test_excerpt_agrees_with_kit():
    for device in (NFET, PFET):
        assert mismatch.avt(device, EXCERPT) == mismatch.avt(device)
        assert mismatch.geometry_factor(device, 1.0, 0.5, EXCERPT) == \
            mismatch.geometry_factor(device, 1.0, 0.5)


def test_neighbour_before_device_is_not_taken(tmp_path):
    nfet = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
    lvt = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
    folder = kit_copy(tmp_path, global_edit=(nfet + lvt, lvt + nfet))
    assert mismatch.avt(NFET, folder) == pytest.approx(3.356, abs=1e-9)


NFET_PARAMETER = "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"
NFET_DELVTO    = "delvto = {swx_vth*(0.008*8/l+0.992)"
PFET_TERM      = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor"

# device, edit of models_global, edit of models_fet, words of the error
REJECTED = {
    "missing_parameter": (NFET, (NFET_PARAMETER, "sw_other = 3.356e-03"), None,
                          "no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    "garbled_value":     (NFET, (NFET_PARAMETER, NFET_PARAMETER.replace("3.356", "3.3.56")),
                          None, "'3.3.56e-03' .* is not a positive number"),
    "expression_value":  (NFET, (NFET_PARAMETER, NFET_PARAMETER.replace("3.356e-03", "{2*x}")),
                          None, "is not a positive number"),
    "empty_value":       (NFET, (NFET_PARAMETER, NFET_PARAMETER.replace("3.356e-03", "")),
                          None, "is not a positive number"),
    "negative_value":    (NFET, (NFET_PARAMETER, NFET_PARAMETER.replace("3.356", "-3.356")),
                          None, "is not a positive number"),
    "set_twice":         (NFET, (NFET_PARAMETER, NFET_PARAMETER + "\n+ " + NFET_PARAMETER),
                          None, "is set 2 times"),
    "device_absent":     (NOSUCH, None, None, "no parameter sw_mm_vth0_" + NOSUCH),
    "exp_in_factor":     (NFET, None, (NFET_DELVTO, NFET_DELVTO.replace("*(", "*exp(", 1)),
                          "cannot evaluate .*'exp' is not a number, w or l"),
    "foreign_name":      (NFET, None, (NFET_DELVTO, NFET_DELVTO.replace("0.992", "0.992*mult")),
                          "'mult' is not a number, w or l"),
    "exp_around_term":   (PFET, None, (PFET_TERM, "+exp(sw_mm_vth0_sky130_fd_pr__pfet_01v8)"
                                                  "*mismatch_factor"),
                          "mismatch term in delvto is not of the form"),
    "holder_squared":    (NFET, None, (NFET_DELVTO, NFET_DELVTO.replace("swx_vth", "swx_vth*swx_vth")),
                          "swx_vth is not a plain multiplier"),
    "holder_divides":    (NFET, None, (NFET_DELVTO, NFET_DELVTO.replace("{swx_vth", "{1/swx_vth")),
                          "swx_vth enters delvto other than as a multiplier"),
    "no_delvto":         (NFET, None, (NFET_DELVTO, "mulu0 = {swx_vth*(0.008*8/l+0.992)"),
                          "no single delvto"),
    "unreadable_token":  (NFET, None, (NFET_DELVTO, NFET_DELVTO.replace("8/l", "8/l^2")),
                          "cannot read"),
    "no_ends":           (PFET, None, (".ends sky130_fd_pr__pfet_01v8", ""), "has no .ends"),
}


@pytest.mark.parametrize("case", REJECTED)
def test_rejected_excerpt(case, tmp_path):
    device, global_edit, fet_edit, words = REJECTED[case]
    folder = kit_copy(tmp_path, global_edit, fet_edit)
    with pytest.raises(MismatchError, match=re.escape(device) + ".*" + words):
        mismatch.sigma_vt(device, 4.0, 1.0, folder)


def test_subckt_absent():
    with pytest.raises(MismatchError, match=NOSUCH + ": 0 subckt definitions"):
        mismatch.geometry_factor(NOSUCH, 4.0, 1.0, EXCERPT)


@pytest.mark.parametrize("reader", [mismatch.avt, lambda device, folder:
                                    mismatch.geometry_factor(device, 4.0, 1.0, folder)])
def test_missing_kit_file(reader, tmp_path):
    with pytest.raises(MismatchError, match=NFET + ": cannot read"):
        reader(NFET, tmp_path)


@pytest.mark.parametrize("w, l", [(0.0, 1.0), (4.0, -1.0), (math.nan, 1.0), (True, 1.0),
                                  ("4", 1.0)])
def test_bad_size(w, l):
    with pytest.raises(MismatchError, match=NFET + ": [WL] = .* not a positive length"):
        mismatch.sigma_vt(NFET, w, l, EXCERPT)


# ==================================================================
# Deck output
# ==================================================================

ROLES = ["nfet", "pfet"]


def deck_output(samples=2, skip=None, replace=None):
    lines = ["Circuit: * mismatch  threshold voltage of device pairs at tt_mm"]
    for role in ROLES:
        for geometry in (1, 2):
            for pair in range(1, samples + 1):
                for side in "ab":
                    line = f"mismatch {role} {geometry} {pair} {side} 0.5{pair}{geometry}"
                    if line.startswith(skip or "\0"):
                        continue
                    if replace and line.startswith(replace[0]):
                        line = replace[1]
                    lines.append(line)
    return "\n".join(lines) + "\n"


def test_read_vth():
    values = mismatch.read_vth(deck_output(), ROLES, 2, 2)
    assert len(values) == 16
    assert values[("pfet", 2, 1, "b")] == pytest.approx(0.512)


@pytest.mark.parametrize("output, words", [
    (deck_output(skip="mismatch pfet 2 2 b"), "lacks 1 vth lines, first pfet geometry 2 pair 2b"),
    (deck_output(replace=("mismatch nfet 1 1 a", "mismatch nfet 1 1 a nan")), "cannot read"),
    (deck_output(replace=("mismatch nfet 1 1 a", "mismatch nfet 1 1 a")), "cannot read"),
    (deck_output(replace=("mismatch nfet 1 1 a", "mismatch nfet 1 1 a 0.5 V")), "cannot read"),
    (deck_output(replace=("mismatch nfet 1 1 a", "mismatch nfet 1 1 b 0.5")), "twice"),
    (deck_output() + "mismatch nfet 3 1 a 0.5\n", "unexpected"),
    ("", "lacks 16 vth lines"),
])
def test_read_vth_rejects(output, words):
    with pytest.raises(MismatchError, match=words):
        mismatch.read_vth(output, ROLES, 2, 2)


# ==================================================================
# Result check
# ==================================================================

def case(target, samples=40, device=NFET, **changes):
    entry = {"role": "nfet", "device": device, "samples": samples, "seed": 17, "w": 4.0,
             "l": 1.0, "predicted_mv": 2.0, "sampled_mv": 2.0 * target, "ratio": target}
    entry.update(changes)
    return entry


@pytest.mark.parametrize("ratio", [0.751, 1.0, 1.329])
def test_check_passes_inside(ratio):
    mismatch.check({"cases": [case(ratio)]})


@pytest.mark.parametrize("ratio", [0.749, 1.331])
def test_check_fails_outside(ratio):
    with pytest.raises(MismatchError, match="outside 0.75 to 1.33"):
        mismatch.check({"cases": [case(ratio)]})


@pytest.mark.parametrize("samples", [39, 41, 40.5])
def test_check_sample_count(samples):
    with pytest.raises(MismatchError, match="samples, expected 40"):
        mismatch.check({"cases": [case(1.0, samples=samples)]})


@pytest.mark.parametrize("changes, words", [
    ({"sampled_mv": math.nan, "ratio": math.nan}, "sampled_mv, ratio not a finite number"),
    ({"predicted_mv": math.inf}, "predicted_mv not a finite number"),
    ({"seed": None}, "seed not a finite number"),
    ({"samples": True}, "samples not a finite number"),
    ({"ratio": "1.0"}, "ratio not a finite number"),
    ({"predicted_mv": 0.0}, "predicted sigma 0.0 mV is not positive"),
    ({"ratio": 1.1}, "ratio 1.1 is not sampled over predicted"),
])
def test_check_garbled(changes, words):
    with pytest.raises(MismatchError, match=words):
        mismatch.check({"cases": [case(1.0, **changes)]})


def test_check_missing_value():
    entry = case(1.0)
    del entry["sampled_mv"]
    with pytest.raises(MismatchError, match="missing sampled_mv"):
        mismatch.check({"cases": [entry]})


@pytest.mark.parametrize("result", [{}, {"cases": []}, {"cases": "none"}, [], None])
def test_check_no_cases(result):
    with pytest.raises(MismatchError, match="holds no cases"):
        mismatch.check(result)


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_the_failing_case(order):
    cases = [case(1.0, device=NFET), case(1.4, device=PFET)][::order]
    with pytest.raises(MismatchError) as failure:
        mismatch.check({"cases": cases})
    assert PFET in str(failure.value)
    assert NFET not in str(failure.value)


def test_write_round_trip(tmp_path):
    result = {"corner": "tt_mm", "seed": 17, "cases": [case(1.0)]}
    path = mismatch.write(result, tmp_path / "out" / "mismatch.json")
    assert json.loads(path.read_text()) == result


def test_write_refuses_nan(tmp_path):
    with pytest.raises(MismatchError, match="JSON cannot carry"):
        mismatch.write({"cases": [case(math.nan)]}, tmp_path / "mismatch.json")
    assert not (tmp_path / "mismatch.json").exists()


# ==================================================================
# Monte Carlo at tt
# ==================================================================

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return {name: mismatch.monte_carlo(NFET, PFET, folder / name, seed=seed)
            for name, seed in (("first", 17), ("again", 17), ("other", 18))}


@pytest.mark.parametrize("nfet, seed, samples, words", [
    (NOSUCH, 17, 40, NOSUCH + ": 0 subckt definitions"),
    (NFET,   0,  40, "seed = 0"),
    (NFET,   True, 40, "seed = True"),
    (NFET,   17, 1,  "samples = 1"),
    (NFET,   17, 40.0, "samples = 40.0"),
])
def test_monte_carlo_refuses_before_running(nfet, seed, samples, words, tmp_path):
    with pytest.raises(MismatchError, match=words):
        mismatch.monte_carlo(nfet, PFET, tmp_path / "run", seed=seed, samples=samples)
    assert not (tmp_path / "run").exists()


def test_monte_carlo_within_bounds(runs, tmp_path):
    result = runs["first"]
    mismatch.check(result)
    cells = {(entry["device"], entry["w"], entry["l"]) for entry in result["cases"]}
    assert cells == {(device, w, l) for device in (NFET, PFET) for w, l in mismatch.GEOMETRIES}
    for entry in result["cases"]:
        assert entry["predicted_mv"] == pytest.approx(
            math.sqrt(2) * mismatch.sigma_vt(entry["device"], entry["w"], entry["l"]))
        print(f"{entry['device']} W={entry['w']} L={entry['l']}: predicted "
              f"{entry['predicted_mv']:.3f} mV, sampled {entry['sampled_mv']:.3f} mV, "
              f"ratio {entry['ratio']:.3f}")
    path = mismatch.write(result, tmp_path / "mismatch.json")
    mismatch.check(json.loads(path.read_text()))


def test_monte_carlo_repeats_with_its_seed(runs):
    first = [entry["sampled_mv"] for entry in runs["first"]["cases"]]
    again = [entry["sampled_mv"] for entry in runs["again"]["cases"]]
    other = [entry["sampled_mv"] for entry in runs["other"]["cases"]]
    assert first == again
    assert all(a != b for a, b in zip(first, other))
