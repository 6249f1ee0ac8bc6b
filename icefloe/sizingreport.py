# ------------------------------------------------------------------
# sizingreport.py  sizing result as JSON and as a report
# ------------------------------------------------------------------
from pathlib import Path

from icefloe import integrator, ota, sizing
from icefloe.sizing.method import PLATES, REFRESH

REPORT_GENERATOR = "make size"


def _devices(result):
    rows = {}
    for role, device in result["devices"].items():
        rows[role] = {"type": device.dev, "count": device.count, "gate": ota.GATES[role],
                      "body": ota.body(role), "w": round(device.w, 4),
                      "l": device.l, "wf": device.wf, "fingers": device.fingers,
                      "current_ua": round(device.current * 1e6, 6)}
    return rows


def _common_mode(result):
    plan, state = result["common_mode"], result["state"]
    split, cmfb = state.split, state.cmfb
    rows = plan["rows"]
    return {
        "split": {"control_l": split.control_l, "control_wf": split.control_wf,
                  "control_fingers": split.control_fingers,
                  "fixed_fingers": split.fixed_fingers, "replica_fixed": split.replica_fixed,
                  "replica_control": split.replica_control, "feed_fingers": split.feed_fingers,
                  "replica_fixed_wf": split.replica_fixed_wf,
                  "replica_control_wf": split.replica_control_wf,
                  "replica_scale": split.scale,
                  "fixed_current_ua": round(split.fixed_current * 1e6, 6),
                  "control_current_ua": round(split.control_current * 1e6, 6)},
        "cc_units": cmfb.cc_units, "cr_units": cmfb.cr_units, "rho": cmfb.rho,
        "settle_in_cycles": plan["settle_in"],
        "initial_error_mv": plan["initial_error"] * 1e3,
        "vcmo_window": plan["window_vcmo"], "vcmo": plan["vcmo"],
        "gains_db": plan["gains_db"],
        "error_down_mv": plan["down"] * 1e3, "error_up_mv": plan["up"] * 1e3,
        "residual_mv": plan["residual"] * 1e3,
        "replica_sigma_mv": max(row["replica_sigma"] for row in rows) * 1e3,
        "output_window": list(plan["out_range"]),
        "switches": plan["switches"], "pair_tau_ns": plan["pair_tau_ns"],
        "next_stage": plan["next_stage"],
        "corners": plan["corners"],
        "plate_gain": plan["plate_gain"],
        "refresh": {"top_ff": REFRESH["top"] * 1e15, "between_ff": REFRESH["between"] * 1e15,
                    "clock_ff": REFRESH["clock"] * 1e15, "junction": REFRESH["junction"],
                    "source": REFRESH["source"],
                    "clock_shift_mv": plan["clock_shift"][0] * 1e3,
                    "clock_shift_at": plan["clock_shift"][1]},
        "points": [{"condition": row["condition"], "vx": round(row["vx"], 9),
                    "cmref": row["cmref"], "cmfb": row["cmfb"], "error_mv": row["error"] * 1e3,
                    "sigma_mv": row["sigma"] * 1e3,
                    "output_error_mv": plan["plate_gain"] * row["error"] * 1e3,
                    "output_sigma_mv": plan["plate_gain"] * row["sigma"] * 1e3,
                    "fold": row["fold"], "need_ua": row["need_ua"], "feed_ua": row["feed_ua"]}
                   for row in rows],
    }


