# ------------------------------------------------------------------
# cli.py  icefloe command line
# ------------------------------------------------------------------
import argparse
import sys

from icefloe import netlist
from icefloe.cells import CellError, load_cells

NOT_BUILT = {
    "characterise": "the gm/ID tables",
    "size":         "the sizing core",
    "table1":       "the Table I recomputation",
}


def _netlist(args):
    kit, cells = load_cells(args.cells)
    names = args.cell or sorted(cells)
    for name in names:
        if name not in cells:
            raise CellError(f"{args.cells}: no cell {name!r}")
        path = netlist.write(name, cells[name], kit, f"{args.out}/{name}.spice")
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icefloe")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("netlist", help="write the schematic netlists of the leaf cells")
    sub.add_argument("cell", nargs="*", help="cells to write (default: all)")
    sub.add_argument("--cells", default="specs/cells.toml")
    sub.add_argument("--out", default="build/netlist")
    sub.set_defaults(run=_netlist)

    for name, what in NOT_BUILT.items():
        sub = commands.add_parser(name, help=f"{what} (not built yet)")
        sub.add_argument("rest", nargs="*")
        sub.set_defaults(run=None, what=what)

    args = parser.parse_args(argv)
    if args.run is None:
        print(f"icefloe {args.command}: {args.what} are not built yet", file=sys.stderr)
        return 2
    try:
        return args.run(args)
    except CellError as err:
        print(f"icefloe {args.command}: error: {err}", file=sys.stderr)
        return 1
