# ------------------------------------------------------------------
# merge.py  parallel fingers of an extracted cell as one instance
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SIZES   = ("w", "l", "nf")
AREAS   = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MULTIPLIERS = ("m", "mult")
NUMBER  = "%.10g"

# transistor models, as opposed to resistor, capacitor or bipolar subcircuits
TRANSISTOR = re.compile(r"(^|_)[np]fet", re.IGNORECASE)

# fewest fields of an element kept as it is
PASSED  = {"c": 4, "d": 4, "q": 5, "r": 4}
VALUED  = ("c", "r")
DEVICES = ("x", "m")


class MergeError(Exception):
    """The netlist cannot be read or cannot be merged."""

    def __init__(self, text, line=None):
        super().__init__(text)
        self.line = line


@dataclass
class Statement:
    """One element or directive with its physical lines."""
    number: int
    lines:  list
    fields: list


@dataclass
class Finger:
    statement: Statement
    name:      str
    drain:     str
    gate:      str
    source:    str
    bulk:      str
    model:     str
    params:    list
    values:    dict = field(default_factory=dict)

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        words += [f"{name}={text}" for name, text in self.params]
        return " ".join(words)


# ==================================================================
# Reading
# ==================================================================
def failure(source, number, text):
    return MergeError(f"{source}:{number}: {text}", number)


def items(text, source):
    """Comments, blanks and statements in order, continuations joined."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            found.append(line)
            continue
        if stripped.startswith("+"):
            # a comment between a line and its continuation is legal SPICE,
            # but a merged finger would lose it, so refuse it instead
            if not found or not isinstance(found[-1], Statement):
                raise failure(source, number, "continuation without a statement line just before it")
            found[-1].lines.append(line)
            found[-1].fields.extend(stripped[1:].split())
            continue
        found.append(Statement(number, [line], stripped.split()))
    return found


def number_of(word, name, statement, source):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise failure(source, statement.number, f"{statement.fields[0]}: {name}={word} is not a number")
    return value


def parameters(words, statement, source):
    """Name and text of each key=value word, in order."""
    params = []
    seen = set()
    for word in words:
        name, equals, text = word.partition("=")
        if not equals:
            raise failure(source, statement.number, f"{statement.fields[0]}: parameter '{word}' without '='")
        if not name or not text:
            raise failure(source, statement.number, f"{statement.fields[0]}: parameter '{word}' is not key=value")
        if name.lower() in seen:
            raise failure(source, statement.number, f"{statement.fields[0]}: parameter {name} given twice")
        seen.add(name.lower())
        params.append((name, text))
    return params


def device(statement, source):
    """A transistor finger, or None for another subcircuit kept as it is."""
    fields = statement.fields
    name = fields[0]
    head = next((index for index, word in enumerate(fields) if "=" in word), len(fields))

    # model and nets
    if name[0].lower() == "m":
        model = 5
    else:
        models = [index for index in range(1, head) if TRANSISTOR.search(fields[index])]
        if not models:
            if head < 3 or head == len(fields):
                raise failure(source, statement.number,
                              f"{name}: {len(fields)} fields and no parameters, too few for an instance")
            parameters(fields[head:], statement, source)
            return None
        model = models[-1]
    if head < 6 or model < 5:
        raise failure(source, statement.number,
                      f"{name}: {len(fields)} fields, too few for 'name drain gate source bulk model'")
    if model > 5:
        raise failure(source, statement.number, f"{name}: {model - 1} nets before the model, expected 4")
    finger = Finger(statement, *fields[:6], parameters(fields[6:], statement, source))

    # values needed to merge
    if finger.drain == finger.source:
        return finger
    texts = {key.lower(): text for key, text in finger.params}
    if "w" not in texts:
        raise failure(source, statement.number, f"{name}: no w")
    for key, text in texts.items():
        if key in SIZES or key in AREAS:
            value = number_of(text, key, statement, source)
            if value < 0:
                raise failure(source, statement.number, f"{name}: {key}={text} is negative")
            finger.values[key] = value
    return finger


def read(text, source="<netlist>"):
    """Items of the netlist: lines to keep as they are, and fingers."""
    found = []
    cell = None
    cells = 0
    for item in items(text, source):
        if not isinstance(item, Statement):
            found.append(item)
            continue
        fields = item.fields
        word = fields[0].lower()

        # subcircuit bounds
        if word == ".subckt":
            if cell is not None:
                raise failure(source, item.number, f".subckt inside .subckt {cell}")
            if len(fields) < 2:
                raise failure(source, item.number, ".subckt without a name")
            cell = fields[1]
            cells += 1
            found.append(item)
            continue
        if word == ".ends":
            if cell is None:
                raise failure(source, item.number, ".ends without an open .subckt")
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != cell):
                raise failure(source, item.number, f"'{' '.join(fields)}' does not close .subckt {cell}")
            cell = None
            found.append(item)
            continue
        if cell is None:
            raise failure(source, item.number, f"'{' '.join(fields)}' outside any .subckt")

        # elements
        kind = word[0]
        if kind in DEVICES:
            finger = device(item, source)
            found.append(item if finger is None else finger)
            continue
        if kind not in PASSED:
            raise failure(source, item.number, f"unknown element or directive '{fields[0]}'")
        if len(fields) < PASSED[kind]:
            raise failure(source, item.number, f"{fields[0]}: {len(fields)} fields, expected at least {PASSED[kind]}")
        if kind in VALUED and len(fields) == 4:
            number_of(fields[3], "value", item, source)
        found.append(item)

    length = len(text.splitlines())
    if cell is not None:
        raise failure(source, length, f"no .ends for .subckt {cell}")
    if cells == 0:
        raise failure(source, length, "no .subckt in the file")
    return found


# ==================================================================
# Merging
# ==================================================================
def comparable(text):
    try:
        return float(text)
    except ValueError:
        return text


def kept_as_given(finger):
    """Shorted dummies and fingers that already carry a multiplier."""
    return (finger.drain == finger.source
            or any(name.lower() in MULTIPLIERS for name, _ in finger.params))


def key_of(finger, cell):
    others = tuple(sorted((name.lower(), comparable(text)) for name, text in finger.params
                          if name.lower() not in AREAS + SIZES))
    sizes = tuple(finger.values.get(key, 1.0 if key == "nf" else None) for key in SIZES)
    return (cell, finger.name[0].lower(), finger.model, sizes, finger.gate, finger.bulk,
            frozenset((finger.drain, finger.source)), others)


def oriented(finger, first, source):
    """Areas and perimeters of a finger as seen from the first finger's drain."""
    values = {key: value for key, value in finger.values.items() if key in AREAS}
    if finger.drain != first.drain:
        values = {SWAPPED[key]: value for key, value in values.items()}
    for key in AREAS:
        if (key in values) != (key in first.values):
            raise failure(source, finger.statement.number,
                          f"{finger.name}: {key} given on only one of {finger.name} and {first.name}, "
                          "parallel fingers")
    return values


