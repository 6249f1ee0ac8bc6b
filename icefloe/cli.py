# ------------------------------------------------------------------
# cli.py  icefloe command line
# ------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

from icefloe import netlist
from icefloe.cells import CellError, load_cells

# ==================================================================
# Commands
# ==================================================================
def _netlist(args):
    from icefloe import integratorcell, otacell

    kit, cells = load_cells(args.cells)
    sized = (otacell.CELL, *integratorcell.CELLS)
    names = args.cell or sorted(cells) + (list(sized) if args.sizing else [])
    texts, data = {}, None
    for name in names:
        if name in sized:
            if not args.sizing:
                raise CellError(f"{name}: the cell is drawn from a sizing result, give --sizing")
            if data is None:
                data = otacell.read_sizing(args.sizing)
            if name == otacell.CELL:
                texts[name] = netlist.render_ota(data, args.sizing)
            else:
                texts[name] = netlist.render_integrator(name, data, cells, args.sizing)
        elif name in cells:
            texts[name] = netlist.render(name, cells[name], kit)
        else:
            raise CellError(f"{args.cells}: no cell {name!r}")

    # nothing is written before every cell has rendered
    for name, text in texts.items():
        print(f"wrote {netlist.write_text(text, f'{args.out}/{name}.spice')}")
    return 0


def _characterise(args):
    from icefloe import characterise, mismatch, spice
    from icefloe.spec import load_spec

    spec = load_spec(args.spec)
    start, cpu = time.monotonic(), spice.children_core_seconds()
    times = characterise.build(spec, args.out, jobs=args.jobs)
    for corner, seconds in times.items():
        print(f"wrote {characterise.table_path(args.out, corner)} in {seconds:.1f} s")

    result = mismatch.monte_carlo(spec.nfet, spec.pfet, Path(args.out) / "run" / "mismatch")
    path = Path(args.out) / "mismatch.json"
    mismatch.write(result, path)
    mismatch.check(result)
    print(f"wrote {path}")

    wall = time.monotonic() - start
    print(f"characterise: {wall:.1f} s wall time, "
          f"{spice.children_core_seconds() - cpu:.1f} core-seconds of ngspice")
    return 0


def _plots(args):
    from icefloe import plots
    from icefloe.spec import load_spec
    from icefloe.tables import load_tables

    spec = load_spec(args.spec)
    tables = load_tables(args.tables, spec)
    for path in plots.write_all(spec, tables, args.out):
        print(f"wrote {path}")
    return 0


def _point_cost(args):
    from icefloe import pointcost

    return pointcost.main(["--spec", args.spec, "--corner", args.corner,
                           "--points", str(args.points), "--out", args.out])


def _size(args):
    from icefloe import results, sizing, sizingreport
    from icefloe.cells import load_plates, load_refresh
    from icefloe.sizing import method
    from icefloe.spec import load_spec
    from icefloe.tables import load_tables

    spec = load_spec(args.spec)
    kit, cells = load_cells(args.cells)
    if kit != spec.kit:
        raise CellError(f"{args.cells}: kit {kit!r} differs from the specification's {spec.kit!r}")
    if "mim_unit" not in cells:
        raise CellError(f"{args.cells}: no mim_unit cell to count capacitors in")
    unit = cells["mim_unit"]
    if args.plates:
        method.set_plates(*load_plates(args.plates))
    if args.refresh:
        method.set_refresh(*load_refresh(args.refresh))
    tables = load_tables(args.tables, spec)
    result = sizing.size(spec, tables, unit)

    # nothing is written before the whole sizing has passed
    data = sizingreport.to_json(result, spec, unit)
    report = sizingreport.to_markdown(data, spec)
    path = results.write_json(data, Path(args.out) / "cp_integrator.json", sizing.SizingError)
    print(f"wrote {path}")

    # the whole result, for the tests, so that CI sizes once
    kept = results.write_pickle(result, Path(args.out) / "cp_integrator.pickle")
    print(f"wrote {kept}")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report)
        print(f"wrote {args.report}")
    print(report)
    return 0


def _table1(args):
    from icefloe import integrator

    print("Table I recomputed (N' = 12, Cs = 10 pF, Vov = 80 mV, k = 0.5, T_INT = 0.2 us); "
          "the paper's values are for comparison only")
    print(f"{'step':>8} {'conv T_SR':>10} {'paper':>7} {'CP T_SR':>9} {'paper':>7} "
          f"{'I_CP/I_conv':>12} {'paper':>7}")
    for row in integrator.table_one():
        print(f"{row['step'] * 1e3:6.0f}mV {row['conv_fraction'] * 100:9.1f}% "
              f"{row['paper_conv_fraction'] * 100:6.1f}% {row['cp_fraction'] * 100:8.1f}% "
              f"{row['paper_cp_fraction'] * 100:6.1f}% {row['ratio'] * 100:11.1f}% "
              f"{row['paper_ratio'] * 100:6.1f}%")
    return 0


# ==================================================================
# Entry
# ==================================================================
def _errors():
    """Every error class that ends a command with a message and exit 1."""
    from icefloe import characterise, mismatch, rawfile, sizing, spice, spec, tables
    return (CellError, spec.SpecError, tables.TableError, characterise.CharacteriseError,
            mismatch.MismatchError, rawfile.RawError, spice.SpiceError, sizing.SizingError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icefloe")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("netlist", help="write the schematic netlists of the cells")
    sub.add_argument("cell", nargs="*", help="cells to write (default: all)")
    sub.add_argument("--cells", default="specs/cells.toml")
    sub.add_argument("--sizing", default=None,
                     help="sizing result that the OTA and the block are drawn from")
    sub.add_argument("--out", default="build/netlist")
    sub.set_defaults(run=_netlist)

    sub = commands.add_parser("characterise", help="build the device tables of every corner")
    sub.add_argument("--spec", default="specs/cp_integrator.toml")
    sub.add_argument("--out", default="build/tables")
    sub.add_argument("--jobs", type=int, default=None,
                     help="corners run at once (default: one per core, at most one per corner)")
    sub.set_defaults(run=_characterise)

    sub = commands.add_parser("plots", help="draw the characterisation curves from the tables")
    sub.add_argument("--spec", default="specs/cp_integrator.toml")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--out", default="doc/figures")
    sub.set_defaults(run=_plots)

    sub = commands.add_parser("point-cost",
                              help="time a batch corner against one ngspice run per point")
    sub.add_argument("--spec", default="specs/cp_integrator.toml")
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--points", type=int, default=20)
    sub.add_argument("--out", default="build/pointcost")
    sub.set_defaults(run=_point_cost)

    sub = commands.add_parser("size", help="size the CP and the conventional integrator")
    sub.add_argument("--spec", default="specs/cp_integrator.toml")
    sub.add_argument("--cells", default="specs/cells.toml")
    sub.add_argument("--plates", default=None,
                     help="plate fractions measured on the drawn capacitor array, in place of "
                          "the plan's")
    sub.add_argument("--refresh", default=None,
                     help="top-plate wiring of Cr measured on the drawn SC-CMFB")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--out", default="build/size")
    sub.add_argument("--report", default=None, help="also write the report here")
    sub.set_defaults(run=_size)

    sub = commands.add_parser("table1", help="recompute Table I of the charge-pump paper")
    sub.set_defaults(run=_table1)

    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        print(f"icefloe {args.command}: error: --jobs must be at least 1", file=sys.stderr)
        return 1
    try:
        return args.run(args)
    except _errors() as err:
        print(f"icefloe {args.command}: error: {err}", file=sys.stderr)
        return 1
