# ------------------------------------------------------------------
# balance.py  OTA input common mode from the cycle's charge balance
# ------------------------------------------------------------------
from icefloe.sizing.method import SWITCH_WF, VSB_TOP
from icefloe.sizing.switches import switch_junction
from icefloe.sizing.windows import common_mode_x

COUPLING_STEPS = 24            # trapezoids of the gate sweep
SWITCH_L       = 0.15          # um


# ==================================================================
# Switch charge
# ==================================================================
def coupled_charge(tables, corner, switch, node, steps=COUPLING_STEPS):
    """Charge a transmission gate's gates push into its two terminals as it turns
    on with both terminals at node, C: the integral of cgs + cgd over the nfet's
    gate rising and the pfet's falling. It returns at turn-off, half a terminal.

    The pfet's body bias is held at the table's top, where these nodes leave it
    off, so its part is the small coupling of an off device.
    """
    total = 0.0
    for dev, width, sign in (("nfet", switch.wn, 1.0), ("pfet", switch.wp, -1.0)):
        wf = SWITCH_WF[dev]
        top = corner.vdd - node if dev == "nfet" else node
        top = min(max(top, 0.0), corner.vdd)
        body = max(0.0, node) if dev == "nfet" else corner.vdd - node
        body = min(max(body, 0.0), VSB_TOP)

        def coupling(vgs):
            return sum(tables.value(corner.process, dev, quantity, corner.temp, SWITCH_L, wf,
                                    vgs, 0.0, body) for quantity in ("cgs_w", "cgd_w"))

        area = 0.0
        for index in range(steps):
            low, high = top * index / steps, top * (index + 1) / steps
            area += 0.5 * (coupling(low) + coupling(high)) * (high - low)
        total += sign * width * area
    return total


# ==================================================================
# Balance of one side
# ==================================================================
def side_balance(tables, corner, switch, sampling, half, vref, vcmi, vin, charge=True,
                 iterations=30):
    """V_X at which one side moves no net charge into its virtual ground over a
    cycle, with the switch junctions and, when charge is set, the switch charge.

    half is Cs1 (= Cs2). The x plate of Cs2 swings between vcmi and V_X and
    the series node between its phase-2 voltages and Vs; each junction is taken
    at the middle of its swing. The virtual-ground switch and the series switch
    turn on over floating nodes, so each keeps its charge on its island while
    on, and the x switch leaves half of it on the x plate, which the next phase 2
    resets. The phase-2 switches leave half of theirs on their plates as they
    open.
    """
    vx = common_mode_x(vref, vcmi, vin)
    vs = 0.5 * (vref + vx)
    for _ in range(iterations):
        x_plate = (switch_junction(tables, corner, switch, 0.5 * (vx + vcmi))
                   + switch_junction(tables, corner, sampling, 0.5 * (vx + vcmi)))
        s1 = (switch_junction(tables, corner, switch, 0.5 * (vs + vcmi))
              + switch_junction(tables, corner, sampling, 0.5 * (vs + vcmi)))
        s2 = (switch_junction(tables, corner, switch, 0.5 * (vs + vin))
              + switch_junction(tables, corner, sampling, 0.5 * (vs + vin)))
        x_charge = series_charge = 0.0
        if charge:
            x_charge = (0.5 * coupled_charge(tables, corner, switch, vx)
                        - 0.5 * coupled_charge(tables, corner, sampling, vcmi))
            series_charge = (coupled_charge(tables, corner, switch, vs)
                             - 0.5 * coupled_charge(tables, corner, sampling, vcmi)
                             - 0.5 * coupled_charge(tables, corner, sampling, vin))

        # series node: half (Vs - vref) + half (Vs - vx) + (s1 + s2) Vs holds
        # s1 vcmi + s2 vin plus its switch charge
        total = 2.0 * half + s1 + s2
        gain = half - half * half / total + x_plate
        held = (half * (vcmi - vin) + x_plate * vcmi + x_charge
                + half * (half * vref + s1 * vcmi + s2 * vin + series_charge) / total)
        vx = held / gain
        vs = (half * vref + half * vx + s1 * vcmi + s2 * vin + series_charge) / total
    return vx


def x_balance(tables, spec, corner, switch, sampling, half, vref_cm, vcmi, input_cm):
    """Predicted V_X of the schematic at one corner and input common mode, with
    the ideal value and the parts of the shift in mV. The OTA holds both sides at
    one V_X, so it is the mean of the sides' balances at full-scale reference and
    the input that moves no charge against it; the differential rest goes to Ci."""
    ideal = common_mode_x(vref_cm, vcmi, input_cm)
    results = {}
    for charge in (False, True):
        sides = []
        for sign in (1.0, -1.0):
            vin = input_cm + sign * spec.reference / 2.0
            vref = vref_cm + sign * spec.reference
            sides.append(side_balance(tables, corner, switch, sampling, half, vref, vcmi, vin,
                                      charge))
        results[charge] = 0.5 * (sides[0] + sides[1])
    return {"condition": corner.name, "input_cm": input_cm, "vx_ideal": ideal,
            "vx": results[True], "junction_mv": (results[False] - ideal) * 1e3,
            "charge_mv": (results[True] - results[False]) * 1e3}