# One instance of the finger's own size with the kit's multiplier, m for the
# current and mult for the mismatch term, each copy carrying the mean of the
# set's areas. A summed W with nf instead takes the kit's width-scaled corner
# shift of VT at the whole width, which moved the OTA's supply by 1.4 % at
# fs_1v98_125c against Magic's own netlist.
def merged(fingers, source):
    first = fingers[0]
    if len(fingers) == 1:
        return first.statement.lines

    # mean areas and perimeters over the set
    sums = {}
    for finger in fingers:
        for key, value in oriented(finger, first, source).items():
            sums.setdefault(key, []).append(value)
    count = len(fingers)
    means = {key: math.fsum(values) / count for key, values in sums.items()}

    params = [(name, NUMBER % means[name.lower()] if name.lower() in means else text)
              for name, text in first.params]
    params += [("mult", str(count)), ("m", str(count))]
    one = Finger(first.statement, first.name, first.drain, first.gate, first.source,
                 first.bulk, first.model, params)
    return [one.line()]


def merge(text, source="<netlist>"):
    """The netlist text with one instance for each set of parallel fingers."""
    found = read(text, source)

    # sets of fingers, each held by its first finger
    sets = {}
    heads = {}
    cell = 0
    for item in found:
        if isinstance(item, Statement) and item.fields[0].lower() == ".subckt":
            cell += 1
        if isinstance(item, Finger) and not kept_as_given(item):
            key = key_of(item, cell)
            if key not in sets:
                sets[key] = heads[id(item)] = []
            sets[key].append(item)

    lines = [f"* generated by layout.merge from {source}"]
    for item in found:
        if isinstance(item, str):
            lines.append(item)
        elif isinstance(item, Statement):
            lines.extend(item.lines)
        elif kept_as_given(item):
            lines.extend(item.statement.lines)
        elif id(item) in heads:
            lines.extend(merged(heads[id(item)], source))
    return "\n".join(lines) + "\n"


def merge_file(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MergeError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MergeError(f"{path}: cannot read: {err}") from err
    return merge(text, str(path))


# ==================================================================
# Command line
# ==================================================================
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"merge: error: {message}\n")


def main(argv=None):
    parser = Parser(
        prog="python -m layout.merge",
        description="one instance for each set of parallel fingers in a Magic-extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--out", required=True, metavar="OUT")
    args = parser.parse_args(argv)

    try:
        text = merge_file(args.netlist)
    except MergeError as err:
        print(f"merge: error: {err}", file=sys.stderr)
        return 2

    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as err:
        print(f"merge: error: {out}: cannot write: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
