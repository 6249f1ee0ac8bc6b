# ------------------------------------------------------------------
# supply.py  OTA supply current branch by branch
# ------------------------------------------------------------------
import math

from icefloe.sizing.method import SUPPLY_LIMIT, SizingError

# every branch from vdd, as the bias solve of commonmode.bias_point names them
BRANCHES = ("tail", "sources", "replica_feed", "tail_diode", "source_diode", "pcas_diode",
            "ncas_feed")


# ==================================================================
# Branch sum
# ==================================================================
def branch_sum(branches):
    """Sum of the branch currents, uA; every branch must be there exactly once, as a
    finite number that is not negative."""
    if not isinstance(branches, dict):
        raise SizingError(f"supply: branches {branches!r} are not a table")
    missing = [name for name in BRANCHES if name not in branches]
    if missing:
        raise SizingError(f"supply: no current of the branch {', '.join(missing)}")
    unknown = sorted(set(branches) - set(BRANCHES))
    if unknown:
        raise SizingError(f"supply: unknown branch {', '.join(unknown)}")
    total = 0.0
    for name in BRANCHES:
        value = branches[name]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value < 0.0):
            raise SizingError(f"supply: the {name} current {value!r} is not a current")
        total += value
    return total


# ==================================================================
# Corners
# ==================================================================
def corner_supply(rows, corners):
    """Supply of each sign-off corner at the V_X end where it is greater, from the
    rows of the common-mode prediction."""
    table = {}
    for corner in corners:
        ends = [row for row in rows if row["condition"] == corner.name]
        if len(ends) < 2:
            raise SizingError(f"supply: {len(ends)} of the two V_X ends predicted at "
                              f"{corner.name}")
        totals = [(branch_sum(row["supply_ua"]), row) for row in ends]
        total, row = max(totals, key=lambda pair: pair[0])
        table[corner.name] = {"vx": row["vx"], "branches_ua": dict(row["supply_ua"]),
                              "total_ua": total}
    return table


def worst_supply(table):
    """Corner of the greatest supply and that supply, uA; the first corner wins a tie."""
    if not table:
        raise SizingError("supply: no corner predicted")
    worst = None
    for name, row in table.items():
        total = branch_sum(row["branches_ua"])
        if worst is None or total > worst[1]:
            worst = (name, total)
    return worst


def supply_refusal(table, limit=SUPPLY_LIMIT):
    """Why the greatest predicted supply is past the limit, or None."""
    corner, total = worst_supply(table)
    if total <= limit * 1e6:
        return None
    return (f"supply: the OTA draws {total:.2f} uA at {corner} (V_X "
            f"{table[corner]['vx']:.3f} V), past the {limit * 1e6:.2f} uA that the sizing "
            f"holds, with the replica and the bias branches of least supply")