def to_json(result, spec, unit):
    """Plain data of a sizing result: sizes, ports, capacitors and predictions."""
    state = result["state"]
    conv = result["conventional"]
    cap = sizing.unit_capacitance(unit)
    x_low, x_high = result["x_range"]
    return {
        "generator": sizing.GENERATOR,
        "specification": "/".join(Path(spec.path).parts[-2:]),
        "kit": spec.kit,
        "devices": {"nfet": spec.nfet, "pfet": spec.pfet, "mim": spec.mim},
        "ports": {
            "vref_cm": state.vref_cm, "vcmi": state.vcmi, "vcmo": result["vcmo"],
            "ibias_ua": sizing.BIAS_CURRENT * 1e6,
            "vx_range": [round(sizing.common_mode_x(state.vref_cm, state.vcmi, vin_cm), 9)
                         for vin_cm in (spec.input_cm_min, spec.input_cm_max)],
        },
        "capacitors": {
            "unit": {"w": unit["w"], "l": unit["l"], "ff": cap * 1e15},
            "cs_half_units": state.cs_half,
            "ci_units": state.ci,
            "cc_units": state.cmfb.cc_units,
            "cr_units": state.cmfb.cr_units,
            "cs2_plate_at_series_node": "bottom" if result["cs2_bottom_at_series"] else "top",
            "plates": {"bottom": PLATES["bottom"], "top": PLATES["top"],
                       "source": PLATES["source"]},
        },
        "switch": {"wn": state.switch.wn, "wp": state.switch.wp, "l": 0.15,
                   "fingers": state.switch.fingers},
        "sampling_switch": dict(result["sampling"], l=0.15),
        "ota": {
            "tail_ua": state.tail * 1e6,
            "supply_ua": result["supply"]["design_ua"],
            "devices": _devices(result),
        },
        "supply": {
            "limit_ua": sizing.SUPPLY_LIMIT * 1e6,
            "branches": list(sizing.supply.BRANCHES),
            "corners": {name: {"vx": round(row["vx"], 9), "total_ua": row["total_ua"],
                               "branches_ua": row["branches_ua"]}
                        for name, row in result["supply"]["corners"].items()},
            "worst": {"corner": result["supply"]["worst"][0],
                      "total_ua": result["supply"]["worst"][1]},
            "replica_options": result["supply"]["replica_options"],
        },
        "windows": {"floor": result["floor"], "top": sizing.WINDOW_TOP,
                    "ota_input": [x_low, x_high], "output": list(result["out_range"])},
        "currents_ua": {name: value * 1e6 for name, value in result["currents"].items()},
        "conventional": {
            "tail_ua": conv["tail"] * 1e6,
            "currents_ua": {name: value * 1e6 for name, value in conv["currents"].items()},
            "cs_units": conv["units"]["cs"], "ci_units": conv["units"]["ci"],
        },
        "other_orientation": result["other_orientation"],
        "predictions": result["predictions"],
        "saturation_least_margin": min(row["margin"] for row in result["saturation"]),
        "corner_margins_mv": {
            name: {role: round(margin * 1e3, 3) for role, margin in roles.items()}
            for name, roles in sizing.corner_margins(spec, result["state"],
                                                     result["saturation"]).items()},
        "common_mode": _common_mode(result),
        "x_balance": [{"condition": row["condition"], "input_cm": row["input_cm"],
                       "vx_ideal": round(row["vx_ideal"], 9), "vx": row["vx"],
                       "junction_mv": row["junction_mv"], "charge_mv": row["charge_mv"]}
                      for row in result["x_balance"]],
        "iterations": result["log"],
    }


# ==================================================================
# Report
# ==================================================================
def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _worst(predictions, key, pick=max):
    name = pick(predictions, key=lambda corner: predictions[corner][key])
    return name, predictions[name][key]


