"""Tolerances of the entries."""

# Relative tolerance of every entry
FRACTION = 0.05

# Least tolerance of delays, and of mismatch and jitter, in ps
DELAY_FLOOR = 2.0
SIGNED_FLOOR = 0.2


def rule(entry, unit):
    """Return the rule an entry is judged by: delay, signed or fraction."""
    if entry == "jitter" or entry.endswith("_mismatch"):
        return "signed"
    if unit == "ps":
        return "delay"
    return "fraction"


def sign(value):
    """Return -1, 0 or 1 by the sign of a number."""
    return (value > 0) - (value < 0)


def signed_tolerance(value):
    """Return the tolerance of a mismatch or jitter of this value."""
    return max(FRACTION * abs(value), SIGNED_FLOOR)


def agrees(entry, unit, table, measured):
    """Return whether a measured figure agrees with the table's value."""
    difference = abs(measured - table)
    kind = rule(entry, unit)
    if kind == "delay":
        return difference <= max(FRACTION * abs(table), DELAY_FLOOR)
    if kind == "signed":
        return difference <= signed_tolerance(table) and sign(measured) == sign(table)
    return difference <= FRACTION * abs(table)


def consistent(rise, fall, mismatch):
    """Return whether a table's rise less fall agrees with its own mismatch entry.

    Rounding both delays to the table's digits can turn a small mismatch into zero,
    so only a difference of the opposite sign fails on sign.
    """
    difference = rise - fall
    within = abs(difference - mismatch) <= signed_tolerance(mismatch)
    return within and difference * mismatch >= 0
