"""The 2^7-1 sequence."""

# Taps of x^7 + x^6 + 1, counted from the output end of the register
LENGTH = 7
TAPS = (7, 6)


def prbs7(count):
    """Return `count` bits of the x^7 + x^6 + 1 sequence from the seed of all ones, first bit shifted out first."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count {count!r} must be a whole number of at least 1")

    # Hold stage 1 at index 0 and stage 7, the output, at index 6
    register = [1] * LENGTH
    bits = []
    for _ in range(count):
        bits.append(register[-1])
        feedback = register[TAPS[0] - 1] ^ register[TAPS[1] - 1]
        register = [feedback] + register[:-1]
    return bits
