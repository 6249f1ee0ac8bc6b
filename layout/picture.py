# ------------------------------------------------------------------
# picture.py  floorplan PNG and outline of a GDS cell
# ------------------------------------------------------------------
import argparse
import io
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb
import klayout.lay as klay
import matplotlib.image as mimage
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.transforms import blended_transform_factory

from layout.tech import LAYERS

# GDSII files open with a HEADER record: length 6, type 0x00, data 0x02
GDS_MAGIC = b"\x00\x06\x00\x02"

HOLLOW = 1

# layer, colour, klayout dither pattern, matplotlib hatch for the legend
STYLE = [
    ("nwell", "#7f7f7f", HOLLOW, ""),
    ("diff",  "#2ca02c",  5, r"\\\\"),
    ("tap",   "#bcbd22",  5, r"\\\\"),
    ("poly",  "#d62728",  9, "////"),
    ("li",    "#9467bd", 13, "xxxx"),
    ("met1",  "#1f77b4",  9, "////"),
    ("met2",  "#e377c2",  5, r"\\\\"),
    ("met3",  "#ff7f0e",  9, "////"),
    ("met4",  "#17becf",  5, r"\\\\"),
    ("capm",  "#8c564b", 13, "xxxx"),
]

WIDTH_RANGE = (300, 8000)
DEFAULT_WIDTH = 1200
DPI = 100

# Figure geometry as fractions of the picture width
PAD       = 0.025
TITLE     = 0.07
LEGEND    = 0.20
SCALE_BAR = 0.07
MIN_HIGH  = 0.5
MAX_ASPECT = 1.6
MARGIN    = 0.04     # empty border around the cell, of its larger side


class PictureError(ValueError):
    pass


class Outline(NamedTuple):
    width: float
    height: float
    area: float


