# ------------------------------------------------------------------
# mim_unit.py  MIM unit capacitor generator
# ------------------------------------------------------------------
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from layout import templates
from layout.tech import placement_grid, to_nm

PORTS = ["top", "bot"]


def generate(params):
    """Draw one cap_mim_m3_1 unit from its cell parameters (um)."""
    design = Design(name="mim_unit", libname="icefloe")
    cap = templates.MIM.generate(name="c1", params=dict(w=to_nm(params["w"]), l=to_nm(params["l"])))
    design.place(cap, placement_grid(), [0, 0])
    for name, layer in (("top", "met4"), ("bot", "met3")):
        box = np.asarray(cap.pins[name].xy)
        design.append(Pin(xy=box, layer=[layer, "pin"], netname=name, name=name))
    return design
