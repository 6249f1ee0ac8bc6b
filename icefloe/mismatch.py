# ------------------------------------------------------------------
# mismatch.py  threshold mismatch of the kit and its Monte Carlo check
# ------------------------------------------------------------------
import math
import re
from pathlib import Path

import jinja2
import numpy

from icefloe import results, spice

# kit files beside the combined library
MODELS_FOLDER = "continuous"
GLOBAL_FILE   = "models_global.spice"
FET_FILE      = "models_fet.spice"
PREFIX        = "sw_mm_vth0_"

# Monte Carlo deck
TEMPLATE   = "mismatch.sp.j2"
CORNER     = "tt_mm"
GEOMETRIES = ((4.0, 1.0), (1.0, 0.5))
SAMPLES    = 40
SEED       = 17
VDD        = 1.8
VBIAS      = 0.9
TIMEOUT_S  = 300

# A 40-sample sigma has a standard error of 11 %, and about 1.5 % of seeds
# put one case outside these bounds, while a factor of 2 or a lost sqrt(2)
# of a pair (ratios 0.5, 0.71, 1.41, 2) lies outside them.
RATIO_LOW  = 0.75
RATIO_HIGH = 1.33

RESULT_KEYS = ("samples", "seed", "w", "l", "predicted_mv", "sampled_mv", "ratio")

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class MismatchError(ValueError):
    """A mismatch coefficient, deck or result that cannot be trusted."""


# ==================================================================
# Kit files
# ==================================================================

def models_folder():
    return spice.kit_library().parent / MODELS_FOLDER


def _read(folder, name, device):
    path = Path(folder if folder is not None else models_folder()) / name
    try:
        return path, path.read_text()
    except OSError as err:
        raise MismatchError(f"{device}: cannot read {path} ({err.strerror})") from err


def _logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


_ASSIGNMENT = re.compile(r"(?<![\w.])(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]*)")
_NUMBER     = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _assignments(line):
    return [(name.lower(), value) for name, value in _ASSIGNMENT.findall(line)]


# ==================================================================
# Kit coefficients
# ==================================================================

def avt(device, models=None):
    """Threshold mismatch coefficient of one device, in mV um."""
    path, text = _read(models, GLOBAL_FILE, device)
    name = (PREFIX + device).lower()
    values = [value for line in _logical_lines(text) if line.lower().startswith(".param")
              for key, value in _assignments(line) if key == name]
    if not values:
        raise MismatchError(f"{device}: no parameter {PREFIX + device} in {path}")
    if len(values) > 1:
        raise MismatchError(f"{device}: {PREFIX + device} is set {len(values)} times in {path}")
    value = values[0]
    if not _NUMBER.fullmatch(value) or float(value) <= 0:
        raise MismatchError(f"{device}: {PREFIX + device} = {value!r} in {path} "
                            f"is not a positive number")
    return float(value) * 1e3


# ==================================================================
# Expressions of the subckt
# ==================================================================

_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?![\w.]))"
                    r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>[-+*/(),]))")


def _tokens(expression, device):
    text = expression.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = _TOKEN.match(text, position)
        if not match:
            raise MismatchError(f"{device}: cannot read {expression!r} at {text[position:]!r}")
        tokens.append(match.group(match.lastgroup).lower())
        position = match.end()
    if not tokens:
        raise MismatchError(f"{device}: empty expression {expression!r}")
    return tokens


def _split(tokens, operators):
    """Top-level (operator, tokens) parts of an expression, the first with operator None."""
    parts = [[None, []]]
    depth = 0
    for index, token in enumerate(tokens):
        binary = index > 0 and tokens[index - 1] not in ("+", "-", "*", "/", "(", ",")
        if token in operators and depth == 0 and binary:
            parts.append([token, []])
            continue
        depth += {"(": 1, ")": -1}.get(token, 0)
        parts[-1][1].append(token)
    return parts


def _terms(tokens):
    """Additive terms with any leading sign removed."""
    terms = []
    for _, term in _split(tokens, "+-"):
        while term and term[0] in "+-":
            term = term[1:]
        terms.append(term)
    return terms


