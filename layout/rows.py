# ------------------------------------------------------------------
# rows.py  interdigitated finger rows with tracks and taps
# ------------------------------------------------------------------
from layout.templates import HALF, R, Shapes, contact_row, make_template, mcon_column, mcon_row
from layout.tech import DUMMY_CONTACT, GATE_CONTACT, TAP_GAP, TAP_HEIGHT, gate_pitch, snap

# Local frame: the diffusion tops of every island lie on y = 0. Gate
# straps and gate tracks are above, source and drain tracks run down
# from the top of the diffusion, and the body tap is below everything.
TRACK_PITCH = 420
TRACK_WIDTH = 280
GATE_TRACK0 = GATE_CONTACT + R["contact"] // 2
SD_TRACK0 = -145
ISLAND_GAP = 500
VIA1_PAD_HALF = R["via1"] // 2 + R["via1_m1_encl_end"]
M1_SPACE = 140
M2_SPACE = 140
VIA1_M2_END = R["via1"] // 2 + R["via1_m2_encl_end"]
NPC_SPACE = 270
RAIL_HALF = HALF + R["m1_mcon_encl"]


class RowError(ValueError):
    pass


# ==================================================================
# Finger sequences
# ==================================================================
def columns_of(fingers, dummies):
    """Column nets of an island from its fingers (gate, left, right).

    Neighbouring fingers must agree on the column between them. An end
    dummy takes the net of the column beside it, and its gate is tied
    to that net too, so the dummy is shorted.
    """
    if not fingers:
        raise RowError("island has no fingers")
    nets = [fingers[0][1]]
    for index, (gate, left, right) in enumerate(fingers):
        if left != nets[-1]:
            raise RowError(f"finger {index} ({gate}) starts on {left}, the column is {nets[-1]}")
        nets.append(right)
    if dummies:
        nets = [nets[0]] + nets + [nets[-1]]
    return nets


def gate_runs(gates):
    """Runs of neighbouring fingers on one gate net: (net, first, last)."""
    runs = []
    for index, net in enumerate(gates):
        if net is not None and runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1] = (net, runs[-1][1], index)
        elif net is not None:
            runs.append((net, index, index))
    return runs


def island_width(island):
    count = len(island["fingers"]) + 2 * island["dummies"]
    return 2 * R["licon_diff_encl"] + R["contact"] + count * gate_pitch(island["l"])


# ==================================================================
# Row drawing
# ==================================================================
def _track_nets(entry):
    """Nets of a track entry: a net, or a (left, right) pair of one split track."""
    return (entry,) if isinstance(entry, str) else tuple(entry)


def _track_y(index):
    return SD_TRACK0 - index * TRACK_PITCH


def _gate_track_y(index):
    return GATE_TRACK0 + index * TRACK_PITCH


def _via1(shapes, x, y, flat=False):
    half = R["via1"] // 2
    side, end = R["via1_m1_encl"], R["via1_m1_encl_end"]
    if flat:
        side, end = end, side
    shapes.add("via1", x - half, y - half, x + half, y + half)
    shapes.add("met1", x - half - side, y - half - end, x + half + side, y + half + end)


