# ------------------------------------------------------------------
# centroid.py  common-centroid check of a drawn differential pair
# ------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from layout.tech import LAYERS, MFG_GRID

NETS    = ("inp", "inn")
METALS  = ("li", "met1", "met2", "met3")
CUTS    = (("mcon", "li", "met1"), ("via1", "met1", "met2"), ("via2", "met2", "met3"))
LETTERS = ("A", "B")
DUMMY   = "D"


class CentroidError(Exception):
    """The check cannot run on the given file."""


@dataclass
class Row:
    """A diffusion island holding gates of the pair, gates in x order."""
    x0:          float
    x1:          float
    y:           float
    order:       str
    dummy_left:  bool
    dummy_right: bool


@dataclass
class Report:
    """Outcome of one check; passed stays False unless every step ran."""
    nets:      tuple
    fingers:   dict = field(default_factory=dict)
    centroids: dict = field(default_factory=dict)
    dx:        float | None = None
    dy:        float | None = None
    width:     float | None = None
    length:    float | None = None
    rows:      list = field(default_factory=list)
    reasons:   list = field(default_factory=list)
    passed:    bool = False


# ==================================================================
# Reading
# ==================================================================
def read_top(path):
    """Layout and its single top cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CentroidError(f"{path}: unreadable: {err}") from err
    tops = layout.top_cells()
    if not tops:
        raise CentroidError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CentroidError(f"{path}: {len(tops)} top cells ({names})")

    # One flat cell keeps every net and gate in the top circuit, where
    # probe_net would otherwise return the net inside a subcell.
    top = tops[0]
    top.flatten(True)
    return layout, top


def layer_index(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def flat_region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layer_index(layout, name)))


# ==================================================================
# Connectivity
# ==================================================================
def extract(layout, top):
    """Extractor with the nets of poly, diffusion and li to met3."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    names = ("poly", "diff", "tap", "licon", *METALS, *(cut for cut, _, _ in CUTS))
    layers = {name: l2n.make_polygon_layer(layer_index(layout, name), name) for name in names}

    # gate contacts apart from diffusion contacts
    poly = layers["poly"]
    layers["licon_poly"] = layers["licon"].overlapping(poly)
    layers["licon_diff"] = layers["licon"].not_overlapping(poly)
    layers["sd"] = layers["diff"] - poly
    for name in ("licon_poly", "licon_diff", "sd"):
        l2n.register(layers[name], name)

    # conductors and cuts
    for name in ("poly", "sd", "tap", *METALS):
        l2n.connect(layers[name])
    l2n.connect(layers["licon_poly"], poly)
    l2n.connect(layers["licon_poly"], layers["li"])
    for lower in ("sd", "tap"):
        l2n.connect(layers["licon_diff"], layers[lower])
    l2n.connect(layers["licon_diff"], layers["li"])
    for cut, lower, upper in CUTS:
        l2n.connect(layers[cut])
        l2n.connect(layers[cut], layers[lower])
        l2n.connect(layers[cut], layers[upper])

    l2n.extract_netlist()
    return l2n, layers


def labels(layout, top):
    """Label text -> [(metal, point)] over the label and pin purposes."""
    found = {}
    for metal in METALS:
        for purpose in ("label", "pin"):
            index = layout.find_layer(*LAYERS[(metal, purpose)])
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                found.setdefault(text.string, []).append((metal, text.position()))
    return found


def find_net(l2n, layers, found, name, dbu):
    """The one net that carries every label of the given name."""
    if name not in found:
        raise CentroidError(f"no label {name}")
    nets = {}
    for metal, point in found[name]:
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            raise CentroidError(f"label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um "
                                f"is on no {metal} shape")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise CentroidError(f"labels {name} sit on {len(nets)} unconnected nets")
    return next(iter(nets.values()))


# ==================================================================
# Gates and rows
# ==================================================================
def doubled_centre(polygon):
    """Gate centre in half database units, exact for odd sizes."""
    box = polygon.bbox()
    return box.left + box.right, box.bottom + box.top