def _evaluate(tokens, w, l, device):
    """Value of an expression of numbers, + - * /, parentheses, w and l."""
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def refuse(reason):
        raise MismatchError(f"{device}: cannot evaluate {' '.join(tokens)!r} ({reason})")

    def sum_():
        value = product()
        while peek() in ("+", "-"):
            value = value + product() if take() == "+" else value - product()
        return value

    def product():
        value = unary()
        while peek() in ("*", "/"):
            if take() == "*":
                value *= unary()
            else:
                divisor = unary()
                if divisor == 0:
                    refuse("division by zero")
                value /= divisor
        return value

    def unary():
        if peek() in ("+", "-"):
            return unary() if take() == "+" else -unary()
        return primary()

    def primary():
        token = peek()
        if token is None:
            refuse("ends early")
        take()
        if token == "(":
            value = sum_()
            if peek() != ")":
                refuse("unbalanced parentheses")
            take()
            return value
        if token == "w":
            return w
        if token == "l":
            return l
        if _NUMBER.fullmatch(token):
            return float(token)
        refuse(f"{token!r} is not a number, w or l")

    value = sum_()
    if position != len(tokens):
        refuse(f"unexpected {tokens[position]!r}")
    return value


# ==================================================================
# Geometry factor
# ==================================================================

def _subckt(device, models):
    path, text = _read(models, FET_FILE, device)
    body = None
    found = []
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == device.lower():
            body = []
        elif keyword == ".ends" and body is not None:
            found.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise MismatchError(f"{device}: subckt has no .ends in {path}")
    if len(found) != 1:
        raise MismatchError(f"{device}: {len(found)} subckt definitions in {path}, expected 1")
    return path, found[0]


def _mismatch_route(device, models):
    """Instance name of the kit device and the factor its mismatch term is multiplied by."""
    path, lines = _subckt(device, models)
    name = (PREFIX + device).lower()
    term = _tokens(f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
                   device)

    # holder of the mismatch term
    holders = []
    delvto = []
    for line in lines:
        for key, value in _assignments(line):
            if key == "delvto":
                delvto.append((line.split()[0], _tokens(value, device) if value else []))
            if name in value.lower():
                tokens = _tokens(value, device)
                if name in tokens:
                    holders.append((key, tokens))
    if len(holders) != 1:
        raise MismatchError(f"{device}: {name} appears in {len(holders)} parameters of the "
                            f"subckt in {path}, expected 1")
    if len(delvto) != 1 or not delvto[0][1]:
        raise MismatchError(f"{device}: no single delvto in the subckt in {path}")
    holder, tokens = holders[0]
    instance, delvto = delvto[0]
    if not instance.lower().startswith("m"):
        raise MismatchError(f"{device}: delvto is not on a MOSFET line in {path}")
    matching = [part for part in _terms(tokens) if name in part]
    if matching != [term]:
        raise MismatchError(f"{device}: the mismatch term in {holder} is not of the form "
                            f"{''.join(term)} in {path}")
    if holder == "delvto":
        return instance, ["1"]

    # the holder enters delvto as a multiplier of one term
    users = [part for part in _terms(delvto) if holder in part]
    if len(users) != 1:
        raise MismatchError(f"{device}: {holder} is in {len(users)} terms of delvto in {path}, "
                            f"expected 1")
    factor = ["1"]
    held = 0
    for operator, part in _split(users[0], "*/"):
        if part == [holder] and operator in (None, "*"):
            held += 1
        elif holder in part:
            raise MismatchError(f"{device}: {holder} enters delvto other than as a multiplier "
                                f"in {path}")
        else:
            factor += [operator or "*", "("] + part + [")"]
    if held != 1:
        raise MismatchError(f"{device}: {holder} is not a plain multiplier in delvto in {path}")
    return instance, factor


def _check_size(device, w, l):
    for label, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{device}: {label} = {value!r} is not a positive length in um")


def geometry_factor(device, w, l, models=None):
    """Factor the kit applies to the mismatch term of one device at W, L in um."""
    _check_size(device, w, l)
    _, factor = _mismatch_route(device, models)
    return _evaluate(factor, float(w), float(l), device)


def sigma_vt(device, w, l, models=None):
    """Standard deviation of the threshold voltage of one device, in mV."""
    _check_size(device, w, l)
    return avt(device, models) * abs(geometry_factor(device, w, l, models)) / math.sqrt(w * l)


# ==================================================================
# Monte Carlo deck
# ==================================================================

_VTH_LINE = re.compile(r"mismatch (\S+) (\d+) (\d+) ([ab]) (\S+)")