def _island(shapes, island, x0, params):
    body = params["body"]
    w, l, dummies = island["w"], island["l"], island["dummies"]
    fingers = island["fingers"]
    nets = columns_of(fingers, dummies)
    gates = [None] * dummies + [f[0] for f in fingers] + [None] * dummies
    pitch = gate_pitch(l)
    columns = [x0 + HALF + R["licon_diff_encl"] + k * pitch for k in range(len(nets))]
    right = columns[-1] + HALF + R["licon_diff_encl"]
    tracks = {net: _track_y(i) for i, entry in enumerate(params["tracks"])
              for net in _track_nets(entry)}
    gate_tracks = {net: _gate_track_y(i) for i, net in enumerate(params["gate_tracks"])}
    if w < 2 * R["licon_diff_encl_end"] + R["contact"]:
        raise RowError(f"finger width {w} nm is too narrow for a contact")

    # diffusion
    shapes.add("diff", x0, -w, right, 0)

    # end dummies: gate contact below the diffusion, tied to the outer column
    dummy_licon_y1 = -w - DUMMY_CONTACT
    dummy_licon_y0 = dummy_licon_y1 - R["contact"]
    outer = {0, len(nets) - 1} if dummies else set()

    # source and drain columns, down to their track or to the rail
    licon_y = contact_row(w, R["contact"], R["licon_space"], R["licon_diff_encl_end"])
    li_y0 = -w + licon_y[0] - R["li_licon_encl_end"]
    li_y1 = -w + licon_y[-1] + R["contact"] + R["li_licon_encl_end"]
    for k, (x, net) in enumerate(zip(columns, nets)):
        for y in licon_y:
            shapes.add("licon", x - HALF, -w + y, x + HALF, -w + y + R["contact"])
        shapes.add("li", x - HALF, li_y0, x + HALF, li_y1)
        box = mcon_column(shapes, x, li_y0, li_y1)
        bottom = box[1]
        if net in tracks:
            _via1(shapes, x, tracks[net])
            params["via_x"].setdefault(net, []).append(x)
            bottom = min(bottom, tracks[net] - VIA1_PAD_HALF)
        elif net != body:
            raise RowError(f"column net {net} has no track and is not the body {body}")
        if k in outer:
            shapes.add("mcon", x - HALF, dummy_licon_y0, x + HALF, dummy_licon_y1)
            bottom = min(bottom, dummy_licon_y0 - R["m1_mcon_encl_end"])
        if net == body:
            bottom = params["rail_y"]
        shapes.add("met1", box[0], bottom, box[2], box[3])
        shapes.pin(f"c{params['first_column'] + k}", "met1", box, net)
    params["first_column"] += len(nets)

    # gates: real fingers up to their strap, dummies down to their contact
    gate_x = [x + HALF + R["licon_gate_space"] for x in columns[:-1]]
    strap_licon_y0 = GATE_CONTACT
    strap_y0 = strap_licon_y0 - R["licon_poly_encl_end"]
    dummy_pad_y1 = dummy_licon_y1 + R["licon_poly_encl_end"]
    dummy_pad_y0 = dummy_licon_y0 - R["licon_poly_encl_end"]
    npc = R["npc_licon_encl"]
    for k, x in enumerate(gate_x):
        if gates[k] is not None:
            shapes.add("poly", x, -w - R["poly_endcap"], x + l, strap_y0)
            continue
        shapes.add("poly", x, dummy_pad_y1, x + l, R["poly_endcap"])
        c = x + l // 2
        shapes.add("poly", c - HALF - R["licon_poly_encl"], dummy_pad_y0,
                   c + HALF + R["licon_poly_encl"], dummy_pad_y1)
        shapes.add("licon", c - HALF, dummy_licon_y0, c + HALF, dummy_licon_y1)
        shapes.add("npc", c - HALF - npc, dummy_licon_y0 - npc, c + HALF + npc, dummy_licon_y1 + npc)
        x_outer = columns[0] if k == 0 else columns[-1]
        shapes.add("li", min(x_outer - HALF, c - HALF - R["li_licon_encl_end"]), dummy_licon_y0,
                   max(x_outer + HALF, c + HALF + R["li_licon_encl_end"]), dummy_licon_y1)

    # gate straps, one per run, each with a via onto its gate track
    runs = gate_runs(gates)
    if len(runs) > 1 and pitch - R["contact"] - 2 * npc < NPC_SPACE:
        raise RowError(f"gate straps of {l} nm fingers are too close to split")
    for net, first, last in runs:
        if net not in gate_tracks:
            raise RowError(f"gate net {net} has no gate track")
        centres = [gate_x[k] + l // 2 for k in range(first, last + 1)]
        x_left = centres[0] - HALF - R["licon_poly_encl"]
        x_right = centres[-1] + HALF + R["licon_poly_encl"]
        shapes.add("poly", x_left, strap_y0, x_right,
                   strap_licon_y0 + R["contact"] + R["licon_poly_encl_end"])
        for c in centres:
            shapes.add("licon", c - HALF, strap_licon_y0, c + HALF, strap_licon_y0 + R["contact"])
        shapes.add("npc", centres[0] - HALF - npc, strap_licon_y0 - npc,
                   centres[-1] + HALF + npc, strap_licon_y0 + R["contact"] + npc)
        li_x0 = centres[0] - HALF - R["li_licon_encl_end"]
        li_x1 = centres[-1] + HALF + R["li_licon_encl_end"]
        shapes.add("li", li_x0, strap_licon_y0, li_x1, strap_licon_y0 + R["contact"])
        bar = mcon_row(shapes, strap_licon_y0 + HALF, li_x0, li_x1)
        middle = centres[len(centres) // 2]
        via_y = gate_tracks[net]
        shapes.add("met1", bar[0], bar[1], bar[2], bar[3])
        if via_y > strap_licon_y0 + R["contact"]:
            shapes.add("met1", middle - HALF - R["m1_mcon_encl"], bar[1],
                       middle + HALF + R["m1_mcon_encl"], via_y + VIA1_PAD_HALF)
        _via1(shapes, middle, via_y, flat=via_y == GATE_TRACK0)
        shapes.pin(f"g{len(shapes.pins)}", "met1", bar, net)
    return right


def row(params):
    """Islands of fingers side by side over one tap, with their tracks."""
    kind, body = params["kind"], params["body"]
    if kind not in ("n", "p"):
        raise RowError(f"row kind {kind!r}: expected 'n' or 'p'")
    islands = params["islands"]
    if not islands:
        raise RowError("row has no islands")
    for island in islands:
        if island["dummies"] not in (0, 1):
            raise RowError("island dummies: 0 or 1 a side")
    shapes = Shapes()
    width = params["width"]
    spans = [island_width(island) for island in islands]
    used = sum(spans) + ISLAND_GAP * (len(islands) - 1)
    if used > width:
        raise RowError(f"row needs {used} nm, it has {width} nm")
    w_max = max(island["w"] for island in islands)

    # tap below the diffusion, the dummy contacts and the lowest track
    lowest = _track_y(len(params["tracks"]) - 1) if params["tracks"] else SD_TRACK0
    tap_y0 = min(-w_max - TAP_GAP - TAP_HEIGHT,
                 lowest - VIA1_PAD_HALF - M1_SPACE - (R["licon_tap_encl_end"] + HALF + RAIL_HALF))
    tap_y0 = -snap(-tap_y0 + 4)
    tap_y1 = tap_y0 + TAP_HEIGHT
    rail_centre = tap_y0 + R["licon_tap_encl_end"] + HALF
    state = dict(params, first_column=0, rail_y=rail_centre - RAIL_HALF, via_x={})

    # islands, centred in the row
    x = snap((width - used) // 2)
    for island, span in zip(islands, spans):
        _island(shapes, island, x, state)
        x += span + ISLAND_GAP

    # implants of the diffusion and of the tap
    encl = R["implant_encl"]
    implant, body_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    shapes.add(implant, -encl, -w_max - encl, width + encl, encl)
    shapes.add("tap", 0, tap_y0, width, tap_y1)
    shapes.add(body_implant, -encl, tap_y0 - encl, width + encl, tap_y1 + encl)

    # tap contacts and rail
    tap_licon_y0 = tap_y0 + R["licon_tap_encl_end"]
    tap_x = contact_row(width, R["contact"], R["licon_space"], R["licon_tap_encl_end"])
    for cx in tap_x:
        shapes.add("licon", cx, tap_licon_y0, cx + R["contact"], tap_licon_y0 + R["contact"])
    li_x0 = tap_x[0] - R["li_licon_encl_end"]
    li_x1 = tap_x[-1] + R["contact"] + R["li_licon_encl_end"]
    shapes.add("li", li_x0, tap_licon_y0, li_x1, tap_licon_y0 + R["contact"])
    rail = mcon_row(shapes, rail_centre, li_x0, li_x1)
    rail_box = shapes.add("met1", 0, rail[1], width, rail[3])
    shapes.pin("rail", "met1", rail_box, body)

    # horizontal met2 tracks over the whole row, split ones from each end
    half = TRACK_WIDTH // 2
    for i, entry in enumerate(params["tracks"]):
        y = _track_y(i)
        if isinstance(entry, str):
            box = shapes.add("met2", 0, y - half, width, y + half)
            shapes.pin(f"t{i}", "met2", box, entry)
            continue
        left, right = _track_nets(entry)
        for net in (left, right):
            if net not in state["via_x"]:
                raise RowError(f"split track {i}: no column of {net} reaches it")
        left_end = snap(max(state["via_x"][left]) + VIA1_M2_END + 4)
        right_start = -snap(-(min(state["via_x"][right]) - VIA1_M2_END) + 4)
        if right_start - left_end < M2_SPACE:
            raise RowError(f"split track {i}: {left} and {right} overlap")
        box = shapes.add("met2", 0, y - half, left_end, y + half)
        shapes.pin(f"t{i}a", "met2", box, left)
        box = shapes.add("met2", right_start, y - half, width, y + half)
        shapes.pin(f"t{i}b", "met2", box, right)
    for i, net in enumerate(params["gate_tracks"]):
        y = _gate_track_y(i)
        box = shapes.add("met2", 0, y - half, width, y + half)
        shapes.pin(f"u{i}", "met2", box, net)
    return shapes


ROW = make_template("row", row)
