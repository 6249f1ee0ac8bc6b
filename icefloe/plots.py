# ------------------------------------------------------------------
# plots.py  characterisation curves drawn from the device tables
# ------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from icefloe import tables as tablemod  # noqa: E402
from icefloe.tables import axis_index  # noqa: E402

GENERATOR = "icefloe.plots"

# gm/ID curves
GMID_L_UM   = 1.0
GMID_WF_UM  = 2.0
GMID_VDS    = 0.9
GMID_TEMPS  = (27.0, 125.0)

# transmission gate of the leaf cell: finger widths and finger counts
SWITCH_FINGERS = {"nfet": (1.0, 2), "pfet": (2.0, 2)}

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green",
           "fs": "tab:orange"}


def _save(figure, path, title):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": GENERATOR, "Title": title})
    plt.close(figure)
    return path


# ==================================================================
# Curves
# ==================================================================
def gm_id_curves(tables, dev):
    """gm/ID against ID/W of every corner at each plotted temperature."""
    axes = tables.axes
    l_index = axis_index(axes["l"], GMID_L_UM, "l", "plot")
    w_index = axis_index(axes["wf"], GMID_WF_UM, "wf", "plot")
    vds_index = axis_index(axes["vds"], GMID_VDS, "vds", "plot")
    curves = {}
    for temp in GMID_TEMPS:
        t_index = axis_index(axes["temp"], temp, "temp", "plot")
        for corner in tables.corners:
            arrays = tables.arrays[corner]
            current = arrays[f"{dev}/id_w"][t_index, l_index, w_index, 0, :, vds_index]
            gm = arrays[f"{dev}/gm_w"][t_index, l_index, w_index, 0, :, vds_index]
            keep = current > 1e-12
            curves[(temp, corner)] = (current[keep], gm[keep] / current[keep])
    return curves


def switch_resistance(tables, corner, temp, vdd):
    """On-resistance of the leaf-cell transmission gate against node voltage."""
    axes = tables.axes
    t_index = axis_index(axes["temp"], temp, "temp", "plot")
    v_index = axis_index(axes["tg_vdd"], vdd, "tg_vdd", "plot")
    conductance = np.zeros(len(axes["tg_node"]))
    for dev, (finger, count) in SWITCH_FINGERS.items():
        w_index = axis_index(axes["wf"], finger, "wf", "plot")
        per_um = tables.arrays[corner][f"{dev}/switch_g_w"][t_index, v_index, w_index]
        conductance = conductance + per_um * finger * count
    if np.any(conductance <= 0):
        raise tablemod.TableError(f"{corner}: switch conductance not positive")
    return axes["tg_node"], 1.0 / conductance


# ==================================================================
# Figures
# ==================================================================
def plot_gm_id(tables, dev, path):
    curves = gm_id_curves(tables, dev)
    figure, panes = plt.subplots(1, len(GMID_TEMPS), figsize=(9, 3.6), sharey=True)
    for pane, temp in zip(panes, GMID_TEMPS):
        for corner in tables.corners:
            current, gm_id = curves[(temp, corner)]
            pane.semilogx(current, gm_id, color=COLOURS.get(corner), label=corner)
        pane.set_title(f"{dev}_01v8, L = {GMID_L_UM:g} um, {temp:g} C")
        pane.set_xlabel("ID/W (A/um)")
        pane.grid(True, which="both", alpha=0.3)
    panes[0].set_ylabel("gm/ID (1/V)")
    panes[0].legend(loc="upper right")
    figure.tight_layout()
    return _save(figure, path, f"gm/ID against ID/W, {dev}")


def plot_switch(tables, path, temp, vdd):
    figure, pane = plt.subplots(figsize=(6, 3.6))
    for corner in tables.corners:
        node, resistance = switch_resistance(tables, corner, temp, vdd)
        pane.semilogy(node, resistance, color=COLOURS.get(corner), label=corner)
    pane.set_title(f"tgate on-resistance, {vdd:g} V, {temp:g} C")
    pane.set_xlabel("node voltage (V)")
    pane.set_ylabel("on-resistance (ohm)")
    pane.grid(True, which="both", alpha=0.3)
    pane.legend(loc="upper left")
    figure.tight_layout()
    return _save(figure, path, "transmission gate on-resistance")


def write_all(spec, tables, out):
    out = Path(out)
    return [
        plot_gm_id(tables, "nfet", out / "gmid_nfet.png"),
        plot_gm_id(tables, "pfet", out / "gmid_pfet.png"),
        plot_switch(tables, out / "tgate_ron.png", spec.temp_min, spec.supply_min),
    ]
