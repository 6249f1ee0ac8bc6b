# ------------------------------------------------------------------
# cost.py  cost of one coefficient sample by OTA netlist
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from icefloe.clocked import BenchError, figures     # noqa: E402

CONFIG  = "signoff/cp_integrator.toml"
RUN     = ".venv/bin/python benches/integrator/run.py coefficient"
REPEATS = 3                           # runs of each netlist, the least is kept
FIGURES = ("cm020_k_ratio", "cm030_k_ratio", "k_ratio")
SIM_LIMIT = 900                       # s, the signoff sim that makes the header


# ==================================================================
# Netlists
# ==================================================================
def subckt_text(text, name):
    """The one .subckt NAME ... .ends block of a netlist."""
    found = re.findall(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", text,
                       flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} subcircuits named {name}, expected one")
    return found[0]


def replace_subckt(text, name, body):
    """A netlist with its one subcircuit NAME replaced by body, which must define
    NAME with the same ports."""
    old = subckt_text(text, name)
    new = subckt_text(body, name)
    if old.split("\n", 1)[0].split() != new.split("\n", 1)[0].split():
        raise BenchError(f"{name}: the ports differ, {old.split(chr(10), 1)[0]!r} against "
                         f"{new.split(chr(10), 1)[0]!r}")
    return text.replace(old, new)


def instances(text):
    return sum(1 for line in text.splitlines() if line[:1] in "XxMm")


# ==================================================================
# Runs
# ==================================================================
def header_folder(build):
    """Run signoff sim once at tt and return its run folder, whose header, cells
    and .spiceinit the timed runs reuse."""
    done = subprocess.run(["signoff", "sim", CONFIG, "coefficient", "--schematic", "--corner",
                           "tt", "--samples", "0"], cwd=ROOT, capture_output=True, text=True,
                          timeout=SIM_LIMIT)
    if done.returncode != 0:
        raise BenchError(f"signoff sim failed:\n{done.stdout}{done.stderr}")
    top = ROOT / "build" / "signoff" / "cp_integrator.sim.coefficient"
    folder = top / "spec" / "coefficient" / "tt"
    init = top / "spice" / ".spiceinit"
    for path in (folder / "header.spice", folder / "cells.spice", init):
        if not path.is_file():
            raise BenchError(f"{path}: signoff sim left no such file")
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    for path in (folder / "header.spice", init):
        shutil.copy(path, build / path.name)
    return folder


def timed_run(folder, header, netlist, init):
    """Core-seconds, wall seconds and figures of one run of the bench."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="1", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(RUN.split(), cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=SIM_LIMIT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise BenchError(f"{folder.name}: the bench failed:\n{done.stdout}{done.stderr}")
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return core, wall, figures(done.stdout, FIGURES)


def least(runs):
    """The run of fewest core-seconds; every run must give the same figures."""
    if not runs:
        raise BenchError("no run to pick from")
    first = runs[0][2]
    for _, _, values in runs[1:]:
        if values != first:
            raise BenchError(f"repeated runs differ: {first} against {values}")
    return min(runs, key=lambda run: (run[0], run[1]))


def measure(netlists, build, repeats=REPEATS):
    """One row a netlist: instances of its OTA, least core and wall seconds, figures."""
    folder = header_folder(build)
    cells = (folder / "cells.spice").read_text()
    rows = {}
    for label, path in netlists.items():
        ota = subckt_text(cells, "ota") if path is None else Path(path).read_text()
        netlist = build / f"cells_{label}.spice"
        netlist.write_text(cells if path is None else replace_subckt(cells, "ota", ota))
        runs = [timed_run(build / f"{label}_{index}", build / "header.spice", netlist,
                          build / ".spiceinit") for index in range(repeats)]
        core, wall, values = least(runs)
        rows[label] = {"instances": instances(subckt_text(ota, "ota")), "core_s": core,
                       "wall_s": wall, **values}
    base = rows[next(iter(rows))]["core_s"]
    for row in rows.values():
        row["factor"] = row["core_s"] / base
    return rows


# ==================================================================
# Run folders of a signoff run
# ==================================================================
# signoff writes these when it lays out the runs, which may be long before a
# queued run starts, so they do not mark its start
PREPARED = ("cells.spice", "header.spice")


def run_seconds(folder):
    """Seconds from the first file that the run itself wrote to the last one,
    which is its time on its one core less the start of a command's Python."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir()
             if path.is_file() and path.name not in PREPARED and path.suffix != ".cmd"]
    if len(times) < 2:
        raise BenchError(f"{folder}: {len(times)} files of the run, too few to time it")
    return max(times) - min(times)


def bench_seconds(spec):
    """(runs, core-seconds) of each bench folder under a signoff run's spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise BenchError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise BenchError(f"{bench}: no run folder")
        found[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not found:
        raise BenchError(f"{spec}: no bench folder")
    return found


# ==================================================================
# Command line
# ==================================================================
def _sample(args):
    for path in (args.magic, args.merged):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such netlist")
    rows = measure({"schematic": None, "magic": args.magic, "merged": args.merged},
                   ROOT / args.out)
    (ROOT / args.out / "cost.json").write_text(json.dumps(rows, indent=2) + "\n")
    print(f"{'OTA netlist':12} {'instances':>9} {'core s':>8} {'wall s':>8} {'factor':>7} "
          f"{'k/0.5':>9}")
    for label, row in rows.items():
        print(f"{label:12} {row['instances']:9d} {row['core_s']:8.2f} {row['wall_s']:8.2f} "
              f"{row['factor']:7.2f} {row['k_ratio']:9.6f}")


def _rows(args):
    print(f"{'bench':14} {'runs':>5} {'core s':>9}")
    for bench, (runs, seconds) in bench_seconds(args.spec).items():
        print(f"{bench:14} {runs:5d} {seconds:9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/integrator/cost.py")
    commands = parser.add_subparsers(dest="command", required=True)
    sample = commands.add_parser("sample", help="one coefficient sample at tt by OTA netlist")
    sample.add_argument("--magic", required=True, help="Magic's extraction of the OTA")
    sample.add_argument("--merged", required=True, help="the merged-finger extraction")
    sample.add_argument("--out", default="build/cost")
    sample.set_defaults(run=_sample)
    rows = commands.add_parser("rows", help="core-seconds of each bench of a signoff run")
    rows.add_argument("spec", help="the spec folder of a signoff run, e.g. "
                      "build/signoff/cp_integrator/spec")
    rows.set_defaults(run=_rows)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (BenchError, OSError, subprocess.TimeoutExpired) as err:
        print(f"cost: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