# ==================================================================
# Reading
# ==================================================================
def read_cell(path, cell_name=None):
    """Read a GDS file and return (layout, cell); the only top cell by default."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_MAGIC))
    if head != GDS_MAGIC:
        raise PictureError(f"{path}: not a GDS file (no GDSII header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise PictureError(f"{path}: unreadable GDS: {str(err).split(' in Layout.read')[0]}")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise PictureError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(cell.name for cell in layout.each_cell()))
            raise PictureError(f"{path}: no cell {cell_name!r} (cells: {names})")
    if cell.bbox().empty():
        raise PictureError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def outline(cell):
    box = cell.dbbox()
    return Outline(box.width(), box.height(), box.width() * box.height())


def cell_outline(path, cell_name=None):
    """Bounding-box width and height (um) and area (um2) of a cell in a GDS file."""
    _, cell = read_cell(path, cell_name)
    return outline(cell)


def port_labels(layout, cell):
    """(names, x, y) in um of the texts in the cell and below it.

    Labels on one point, such as the two plates of a capacitor, are joined
    into one entry.
    """
    found = {}
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.position()
                found.setdefault((point.x, point.y), set()).add(shape.text.string)
            shapes.next()
    return sorted((" / ".join(sorted(names)), x * layout.dbu, y * layout.dbu)
                  for (x, y), names in found.items())


def drawn_layers(layout, cell):
    """Entries of STYLE whose layer holds shapes in the cell."""
    present = []
    for name, colour, pattern, hatch in STYLE:
        number, datatype = LAYERS[(name, "drawing")]
        index = layout.find_layer(number, datatype)
        if index is not None and not cell.bbox(index).empty():
            present.append((name, colour, pattern, hatch))
    return present


# ==================================================================
# Drawing
# ==================================================================
def render_shapes(layout, cell, layers, box, width, height):
    """RGBA pixels of the given layers over box (um), drawn by klayout."""
    # The view takes over the layout it shows and frees it with itself,
    # so it is given a copy.
    copy = layout.dup()
    view = klay.LayoutView()
    for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("text-visible", "false")]:
        view.set_config(key, value)
    index = view.show_layout(copy, False)
    view.active_cellview().cell = copy.cell(cell.name)
    view.clear_layers()
    for name, colour, pattern, _ in layers:
        number, datatype = LAYERS[(name, "drawing")]
        node = klay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    return mimage.imread(io.BytesIO(pixels.to_png_data()), format="png")


def nice_length(span):
    """A 1, 2 or 5 times a power of ten near a fifth of span."""
    target = span / 5
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def picture(layout, cell, width=DEFAULT_WIDTH):
    """PNG bytes of the floorplan of a cell, width pixels wide."""
    low, high = WIDTH_RANGE
    if not low <= width <= high:
        raise PictureError(f"width {width} px is outside {low} to {high}")
    size = outline(cell)
    layers = drawn_layers(layout, cell)
    if not layers:
        raise PictureError(f"cell {cell.name} has none of the layers "
                           f"{', '.join(name for name, *_ in STYLE)}")

    # pixel geometry
    pad = round(PAD * width)
    title = round(TITLE * width)
    legend = round(LEGEND * width)
    bar = round(SCALE_BAR * width)
    room_wide = width - legend - 3 * pad
    room_high = round(MAX_ASPECT * room_wide)
    margin = MARGIN * max(size.width, size.height)
    span_x = size.width + 2 * margin
    span_y = size.height + 2 * margin
    scale = max(span_x / room_wide, span_y / room_high)
    plot_wide = math.ceil(span_x / scale)
    plot_high = math.ceil(span_y / scale)
    height = max(title + plot_high + bar + pad, round(MIN_HIGH * width))

    # view box with exactly the aspect of the pixel area
    centre = cell.dbbox().center()
    half_x = plot_wide * scale / 2
    half_y = plot_high * scale / 2
    box = kdb.DBox(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)
    pixels = render_shapes(layout, cell, layers, box, plot_wide, plot_high)

    figure = Figure(figsize=(width / DPI, height / DPI), dpi=DPI)
    FigureCanvasAgg(figure)
    font = 0.72 * width / 80
    left = pad + (room_wide - plot_wide) // 2
    bottom = bar + (height - title - bar - plot_high) // 2
    figure.figimage(pixels, xo=left, yo=bottom, origin="upper", zorder=-1)

    # axes over the image, in um
    axes = figure.add_axes([left / width, bottom / height, plot_wide / width, plot_high / height])
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.patch.set_alpha(0)
    axes.set_xticks([])
    axes.set_yticks([])
    for spine in axes.spines.values():
        spine.set_color("#b0b0b0")

    # port labels
    for name, x, y in port_labels(layout, cell):
        axes.plot([x], [y], "o", color="black", markersize=font * 0.4)
        axes.annotate(name, (x, y), xytext=(font * 0.4, font * 0.4), textcoords="offset points",
                      fontsize=font, fontweight="bold",
                      bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.8,
                                edgecolor="none"))

    # scale bar under the plot
    length = nice_length(size.width)
    start = cell.dbbox().left
    under = blended_transform_factory(axes.transData, figure.transFigure)
    level = (bottom - 0.45 * bar) / height
    axes.plot([start, start + length], [level, level], transform=under, clip_on=False,
              color="black", linewidth=font * 0.35, solid_capstyle="butt")
    axes.annotate(f"{length:g} µm", (start + length / 2, level), xycoords=under,
                  xytext=(0, font * 0.4), textcoords="offset points", ha="center",
                  va="bottom", fontsize=font)

    # title and legend
    figure.text(pad / width, 1 - title / 2 / height,
                f"{cell.name}   {size.width:.3f} × {size.height:.3f} µm   "
                f"{size.area:.2f} µm²", fontsize=1.3 * font, va="center")
    handles = [Patch(facecolor="none" if pattern == HOLLOW else colour + "40",
                     edgecolor=colour, hatch=hatch, label=name)
               for name, colour, pattern, hatch in layers]
    handles.append(Line2D([], [], marker="o", color="black", linestyle="none",
                          markersize=font * 0.4, label="port"))
    figure.legend(handles=handles, loc="upper left", frameon=False, fontsize=font,
                  bbox_to_anchor=((width - legend - pad) / width, 1 - title / height))

    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=DPI)
    return stream.getvalue()


# ==================================================================
# Command line
# ==================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.picture",
                                     description="floorplan PNG of a cell in a GDS file")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_cell(args.gds, args.cell)
        data = picture(layout, cell, args.width)
        path = Path(args.png)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
    except (PictureError, OSError) as err:
        print(f"picture: error: {err}", file=sys.stderr)
        return 1
    size = outline(cell)
    print(f"wrote {path}  {cell.name} {size.width:.3f} x {size.height:.3f} um, "
          f"{size.area:.2f} um2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