def to_markdown(data, spec):
    """The sizing report, every figure from the JSON data."""
    ports, caps, otadata = data["ports"], data["capacitors"], data["ota"]
    sampling = data["sampling_switch"]
    predictions = data["predictions"]
    conv = data["conventional"]
    cp_required = max(data["currents_ua"].values())
    conv_required = max(conv["currents_ua"].values())
    cp_corner, _ = _worst({name: {"i": value} for name, value in data["currents_ua"].items()}, "i")

    text = [
        "# CP integrator sizing report",
        "",
        f"This file is generated by `{REPORT_GENERATOR}` (`icefloe size`, the package icefloe/sizing and "
        f"icefloe/sizingreport.py) from `{data['specification']}` and the device tables of "
        f"`make tables`, and every figure in it comes from that run. It is not edited by hand.",
        "",
        "## 1. Result",
        "",
        "The sizing chose the following currents. Both integrators use the same sampling "
        "capacitor, switches and OTA roles, and each current is the greatest requirement "
        "over the five sign-off corners, rounded up to a whole multiple of the 1 uA reference "
        "(an even one for the CP tail, so that the half each sink carries is whole).",
        "",
        _table(["Figure", "CP", "Conventional"], [
            ["greatest corner requirement (uA)", f"{cp_required:.2f}", f"{conv_required:.2f}"],
            ["tail current I_SS (uA)", f"{otadata['tail_ua']:.0f}", f"{conv['tail_ua']:.0f}"],
            ["ratio CP/conventional of the requirements", f"{cp_required / conv_required:.3f}",
             ""],
            ["ratio CP/conventional of the tail currents",
             f"{otadata['tail_ua'] / conv['tail_ua']:.3f}", ""],
        ]),
        "",
        f"The corner that sets the CP current is {cp_corner}. The OTA draws "
        f"{otadata['supply_ua']:.1f} uA from vdd at its design point, counting the tail, both "
        f"top current sources, the pfet bias branches and the feed of the common-mode "
        f"replica, and the greatest predicted supply current is "
        f"{data['supply']['worst']['total_ua']:.2f} uA at {data['supply']['worst']['corner']} "
        f"(Section 5).",
        "",
        "## 2. Ports and windows",
        "",
        "The headroom solve chose the reference and sampling common modes below.",
        "",
        _table(["Port", "Value (V)"], [
            ["V_ref,cm", f"{ports['vref_cm']:.3f}"],
            ["vcmi", f"{ports['vcmi']:.3f}"],
            ["vcmo", f"{ports['vcmo']:.3f}"],
            ["V_X at the lowest input common mode", f"{ports['vx_range'][0]:.3f}"],
            ["V_X at the highest input common mode", f"{ports['vx_range'][1]:.3f}"],
            ["switched-node floor", f"{data['windows']['floor']:.3f}"],
            ["switched-node top", f"{data['windows']['top']:.3f}"],
            ["OTA input range in the tolerance box, low",
             f"{data['windows']['ota_input'][0]:.3f}"],
            ["OTA input range in the tolerance box, high",
             f"{data['windows']['ota_input'][1]:.3f}"],
        ]),
        "",
        "## 3. Capacitors and switches",
        "",
        f"The unit is one cap_mim_m3_1 of {caps['unit']['w']} um by {caps['unit']['l']} um, "
        f"{caps['unit']['ff']:.1f} fF at the nominal corner. The plate of Cs2 that faces the "
        f"series node is its {caps['cs2_plate_at_series_node']} plate, which needed the smaller "
        f"current (the other orientation needed {data['other_orientation']['tail_ua']:.0f} uA "
        f"with {data['other_orientation']['cs_half']} units a half). The plate parasitics "
        f"are taken at {caps['plates']['bottom'] * 100:.2f} % of the unit for the bottom plate "
        f"and {caps['plates']['top'] * 100:.2f} % for the top plate, the greatest fractions "
        f"over the plate nets of the drawn array ({caps['plates']['source']}).",
        "",
        _table(["Capacitor", "Units"], [
            ["Cs1 and Cs2, each, per side", caps["cs_half_units"]],
            ["Ci per side", caps["ci_units"]],
            ["SC-CMFB sensing Cc per side", caps["cc_units"]],
            ["SC-CMFB refresh Cr per side", caps["cr_units"]],
            ["conventional Cs per side", conv["cs_units"]],
            ["conventional Ci per side", conv["ci_units"]],
        ]),
        "",
        f"Every phase-1 switch (reference, series and virtual ground) is a transmission gate "
        f"of nfet {data['switch']['wn']:g} um and pfet {data['switch']['wp']:g} um at "
        f"L = 0.15 um, sized so that its pole stays well above the OTA's. The phase-2 switches "
        f"(input and vcmi) are {sampling['fingers']} tgate "
        f"{'unit' if sampling['fingers'] == 1 else 'units'} of nfet {sampling['wn']:g} um "
        f"and pfet {sampling['wp']:g} um, the fewest whose peak on-resistance over the input "
        f"range ({sampling['peak_ohm'] / 1e3:.2f} kohm at {sampling['peak_at']}) and at vcmi "
        f"({sampling['vcmi_ohm'] / 1e3:.2f} kohm) settle half of Cs in "
        f"{sampling['tau_ns']:.2f} ns against {sampling['limit_ns']:.2f} ns. They are kept "
        f"small because their off-state leakage, mostly gate-induced drain leakage of the pfet, "
        f"moves the floating series node in phase 1.",
        "",
        "## 4. OTA devices",
        "",
        "Widths are totals per device, split into fingers of the finger width. The device "
        "tables characterise one finger, and a device of nf fingers carries nf times its "
        "current in ngspice with ngbehavior=hsa.",
        "",
        _table(["Role", "Type", "Count", "Gate", "Body", "W (um)", "L (um)", "Finger (um)",
                "Fingers", "Current (uA)"],
               [[role, d["type"], d["count"], d["gate"], d["body"], f"{d['w']:g}", f"{d['l']:g}",
                 f"{d['wf']:g}", d["fingers"], f"{d['current_ua']:g}"]
                for role, d in otadata["devices"].items()]),
        "",
        f"The least saturation margin over the tolerance box and the process corners at "
        f"{spec.supply_min:.2f} V is {data['saturation_least_margin'] * 1e3:.1f} mV.",
        "",
        "## 5. Predictions",
        "",
        "The predicted figures at each sign-off corner are listed below. Settling error, DC "
        "gain and offset are for the CP integrator at the chosen tail current. k/0.5 is the "
        "coefficient of the drawn array, with the MIM plate parasitics and the switch "
        "junctions in equations 23 and 24 of the charge-pump paper, and k/0.5 schematic the "
        "same with the switch junctions alone, as the schematic's bare units give it.",
        "",
        _table(["Corner", "gm/ID", "Vov (mV)", "beta", "C_L (pF)", "N'", "switch tau (ns)",
                "required (uA)", "slewing fraction", "settling error (%)", "DC gain (dB)",
                "k/0.5", "k/0.5 schematic", "offset sigma (mV)", "noise (uVrms)"],
               [[name, f"{row['gm_id']:.1f}", f"{row['vov_mv']:.0f}", f"{row['beta']:.3f}",
                 f"{row['load_pf']:.3f}", f"{row['count']:.2f}", f"{row['switch_tau_ns']:.2f}",
                 f"{row['required_ua']:.2f}", f"{row['slewing_fraction']:.3f}",
                 f"{row['settling_error_pct']:.4f}", f"{row['dc_gain_db']:.1f}",
                 f"{row['coefficient_ratio']:.4f}", f"{row['coefficient_schematic_ratio']:.4f}",
                 f"{row['offset_sigma_mv']:.2f}",
                 f"{row['noise_uvrms']:.1f}"] for name, row in predictions.items()]),
        "",
        "The noise splits into the sampled thermal part and the 1/f part of the OTA.",
        "",
        _table(["Corner", "thermal (uVrms)", "1/f (uVrms)", "epsilon1", "epsilon2"],
               [[name, f"{row['noise_thermal_uvrms']:.2f}", f"{row['noise_flicker_uvrms']:.2f}",
                 f"{row['epsilon_1']:.4f}", f"{row['epsilon_2']:.4f}"]
                for name, row in predictions.items()]),
        "",
        "The phase-1 load of each output holds, besides the feedback network, these parts "
        "(pF, typical corner). The wiring is not counted before extraction.",
        "",
        _table(["Part", "pF"], [[name, f"{value:.4f}"] for name, value
                                in predictions[next(iter(predictions))]["load_parts_pf"].items()]),
        "",
        *_supply_section(data),
        *_common_mode_section(data, spec),
        "## 7. Table I of the charge-pump paper",
        "",
        "The same split code, run on the ideal networks with the paper's values (N' = 12, "
        "Cs = 10 pF, Vov = 80 mV, k = 0.5, T_INT = 0.2 us), gives the rows below. The paper's "
        "values are printed beside them for comparison only.",
        "",
        _table(["Step (mV)", "T_SR,conv/T_INT", "paper", "T_SR,CP/T_INT", "paper",
                "I_CP/I_conv", "paper"],
               [[f"{row['step'] * 1e3:.0f}", f"{row['conv_fraction'] * 100:.1f} %",
                 f"{row['paper_conv_fraction'] * 100:.1f} %",
                 f"{row['cp_fraction'] * 100:.1f} %", f"{row['paper_cp_fraction'] * 100:.1f} %",
                 f"{row['ratio'] * 100:.1f} %", f"{row['paper_ratio'] * 100:.1f} %"]
                for row in integrator.table_one()]),
        "",
    ]
    return "\n".join(text)


