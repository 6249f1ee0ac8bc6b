# ------------------------------------------------------------------
# netlist.py  schematic netlists rendered from Jinja2 templates
# ------------------------------------------------------------------
from pathlib import Path

import jinja2

from icefloe import integratorcell, otacell
from icefloe.cells import CellError, check_cell, end_dummy_nets

TEMPLATES = Path(__file__).parent / "templates"
GENERATOR = "icefloe.netlist"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["microns"] = otacell.microns


def render(cell, params, kit):
    """Return the schematic netlist of one cell as text."""
    checked = check_cell(cell, params, kit)
    name = f"{cell}.sp.j2"
    try:
        template = _environment.get_template(name)
    except jinja2.TemplateNotFound as err:
        raise CellError(f"{cell}: no netlist template {name}") from err
    dummy_nets = end_dummy_nets(checked["fingers"]) if "fingers" in checked else ()
    return template.render(cell=cell, p=checked, dummy_nets=dummy_nets, generator=GENERATOR,
                           template=f"icefloe/templates/{name}")


def write(cell, params, kit, path):
    return write_text(render(cell, params, kit), path)


def render_ota(data, sizing):
    """Return the OTA's schematic netlist from a sizing result."""
    devices = otacell.check_sizing(data)
    name = f"{otacell.CELL}.sp.j2"
    template = _environment.get_template(name)
    return template.render(cell=otacell.CELL, ports=otacell.PORTS, groups=otacell.GROUPS,
                           rows=otacell.instances(devices), generator=GENERATOR,
                           template=f"icefloe/templates/{name}", sizing=sizing)


def render_integrator(cell, data, cells, sizing):
    """Return one cell of the CP integrator's schematic from a sizing result."""
    found = integratorcell.context(cell, data, cells)
    name = f"{cell}.sp.j2"
    template = _environment.get_template(name)
    return template.render(cell=cell, ports=found["ports"], groups=found["groups"],
                           generator=GENERATOR, template=f"icefloe/templates/{name}",
                           sizing=sizing)


def write_text(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
