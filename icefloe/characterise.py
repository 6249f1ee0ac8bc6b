# ------------------------------------------------------------------
# characterise.py  device tables from batch ngspice sweeps
# ------------------------------------------------------------------
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from icefloe import grid, rawfile, spice

GENERATOR = "icefloe.characterise"
TEMPLATE = "sweep.sp.j2"
TEMPLATES = Path(__file__).parent / "templates"

# op parameter, table name, sign that makes it a magnitude, per width
DEVICE_QUANTITIES = (
    ("id",    "id_w",  +1, True),
    ("gm",    "gm_w",  +1, True),
    ("gds",   "gds_w", +1, True),
    ("gmbs",  "gmb_w", +1, True),
    ("cgg",   "cgg_w", +1, True),
    ("cgs",   "cgs_w", -1, True),
    ("cgd",   "cgd_w", -1, True),
    ("capbd", "cjd_w", +1, True),
    ("vth",   "vth",   +1, False),
    ("vdsat", "vdsat", +1, False),
)
SWITCH_QUANTITIES = ("id", "capbd", "capbs", "ibd", "ibs")
KINDS = ("nfet", "pfet")


class CharacteriseError(RuntimeError):
    """A corner whose table could not be built."""


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


# ==================================================================
# Deck
# ==================================================================
def _device(kind, model, name, width, length, gate, body, drain, supply):
    area, perimeter = grid.diffusion(width)
    return {"name": name, "model": model, "w": width, "l": length, "gate": gate,
            "body": body, "drain": drain, "supply": supply,
            "ad": round(area, 6), "pd": round(perimeter, 6), "kind": kind}


def devices(spec):
    """The swept devices, nfet then pfet, each over every length and width."""
    result = []
    for kind, model in (("nfet", spec.nfet), ("pfet", spec.pfet)):
        prefix = kind[0]
        gate, body, supply = ("g", "b", "d") if kind == "nfet" else ("gp", "bp", "dp")
        for l_index, length in enumerate(grid.L_UM):
            for w_index, width in enumerate(grid.WF_UM):
                name = f"{prefix}_{l_index}_{w_index}"
                result.append(_device(kind, model, name, width, length, gate, body,
                                      f"d{name}", supply))
    return result


def switches(spec):
    """One switch half of each type per finger width."""
    result = []
    for kind, model, gate, body in (("nfet", spec.nfet, "sw", "0"),
                                    ("pfet", spec.pfet, "0", "sw")):
        for w_index, width in enumerate(grid.WF_UM):
            result.append(_device(kind, model, f"s{kind[0]}_{w_index}", width,
                                  grid.SWITCH_L_UM, gate, body, "nodep", ""))
    return result


def render(spec, corner, library):
    axes = grid.expected(spec)
    return _environment.get_template(TEMPLATE).render(
        corner=corner,
        library=library,
        generator=GENERATOR,
        template=f"icefloe/templates/{TEMPLATE}",
        devices=devices(spec),
        switches=switches(spec),
        device_quantities=[quantity for quantity, *_ in DEVICE_QUANTITIES],
        switch_quantities=SWITCH_QUANTITIES,
        temps=[f"{value:g}" for value in axes["temp"]],
        vsbs=list(grid.VSB),
        bias_top=grid.BIAS_TOP,
        vgs_step=grid.VGS_STEP,
        vds_step=grid.VDS_STEP,
        switch_vdd=[f"{value:g}" for value in axes["tg_vdd"]],
        switch_step=grid.SWITCH_STEP,
        node_bottom=grid.NODE_BOTTOM,
        node_step=grid.NODE_STEP,
        noise_vds=list(grid.NOISE_VDS),
        noise_vgs=[f"{value:g}" for value in axes["noise_vgs"]],
        noise_freq=[f"{value:g}" for value in grid.NOISE_FREQ],
    )


# ==================================================================
# Results
# ==================================================================
def _name(vectors, key, path):
    """The name ngspice gave a saved op parameter, which may be wrapped in i() or v()."""
    for name in (key, f"i({key})", f"v({key})"):
        if name in vectors:
            return name
    raise CharacteriseError(f"{path}: no vector {key}")