def find_rows(diff, gates, dbu):
    """Rows that hold a gate of the pair; gates is [(polygon, letter)]."""
    islands = list(diff.each_merged())
    members = [[] for _ in islands]
    for polygon, letter in gates:
        x2, y2 = doubled_centre(polygon)
        probe = kdb.Point(x2 // 2, y2 // 2)
        for index, island in enumerate(islands):
            if island.inside(probe):
                members[index].append((x2, y2, letter))
                break

    rows = []
    for island, held in zip(islands, members):
        if not any(letter in LETTERS for _, _, letter in held):
            continue
        held.sort()
        order = " ".join(letter for _, _, letter in held)
        box = island.bbox()
        rows.append(Row(x0=box.left * dbu, x1=box.right * dbu, y=box.center().y * dbu,
                        order=order, dummy_left=held[0][2] == DUMMY,
                        dummy_right=held[-1][2] == DUMMY))
    rows.sort(key=lambda row: (row.y, row.x0))
    return rows


# ==================================================================
# Check
# ==================================================================
def measure(path, nets, report):
    layout, top = read_top(path)
    dbu = layout.dbu
    l2n, layers = extract(layout, top)
    found = labels(layout, top)
    pair = [find_net(l2n, layers, found, name, dbu) for name in nets]
    if pair[0].cluster_id == pair[1].cluster_id:
        raise CentroidError(f"{nets[0]} and {nets[1]} are one net")

    # gates of each net and the dummies
    poly = flat_region(layout, top, "poly")
    diff = flat_region(layout, top, "diff")
    gates = poly & diff
    net_poly = [l2n.shapes_of_net(net, layers["poly"], True) for net in pair]
    on_net = [list(gates.overlapping(region).each()) for region in net_poly]
    dummies = list(gates.not_overlapping(net_poly[0] + net_poly[1]).each())

    # finger counts
    for name, polygons in zip(nets, on_net):
        report.fingers[name] = len(polygons)
        if not polygons:
            report.reasons.append(f"{name} has no gates")
    counts = [len(polygons) for polygons in on_net]
    if counts[0] != counts[1]:
        report.reasons.append(f"finger counts differ: {nets[0]} {counts[0]}, "
                              f"{nets[1]} {counts[1]}")

    # gate size, L along x and W along y
    sizes = set()
    for name, polygons in zip(nets, on_net):
        for polygon in polygons:
            box = polygon.bbox()
            if not polygon.is_box():
                report.reasons.append(f"gate of {name} at ({box.center().x * dbu:.3f}, "
                                      f"{box.center().y * dbu:.3f}) um is not a rectangle")
            sizes.add((box.height(), box.width()))
    if len(sizes) == 1:
        width, length = sizes.pop()
        report.width, report.length = width * dbu, length * dbu
    elif sizes:
        listed = ", ".join(f"{w * dbu:.3f}/{l * dbu:.3f}" for w, l in sorted(sizes))
        report.reasons.append(f"gate sizes differ, W/L in um: {listed}")

    # centroids, compared exactly in picometres
    step = Fraction(round(dbu * 1e6))
    exact = {}
    for name, polygons in zip(nets, on_net):
        if not polygons:
            continue
        centres = [doubled_centre(polygon) for polygon in polygons]
        x = Fraction(sum(c[0] for c in centres), 2 * len(centres)) * step
        y = Fraction(sum(c[1] for c in centres), 2 * len(centres)) * step
        exact[name] = (x, y)
        report.centroids[name] = (float(x) * 1e-6, float(y) * 1e-6)
    if len(exact) == 2:
        dx = exact[nets[0]][0] - exact[nets[1]][0]
        dy = exact[nets[0]][1] - exact[nets[1]][1]
        report.dx, report.dy = float(dx) * 1e-6, float(dy) * 1e-6
        limit = MFG_GRID * 1000
        for axis, delta in (("x", dx), ("y", dy)):
            if abs(delta) > limit:
                report.reasons.append(f"centroids differ by {float(abs(delta)) * 1e-6:.4f} um "
                                      f"in {axis}, over {MFG_GRID} nm")

    # rows and their end dummies
    lettered = [(polygon, letter) for letter, polygons in zip(LETTERS, on_net)
                for polygon in polygons]
    lettered += [(polygon, DUMMY) for polygon in dummies]
    report.rows = find_rows(diff, lettered, dbu)
    for number, row in enumerate(report.rows, 1):
        missing = [side for side, ok in (("left", row.dummy_left), ("right", row.dummy_right))
                   if not ok]
        if missing:
            report.reasons.append(f"row {number} has no dummy at its {' and '.join(missing)} end")

    report.passed = not report.reasons


def check(path, nets=NETS):
    """Common-centroid check of the gates of two nets in a GDS file."""
    nets = tuple(nets)
    report = Report(nets=nets)
    if len(nets) != 2 or nets[0] == nets[1]:
        report.reasons.append(f"two different nets are needed, not {' '.join(nets)}")
        return report
    try:
        measure(path, nets, report)
    except CentroidError as err:
        report.reasons.append(str(err))
    return report


# ==================================================================
# Report and entry
# ==================================================================
def report_lines(report):
    lines = []
    values = []
    for name in report.nets:
        if name in report.fingers:
            values.append((f"{name}_fingers", f"{report.fingers[name]}"))
    for name in report.nets:
        if name in report.centroids:
            x, y = report.centroids[name]
            values += [(f"{name}_x_um", f"{x:.4f}"), (f"{name}_y_um", f"{y:.4f}")]
    for key, value in (("dx_um", report.dx), ("dy_um", report.dy),
                       ("gate_w_um", report.width), ("gate_l_um", report.length)):
        if value is not None:
            values.append((key, f"{value:.4f}"))
    if values:
        column = max(len(key) for key, _ in values)
        lines += [f"{key:<{column}} = {value}" for key, value in values]

    if report.rows:
        legend = ", ".join(f"{letter} {name}" for letter, name in zip(LETTERS, report.nets))
        lines.append(f"rows: {legend}, {DUMMY} dummy")
    for number, row in enumerate(report.rows, 1):
        ends = [side for side, ok in (("left", row.dummy_left), ("right", row.dummy_right)) if ok]
        lines.append(f"row {number}: y {row.y:.4f} um, x {row.x0:.4f} to {row.x1:.4f} um, "
                     f"gates {row.order}, end dummies {' and '.join(ends) or 'none'}")

    if report.passed:
        lines.append("centroid: PASS")
    else:
        reason = "; ".join(report.reasons) or "check did not finish"
        lines.append(f"centroid: FAIL ({reason})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m layout.checks.centroid",
        description="common-centroid check of the gates of a differential pair")
    parser.add_argument("gds")
    parser.add_argument("--nets", nargs=2, default=list(NETS), metavar=("NET", "NET"))
    args = parser.parse_args(argv)
    report = check(args.gds, args.nets)
    print("\n".join(report_lines(report)))
    return 0 if report.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
