"""Logic of the library's cells."""

from dataclasses import dataclass

# The complement rail of a pair
NEGATIVE = "_N"


def rails(pair):
    """Return the two rails of a pair, positive first."""
    return pair, pair + NEGATIVE


def true(pair):
    """Return a Liberty expression that is 1 when a pair is high."""
    return f"({pair} & !{pair}{NEGATIVE})"


@dataclass(frozen=True)
class Buffer:
    """Y follows A."""

    data: str = "A"
    output: str = "Y"
    kind = "buffer"

    @property
    def inputs(self):
        return [self.data]


@dataclass(frozen=True)
class Latch:
    """Q follows D while CK is high, and holds while CK is low."""

    data: str = "D"
    clock: str = "CK"
    output: str = "Q"
    kind = "latch"

    @property
    def inputs(self):
        return [self.data, self.clock]


@dataclass(frozen=True)
class FlipFlop:
    """Q takes D at the rising edge of CK."""

    data: str = "D"
    clock: str = "CK"
    output: str = "Q"
    kind = "flip-flop"

    @property
    def inputs(self):
        return [self.data, self.clock]


@dataclass(frozen=True)
class Bias:
    """A cell with no logic that drives a bias output."""

    output: str = "VB"
    kind = "bias"

    @property
    def inputs(self):
        return []