def _vector(vectors, device, quantity, path):
    key = f"@m.x{device['name']}.m{device['model']}[{quantity}]"
    return vectors[_name(vectors, key, path)]


def _check_axis(values, expected, what, path):
    if values.shape != expected.shape or np.max(np.abs(values - expected)) > grid.TOLERANCE:
        raise CharacteriseError(f"{path}: {what} is off the expected grid")


def _sweep(vectors, name, shape, path):
    """A saved vector of a two-source DC sweep as (vds, vgs)."""
    if name not in vectors:
        raise CharacteriseError(f"{path}: no vector {name}")
    values = vectors[name]
    if values.size != shape[0] * shape[1]:
        raise CharacteriseError(f"{path}: {values.size} points, expected {shape[0] * shape[1]}")
    return values.reshape(shape)


def _dc_tables(folder, axes, sweep):
    shape = (len(axes["temp"]), len(grid.L_UM), len(grid.WF_UM), len(grid.VSB),
             len(axes["vgs"]), len(axes["vds"]))
    tables = {f"{kind}/{name}": np.full(shape, np.nan, dtype=np.float32)
              for kind in KINDS for _, name, _, _ in DEVICE_QUANTITIES}
    sweep_shape = (len(axes["vds"]), len(axes["vgs"]))

    for t_index in range(len(axes["temp"])):
        for b_index in range(len(grid.VSB)):
            path = folder / f"dc_{t_index}_{b_index}.raw"
            vectors = rawfile.read(path)
            _check_axis(_sweep(vectors, "v(g)", sweep_shape, path)[0], axes["vgs"], "vgs", path)
            _check_axis(_sweep(vectors, "v(d)", sweep_shape, path)[:, 0], axes["vds"], "vds",
                        path)

            for device in sweep:
                kind = device["kind"]
                l_index = grid.L_UM.index(device["l"])
                w_index = grid.WF_UM.index(device["w"])
                for quantity, name, sign, per_width in DEVICE_QUANTITIES:
                    key = f"@m.x{device['name']}.m{device['model']}[{quantity}]"
                    values = _sweep(vectors, _name(vectors, key, path), sweep_shape, path).T
                    values = sign * values / (device["w"] if per_width else 1.0)
                    tables[f"{kind}/{name}"][t_index, l_index, w_index, b_index] = values
            path.unlink()
    return tables


def _switch_tables(folder, axes, halves):
    shape = (len(axes["temp"]), len(axes["tg_vdd"]), len(grid.WF_UM), len(axes["tg_node"]))
    tables = {f"{kind}/{name}": np.full(shape, np.nan, dtype=np.float32)
              for kind in KINDS for name in ("switch_g_w", "switch_cj_w", "switch_ij_w")}

    for t_index in range(len(axes["temp"])):
        for v_index in range(len(axes["tg_vdd"])):
            path = folder / f"switch_{t_index}_{v_index}.raw"
            vectors = rawfile.read(path)
            if "v(node)" not in vectors:
                raise CharacteriseError(f"{path}: no vector v(node)")
            _check_axis(vectors["v(node)"], axes["tg_node"], "tg_node", path)
            for device in halves:
                kind = device["kind"]
                w_index = grid.WF_UM.index(device["w"])
                width = device["w"]
                current = _vector(vectors, device, "id", path)
                junction = (_vector(vectors, device, "ibd", path)
                            + _vector(vectors, device, "ibs", path))
                capacitance = (_vector(vectors, device, "capbd", path)
                               + _vector(vectors, device, "capbs", path))
                where = (t_index, v_index, w_index)
                tables[f"{kind}/switch_g_w"][where] = current / grid.SWITCH_STEP / width
                tables[f"{kind}/switch_cj_w"][where] = capacitance / width
                tables[f"{kind}/switch_ij_w"][where] = junction / width
            path.unlink()
    return tables


