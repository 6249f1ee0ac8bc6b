# ------------------------------------------------------------------
# tgate.py  transmission gate generator
# ------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from icefloe.cells import end_dummy_nets
from layout import templates
from layout.gdsout import outline
from layout.tech import GATE_GAP, MFG_GRID, gate_pitch, placement_grid, routing_grid_m1m2, to_nm

PORTS = ["a", "b", "en", "enb", "vdd", "vss"]


def _pin(design, name, inst, template_pin):
    box = np.asarray(inst.pins[template_pin].xy)
    design.append(Pin(xy=box, layer=["met1", "pin"], netname=name, name=name))


def generate(params):
    """Draw the transmission gate from its cell parameters (um)."""
    if params["ln"] != params["lp"]:
        raise ValueError("tgate: ln and lp must be equal, the columns are shared")
    fingers = params["fingers"]
    l = to_nm(params["ln"])
    wn = to_nm(params["wn"]) // fingers
    wp = to_nm(params["wp"]) // fingers
    common = dict(l=l, nf=fingers, dummies=params["dummies"])
    pitch = gate_pitch(l)
    first = templates.mos_columns(dict(common, kind="n", w=wn))[0]

    design = Design(name="tgate", libname="icefloe")
    grid = placement_grid()

    # rows: nmos at the bottom, pmos mirrored above it
    nmos = templates.MOS.generate(name="mn", params=dict(common, kind="n", w=wn))
    pmos = templates.MOS.generate(name="mp", params=dict(common, kind="p", w=wp),
                                  transform="MX")
    p_origin = wn + GATE_GAP + wp
    design.place(nmos, grid, [-first // MFG_GRID, 0])
    design.place(pmos, grid, [-first // MFG_GRID, p_origin // MFG_GRID])

    # a on the nmos side and b on the pmos side, one met2 strap each
    tracks = [wn // 2, p_origin - wp // 2]
    routes = routing_grid_m1m2(pitch, tracks, templates.VIA1)
    dummies = params["dummies"]
    columns = range(fingers + 2 * dummies + 1)
    # fingers alternate a, b, a; the outer dummy columns follow the netlist
    net = {k: "b" if (k - dummies) % 2 else "a" for k in columns}
    if dummies:
        net[columns[0]], net[columns[-1]] = end_dummy_nets(fingers)
    for k in columns:
        design.route(grid=routes, mn=[[k, 0], [k, 1]])
    for row, name in enumerate(("a", "b")):
        strap = design.route(grid=routes, mn=[[columns[0], row], [columns[-1], row]])
        for k in columns:
            if net[k] == name:
                design.via(grid=routes, mn=[[k, row]])
        design.append(Pin(xy=outline(strap), layer=["met2", "pin"], netname=name, name=name))

    # gates and rails
    _pin(design, "en", nmos, "g")
    _pin(design, "enb", pmos, "g")
    _pin(design, "vss", nmos, "body")
    _pin(design, "vdd", pmos, "body")
    return design