def _supply_section(data):
    """Supply current of Section 5, branch by branch at every corner."""
    supply = data["supply"]
    names = {"tail": "tail", "sources": "top sources", "replica_feed": "replica feed",
             "tail_diode": "tail diode", "source_diode": "source diode",
             "pcas_diode": "pcas diode", "ncas_feed": "ncas feed"}
    rows = [[name, f"{row['vx']:.3f}", *(f"{row['branches_ua'][branch]:.3f}"
                                         for branch in supply["branches"]),
             f"{row['total_ua']:.2f}"] for name, row in supply["corners"].items()]
    worst = supply["worst"]
    return [
        "The supply current from vdd is predicted branch by branch at each sign-off corner, "
        "from the tables at each device's own operating point, with the reference current "
        "as the nfet mirrors deliver it at their drain voltages. Each row is the V_X end of "
        "the greater current, in uA.",
        "",
        _table(["Corner", "V_X (V)", *(names[branch] for branch in supply["branches"]),
                "total"], rows),
        "",
        f"The greatest is {worst['total_ua']:.2f} uA at {worst['corner']}, against the "
        f"{supply['limit_ua']:.0f} uA that the sizing holds, 85 % of the supply row.",
        "",
    ]


def _replica_rows(data):
    rows = []
    for option in data["supply"]["replica_options"]:
        rows.append([f"1/{option['scale']:g}",
                     f"{option['replica_fixed']} x {option['fixed_wf']:g}, "
                     f"{option['replica_control']} x {option['control_wf']:g}",
                     f"{option['feed_ua']:.2f}", f"{option['sigma_mv']:.2f}",
                     f"{option['error_mv'][0]:+.1f} to {option['error_mv'][1]:+.1f}",
                     f"{option['down_mv']:.1f}", f"{option['up_mv']:.1f}",
                     f"{option['supply_ua']:.2f}",
                     "chosen" if option["chosen"] else (option["miss"] or "more supply")])
    return rows


