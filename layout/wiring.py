# ------------------------------------------------------------------
# wiring.py  wiring capacitance per net of an extracted cell
# ------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIMIT   = 5.0
FEMTO   = 1e-15
WIRING  = "cw"

# fewest fields of a device line
DEVICES = {"x": 3, "m": 6}


class WiringError(Exception):
    """The netlist cannot be read, or a pair cannot be compared."""

    def __init__(self, text, line=None):
        super().__init__(text)
        self.line = line


@dataclass
class Netlist:
    """One extracted subcircuit; capacitor devices are in devices too."""
    name:       str
    wiring:     dict = field(default_factory=dict)
    pairs:      dict = field(default_factory=dict)     # (net, net) sorted: farads
    devices:    int = 0
    capacitors: int = 0
    lines:      list = field(default_factory=list)    # fields of each device line


# ==================================================================
# Reading
# ==================================================================
def failure(path, number, text):
    return WiringError(f"{path}:{number}: {text}", number)


def statements(path):
    """Line number and fields of each statement, continuations joined."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise WiringError(f"{path}: cannot read: {err}") from err

    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not found:
                raise failure(path, number, "continuation with no statement before it")
            found[-1][1].extend(line.lstrip()[1:].split())
            continue
        found.append((number, fields))
    return found, len(text.splitlines())


def number_of(word):
    """Farads of a value field, or None; nan and inf are not values."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def capacitor(netlist, fields, path, number):
    """Adds a wiring capacitor to its two nets, or counts a device one."""
    name = fields[0]
    value = number_of(fields[3]) if len(fields) > 3 else None
    if len(fields) == 4 and value is not None:
        if value < 0:
            raise failure(path, number, f"{name}: negative capacitance {fields[3]}")
        for net in {fields[1], fields[2]}:
            netlist.wiring[net] = netlist.wiring.get(net, 0.0) + value
        key = tuple(sorted((fields[1], fields[2])))
        netlist.pairs[key] = netlist.pairs.get(key, 0.0) + value
        return

    # a model and parameters make a device, such as a MIM capacitor
    wiring = name.lower().startswith(WIRING)
    if not wiring and len(fields) > 4 and value is None and all("=" in word for word in fields[4:]):
        netlist.devices += 1
        netlist.capacitors += 1
        return
    if len(fields) == 4:
        raise failure(path, number, f"{name}: value '{fields[3]}' is not a number")
    raise failure(path, number, f"{name}: {len(fields)} fields, expected 4 (name, two nets, value)")


def parse(path):
    """The single subcircuit of an extracted netlist."""
    found, length = statements(path)
    netlist = None
    ended = False
    for number, fields in found:
        word = fields[0].lower()

        # subcircuit bounds
        if word == ".subckt":
            if netlist is not None:
                raise failure(path, number, "second .subckt, one cell a file is expected")
            if len(fields) < 2:
                raise failure(path, number, ".subckt without a name")
            netlist = Netlist(fields[1])
            continue
        if word == ".ends":
            if netlist is None or ended:
                raise failure(path, number, ".ends without an open .subckt")
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != netlist.name):
                raise failure(path, number, f"'{' '.join(fields)}' does not close .subckt {netlist.name}")
            ended = True
            continue

        # devices and capacitors
        kind = word[0]
        if kind not in DEVICES and kind != "c":
            raise failure(path, number, f"unrecognised line '{' '.join(fields)}'")
        if netlist is None or ended:
            raise failure(path, number, f"{fields[0]} outside the .subckt")
        if kind == "c":
            capacitor(netlist, fields, path, number)
            continue
        if len(fields) < DEVICES[kind]:
            raise failure(path, number, f"{fields[0]}: {len(fields)} fields, expected at least {DEVICES[kind]}")
        netlist.devices += 1
        netlist.lines.append(fields)

    if netlist is None:
        raise failure(path, length, "no .subckt in the file")
    if not ended:
        raise failure(path, length, f"no .ends for .subckt {netlist.name}")
    return netlist


def read(path):
    """Wiring capacitance in farads of each net named by a capacitor."""
    return parse(path).wiring


# ==================================================================
# Pairs
# ==================================================================
def pair(caps, a, b):
    """Both capacitances and their difference relative to the larger."""
    if a == b:
        raise WiringError(f"pair {a}/{b}: a net paired with itself")
    for net in (a, b):
        if net not in caps:
            raise WiringError(f"net {net}: no wiring capacitance (misspelt or unconnected)")
    ca, cb = caps[a], caps[b]
    larger = max(ca, cb)
    if larger <= 0:
        raise WiringError(f"pair {a}/{b}: both nets have zero capacitance")
    return ca, cb, abs(ca - cb) / larger


# ==================================================================
# Command line
# ==================================================================
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"wiring: error: {message}\n")


def main(argv=None):
    parser = Parser(
        prog="python -m layout.wiring",
        description="wiring capacitance of net pairs in a Magic-extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", nargs=2, required=True, metavar=("NET", "NET"))
    parser.add_argument("--limit", type=float, default=LIMIT, help="percent, default %(default)g")
    args = parser.parse_args(argv)
    if not 0 < args.limit < 100:
        parser.error(f"--limit {args.limit:g}: expected a percentage above 0 and below 100")

    try:
        caps = read(args.netlist)
        results = [(a, b, *pair(caps, a, b)) for a, b in args.pair]
    except WiringError as err:
        print(f"wiring: error: {err}", file=sys.stderr)
        return 2

    over = []
    for a, b, ca, cb, diff in results:
        passed = diff * 100 < args.limit
        if not passed:
            over.append(f"{a}/{b}")
        print(f"{a} {ca / FEMTO:.2f} fF  {b} {cb / FEMTO:.2f} fF  "
              f"differ {diff * 100:.1f} %  limit {args.limit:g} %  {'PASS' if passed else 'FAIL'}")

    if over:
        print(f"wiring: FAIL (pairs over the limit: {', '.join(over)})")
        return 1
    print("wiring: PASS")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