def _noise_tables(folder, axes, sweep):
    shape = (len(axes["temp"]), len(grid.L_UM), len(grid.WF_UM), len(grid.NOISE_VDS),
             len(axes["noise_vgs"]), len(grid.NOISE_FREQ))
    tables = {f"{kind}/sid_w": np.full(shape, np.nan, dtype=np.float32) for kind in KINDS}

    for t_index in range(len(axes["temp"])):
        for v_index in range(len(grid.NOISE_VDS)):
            for point in range(len(axes["noise_vgs"])):
                path = folder / f"noise_{t_index}_{v_index}_{point}.raw"
                vectors = rawfile.read(path)
                if "frequency" not in vectors:
                    raise CharacteriseError(f"{path}: no vector frequency")
                _check_axis(vectors["frequency"], np.array(grid.NOISE_FREQ), "freq", path)
                for device in sweep:
                    key = f"onoise.m.x{device['name']}.m{device['model']}"
                    if key not in vectors:
                        raise CharacteriseError(f"{path}: no vector {key}")
                    l_index = grid.L_UM.index(device["l"])
                    w_index = grid.WF_UM.index(device["w"])
                    where = (t_index, l_index, w_index, v_index, point)
                    # the sum is 1 ohm, so the density in V is the drain current's in A
                    tables[f"{device['kind']}/sid_w"][where] = vectors[key] ** 2 / device["w"]
                path.unlink()
    return tables


# ==================================================================
# Corners
# ==================================================================
def table_path(out, corner):
    return Path(out) / f"{corner}.npz"


def build_corner(spec, corner, out):
    """Run one corner's sweep and write its table; return the wall time."""
    start = time.monotonic()
    out = Path(out)
    final = table_path(out, corner)
    if final.exists():
        final.unlink()
    folder = out / "run" / corner
    for stale in folder.glob("*.raw"):
        stale.unlink()

    library = spice.kit_library()
    deck = render(spec, corner, library)
    output = spice.run(deck, folder, name="sweep.sp")
    if "sweep done" not in output:
        raise CharacteriseError(f"{corner}: the sweep did not reach its end")

    axes = grid.expected(spec)
    sweep = devices(spec)
    try:
        dc = _dc_tables(folder, axes, sweep)
        switch = _switch_tables(folder, axes, switches(spec))
        noise = _noise_tables(folder, axes, sweep)
    except (rawfile.RawError, CharacteriseError) as err:
        raise CharacteriseError(f"{corner}: {err}") from err
    for name, values in {**dc, **switch, **noise}.items():
        if not np.isfinite(values).all():
            raise CharacteriseError(f"{corner}: {name} has {int((~np.isfinite(values)).sum())} "
                                    "points without a finite result")

    meta = {
        "corner":       corner,
        "kit":          spec.kit,
        "generator":    GENERATOR,
        "devices":      {"nfet": spec.nfet, "pfet": spec.pfet},
        "diffusion_um": grid.DIFFUSION_UM,
        "switch_l_um":  grid.SWITCH_L_UM,
        "library":      str(library),
        "ngspice":      spice.version(),
    }
    arrays = {"meta": np.array(json.dumps(meta))}
    arrays.update({name: np.asarray(values, dtype=np.float64) for name, values in axes.items()})
    arrays.update(dc)
    arrays.update(switch)
    arrays.update(noise)

    partial = out / f".{corner}.partial.npz"
    np.savez_compressed(partial, **arrays)
    os.replace(partial, final)
    return time.monotonic() - start


def available_cores():
    return len(os.sched_getaffinity(0))


def build(spec, out, jobs=None):
    """Build every corner's table, the corners in parallel; return times by corner."""
    jobs = jobs or min(len(spec.corners), available_cores())
    Path(out).mkdir(parents=True, exist_ok=True)
    times, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(build_corner, spec, corner, out)
                   for corner in spec.corners}
        for corner, future in futures.items():
            try:
                times[corner] = future.result()
            except (spice.SpiceError, CharacteriseError, rawfile.RawError, OSError) as err:
                failures.append(f"{corner}: {err}")
    if failures:
        raise CharacteriseError("; ".join(failures))
    return times