def _common_mode_section(data, spec):
    """Section 6 of the report: split sinks, replica, SC-CMFB and the output common mode."""
    cm = data["common_mode"]
    split = cm["split"]
    devices = data["ota"]["devices"]
    points = cm["points"]
    conditions = []
    for row in points:
        if row["condition"] not in conditions:
            conditions.append(row["condition"])

    def worst(condition):
        rows = [row for row in points if row["condition"] == condition]
        return max(rows, key=lambda row: abs(row["error_mv"]) + 3.0 * row["sigma_mv"])

    corner_rows = []
    for name, row in cm["corners"].items():
        point = worst(name)
        corner_rows.append([name, f"{point['cmref']:.4f}", f"{point['cmfb']:.4f}",
                            f"{point['error_mv']:+.2f}", f"{3.0 * point['sigma_mv']:.2f}",
                            f"{row['control_node_pf']:.3f}", f"{row['divider']:.3f}",
                            f"{row['cm_tau_ns']:.1f}", f"{row['diff_tau_ns']:.1f}",
                            f"{cm['gains_db'][name]:.1f}"])
    other_rows = []
    for condition in conditions:
        if condition in cm["corners"]:
            continue
        point = worst(condition)
        other_rows.append([condition, f"{point['cmref']:.4f}", f"{point['cmfb']:.4f}",
                           f"{point['error_mv']:+.2f}", f"{3.0 * point['sigma_mv']:.2f}"])
    switch_rows = [[kind, row["fingers"], f"{row['wn']:g}", f"{row['wp']:g}",
                    f"{row['range'][0]:.3f} to {row['range'][1]:.3f}",
                    f"{row['peak_ohm'] / 1e3:.1f}", row["peak_at"], f"{row['tau_ns']:.2f}"]
                   for kind, row in cm["switches"].items()]
    next_rows = [[kind, row["fingers"], f"{row['wn']:g}", f"{row['wp']:g}",
                  f"{row['range'][0]:.3f} to {row['range'][1]:.3f}",
                  f"{row['peak_ohm'] / 1e3:.1f}", row["peak_at"], f"{row['tau_ns']:.2f}"]
                 for kind, row in cm["next_stage"].items()]
    fixed, control = devices["sink"], devices["sink_control"]
    return [
        "## 6. Common-mode path",
        "",
        f"Each sink is split into a fixed part of {fixed['w']:g}/{fixed['l']:g} um "
        f"({split['fixed_fingers']} fingers, {split['fixed_current_ua']:.2f} uA at tt) with its "
        f"gate on cmref and a controlled part of {control['w']:g}/{control['l']:g} um "
        f"({split['control_fingers']} fingers, {split['control_current_ua']:.2f} uA) on the "
        f"control node. The replica holds {split['replica_fixed']} and "
        f"{split['replica_control']} fingers of {split['replica_fixed_wf']:g} and "
        f"{split['replica_control_wf']:g} um of the two parts, a scale of "
        f"1/{split['replica_scale']:g}, and its feed of {split['feed_fingers']} fingers on vbp1 "
        f"carries {devices['replica_feed']['current_ua']:g} uA. The replica's mismatch moves "
        f"the output common mode by {cm['replica_sigma_mv']:.2f} mV (one sigma, at most).",
        "",
        "The replica's share of the output common-mode sigma is not bounded by itself. Of "
        "the exact replicas of this split below, the sizing takes the one of least feed "
        "current that keeps both outputs in the output window with the whole error's "
        "3 sigma and the DC gain at every corner. A finger narrower than the part it copies "
        "is read from the tables at its own width, so its threshold shift shows in the "
        "error. Fingers are given as count x width (um), fixed part first, and the supply is "
        "the greatest predicted over the corners.",
        "",
        _table(["Scale", "fingers", "feed (uA)", "sigma (mV)", "error (mV)", "down (mV)",
                "up (mV)", "supply (uA)", "choice"], _replica_rows(data)),
        "",
        f"The SC-CMFB holds Cc = {cm['cc_units']} and Cr = {cm['cr_units']} units a side, so "
        f"rho = {cm['rho']:.2f}. From an initial error of {cm['initial_error_mv']:.1f} mV (the "
        f"largest predicted error plus 3 sigma) the refresh needs {cm['settle_in_cycles']} "
        f"settle-in cycles to come within 0.1 mV.",
        "",
        "The table below gives, at each sign-off corner, V(cmref), the control voltage the "
        "sinks need and the output common-mode error between them (at the V_X end where the "
        "error is worse), its 3 sigma from mismatch, the control node's capacitance, the "
        "share of it the sensing capacitors hold, the common-mode and differential time "
        "constants of phase 1, and the least predicted DC gain at the chosen vcmo, with the "
        "outputs about the common mode where the SC-CMFB settles.",
        "",
        _table(["Corner", "V(cmref) (V)", "V(cmfb) (V)", "error (mV)", "3 sigma (mV)",
                "control node (pF)", "sense divider", "tau CM (ns)", "tau diff (ns)",
                "DC gain (dB)"], corner_rows),
        "",
        "The crossings of the corner table and the corners of the tolerance box (tt table at "
        f"27 C and {spec.supply_min:.2f} V) give these errors.",
        "",
        _table(["Condition", "V(cmref) (V)", "V(cmfb) (V)", "error (mV)", "3 sigma (mV)"],
               other_rows),
        "",
        f"The top plate of each Cr swings between the control node and cmref, and the "
        f"junctions of the switches on it and its wiring to every other net move charge "
        f"with it, so the output common mode settles at vcmo plus {cm['plate_gain']:.3f} "
        f"times the error above (1 + C_T/Cr at the worst corner). The wiring is that of the "
        f"drawn SC-CMFB ({cm['refresh']['source']}), {cm['refresh']['top_ff']:.2f} fF on the "
        f"top plate and {cm['refresh']['between_ff']:.2f} fF between the plates, which counts "
        f"in Cr, and the top plate holds {cm['refresh']['junction'] * 100:.1f} % of the "
        f"control and reference switches' diffusion, which sets its share of their "
        f"junctions. Each clock and its complement leave {cm['refresh']['clock_ff']:+.3f} fF of "
        f"coupling on the top plate, which moves the output common mode by "
        f"{cm['refresh']['clock_shift_mv']:+.2f} mV at {cm['refresh']['clock_shift_at']} "
        f"(at most {sizing.CLOCK_SHIFT_LIMIT * 1e3:g} mV).",
        "",
        f"The output window is {cm['output_window'][0]:.3f} to {cm['output_window'][1]:.3f} V. "
        f"With the output error at most {cm['error_down_mv']:.2f} mV down and "
        f"{cm['error_up_mv']:.2f} mV up (3 sigma included) and a residual of {cm['residual_mv']:.3f} mV from the switch "
        f"charge of one cycle, the lowest vcmo of the window is {cm['vcmo_window']:.3f} V. vcmo "
        f"is {cm['vcmo']:.3f} V, the lowest value at which the predicted DC gain holds "
        f"{sizing.DC_GAIN_TARGET:g} dB at every corner with the outputs about the common "
        f"mode where the SC-CMFB settles.",
        "",
        "Each SC-CMFB switch is a transmission gate of the fingers below, sized from its peak "
        "on-resistance over its node's range at every sign-off corner and at the slow-and-cold "
        "crossing, with its time constant on Cr.",
        "",
        _table(["Switch", "Fingers", "nfet W (um)", "pfet W (um)", "node range (V)",
                "peak (kohm)", "peak at", "tau (ns)"], switch_rows),
        "",
        f"In series the phase-2 pair charges Cr in {cm['pair_tau_ns']['phase 2']:.2f} ns and "
        f"the phase-1 pair in {cm['pair_tau_ns']['phase 1']:.2f} ns.",
        "",
        "V_X is set by the charge balance of the cycle. The ideal value holds for bare "
        "capacitors. The switch junctions on the sampling plate and the series node, and the "
        "charge the virtual-ground, series and phase-2 switches leave behind, move it as "
        "below (schematic, without the MIM plate parasitics that the drawn array adds). The "
        "testbenches start from this value and check that they end near it.",
        "",
        _table(["Corner", "input CM (V)", "ideal V_X (V)", "junctions (mV)", "switch charge (mV)",
                "predicted V_X (V)"],
               [[row["condition"], f"{row['input_cm']:.3f}", f"{row['vx_ideal']:.4f}",
                 f"{row['junction_mv']:+.2f}", f"{row['charge_mv']:+.2f}", f"{row['vx']:.4f}"]
                for row in data["x_balance"]]),
        "",
        "The testbenches' next stage is sized by the same rule, within a tenth of the phase: "
        "each load switch charges its 0.4 pF plate from the output, and the reset switch "
        "the two plates in series.",
        "",
        _table(["Switch", "Fingers", "nfet W (um)", "pfet W (um)", "node range (V)",
                "peak (kohm)", "peak at", "tau (ns)"], next_rows),
        "",
    ]