def read_vth(output, roles, geometries, samples):
    """Threshold voltages by (role, geometry, pair, side) from the deck's echo lines."""
    values = {}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("mismatch "):
            continue
        match = _VTH_LINE.fullmatch(line)
        if not match or not _NUMBER.fullmatch(match.group(5)):
            raise MismatchError(f"cannot read the deck output line {line!r}")
        key = (match.group(1), int(match.group(2)), int(match.group(3)), match.group(4))
        if key in values:
            raise MismatchError(f"deck output holds {line!r} twice")
        values[key] = float(match.group(5))
    expected = {(role, geometry, pair, side) for role in roles
                for geometry in range(1, geometries + 1)
                for pair in range(1, samples + 1) for side in "ab"}
    missing = sorted(expected - set(values))
    if missing:
        role, geometry, pair, side = missing[0]
        raise MismatchError(f"deck output lacks {len(missing)} vth lines, first "
                            f"{role} geometry {geometry} pair {pair}{side}")
    extra = sorted(set(values) - expected)
    if extra:
        raise MismatchError(f"deck output holds {len(extra)} unexpected vth lines")
    return values


def render(devices, samples, seed, geometries=GEOMETRIES):
    """Deck text for a list of (role, device, instance, polarity) at the geometries."""
    sets = []
    for role, device, instance, polarity in devices:
        for index, (w, l) in enumerate(geometries, start=1):
            sets.append({"role": role, "device": device, "model": instance.lower(),
                         "index": index, "w": f"{w:g}", "l": f"{l:g}",
                         "rail": "0" if polarity == "n" else "vdd"})
    return _environment.get_template(TEMPLATE).render(
        library=spice.kit_library(), corner=CORNER, sets=sets, samples=samples, seed=seed,
        vdd=VDD, vbias=VBIAS, template=f"icefloe/templates/{TEMPLATE}")


def monte_carlo(nfet, pfet, folder, seed=SEED, samples=SAMPLES, geometries=GEOMETRIES):
    """Sampled against predicted sigma of the pair threshold difference."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MismatchError(f"samples = {samples!r}: need a whole number of at least 2")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed = {seed!r}: need a positive whole number")
    models = models_folder()
    roles = (("nfet", nfet, "n"), ("pfet", pfet, "p"))
    devices = [(role, device, _mismatch_route(device, models)[0], polarity)
               for role, device, polarity in roles]
    deck = render(devices, samples, seed, geometries)
    output = spice.run(deck, folder, name="mismatch.sp", timeout=TIMEOUT_S)
    vth = read_vth(output, [role for role, _, _ in roles], len(geometries), samples)

    cases = []
    for role, device, _ in roles:
        for index, (w, l) in enumerate(geometries, start=1):
            difference = numpy.array([vth[(role, index, pair, "a")] - vth[(role, index, pair, "b")]
                                      for pair in range(1, samples + 1)]) * 1e3
            predicted = math.sqrt(2) * sigma_vt(device, w, l, models)
            sampled = float(numpy.std(difference, ddof=1))
            cases.append({"role": role, "device": device, "samples": samples, "seed": seed,
                          "w": w, "l": l, "predicted_mv": predicted, "sampled_mv": sampled,
                          "ratio": sampled / predicted})
    return {"library": str(spice.kit_library()), "corner": CORNER, "seed": seed,
            "cases": cases}


# ==================================================================
# Result
# ==================================================================

def write(result, path):
    return results.write_json(result, path, MismatchError)


def check(result):
    """Raise MismatchError unless every case holds 40 samples and a ratio within bounds."""
    cases = result.get("cases") if isinstance(result, dict) else None
    if not isinstance(cases, list) or not cases:
        raise MismatchError("mismatch result holds no cases")
    problems = []
    for number, case in enumerate(cases, start=1):
        if not isinstance(case, dict):
            problems.append(f"case {number}: not a table")
            continue
        label = f"{case.get('device', f'case {number}')} W={case.get('w')} L={case.get('l')}"
        missing = [key for key in RESULT_KEYS if key not in case]
        if missing:
            problems.append(f"{label}: missing {', '.join(missing)}")
            continue
        garbled = [key for key in RESULT_KEYS if not results.is_number(case[key])]
        if garbled:
            problems.append(f"{label}: {', '.join(garbled)} not a finite number")
            continue
        if case["samples"] != SAMPLES:
            problems.append(f"{label}: {case['samples']} samples, expected {SAMPLES}")
        if case["predicted_mv"] <= 0:
            problems.append(f"{label}: predicted sigma {case['predicted_mv']} mV is not positive")
        elif not math.isclose(case["ratio"], case["sampled_mv"] / case["predicted_mv"],
                              rel_tol=1e-9):
            problems.append(f"{label}: ratio {case['ratio']} is not sampled over predicted")
        if not RATIO_LOW <= case["ratio"] <= RATIO_HIGH:
            problems.append(f"{label}: ratio {case['ratio']:.3f} outside "
                            f"{RATIO_LOW} to {RATIO_HIGH}")
    if problems:
        raise MismatchError("; ".join(problems))
    return result
