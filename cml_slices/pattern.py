"""The 2^7-1 test pattern."""

import numbers

# Polynomial x^7 + x^6 + 1 from a fixed seed of all ones
ORDER = 7
PERIOD = 2 ** ORDER - 1
SEED = 0b1111111

# Pair levels below VCC: a swing of 300 mV, and L2 one Vbe of 0.85 V under L1
SWING = 0.3
LEVEL_OFFSET = {"L1": 0.0, "L2": 0.85}

# Points of a PWL source on one continuation line
POINTS_A_LINE = 4


class PatternError(Exception):
    """A pattern or source that cannot be made from what was asked."""


def prbs7(count=PERIOD, seed=SEED):
    """Return `count` bits of the x^7 + x^6 + 1 sequence, the bit shifted out of the register first."""
    if not isinstance(seed, numbers.Integral) or not 0 < seed < 2 ** ORDER:
        raise PatternError(f"seed {seed!r} must be a whole number from 1 to {2 ** ORDER - 1}; a zero seed stays zero")
    if not isinstance(count, numbers.Integral) or count < 1:
        raise PatternError(f"count {count!r} must be a whole number of at least 1")

    # Shift a Fibonacci register whose feedback is the XOR of stages 7 and 6
    state, bits = int(seed), []
    for _ in range(count):
        bits.append((state >> (ORDER - 1)) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & PERIOD
    return bits


def levels(level, vdd):
    """Return the low and high volts of a pair level, as numbers or as expressions of the vdd parameter."""
    if level not in LEVEL_OFFSET:
        raise PatternError(f"level {level!r} is not one of {', '.join(LEVEL_OFFSET)}")
    offset = LEVEL_OFFSET[level]
    if vdd == "vdd":
        return f"{{vdd-{offset + SWING:g}}}", f"{{vdd-{offset:g}}}" if offset else "{vdd}"
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) or not vdd > offset + SWING:
        raise PatternError(f"vdd {vdd!r} must be the word vdd or a number of volts above {offset + SWING:g}")
    return f"{vdd - offset - SWING:.6g}", f"{vdd - offset:.6g}"


def edges(bits, rate, edge, start=0.0):
    """Return the (time, bit) points of a pattern whose bit k spans start + k / rate to start + (k + 1) / rate.

    start may be negative, as long as the first ramp begins at or after time zero.

    Each change is a straight ramp of `edge` seconds centred on its bit boundary, so the
    ideal crossing lies on the bit grid. A bit boundary without a change gives no point.
    """
    if not isinstance(rate, numbers.Real) or not rate > 0:
        raise PatternError(f"bit rate {rate!r} must be above zero")
    if not isinstance(edge, numbers.Real) or not edge > 0:
        raise PatternError(f"edge time {edge!r} must be above zero")
    interval = 1.0 / rate
    if edge >= interval:
        raise PatternError(f"edge time {edge:g} s must be shorter than a bit, {interval:g} s")
    # Allow a part in a million of a bit for rounding
    if not isinstance(start, numbers.Real) or start + interval - edge / 2 < -1e-6 * interval:
        raise PatternError(f"start {start!r} puts the first ramp before time zero")
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise PatternError("the pattern must be a non-empty list of 0 and 1")

    # Hold the first bit from time zero, then ramp at each change
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * interval
            points += [(boundary - edge / 2, bits[index - 1]), (boundary + edge / 2, bits[index])]
    return points


def pwl(name, positive, negative, bits, rate, edge, level="L1", vdd="vdd", start=0.0):
    """Return the two PWL voltage sources of a differential pattern, rail P on `positive` and rail N on `negative`."""
    low, high = levels(level, vdd)
    points = edges(bits, rate, edge, start)
    lines = []
    for suffix, node, invert in (("", positive, False), ("_n", negative, True)):
        pieces = [f"{time:.6e} {high if bit != invert else low}" for time, bit in points]
        lines.append(f"v{name}{suffix} {node} 0 pwl(")
        for at in range(0, len(pieces), POINTS_A_LINE):
            lines.append("+ " + " ".join(pieces[at:at + POINTS_A_LINE]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"
