"""The 2^7-1 test pattern."""

import itertools

import pytest

from cml_slices import pattern
from cml_slices.pattern import PatternError, edges, prbs7, pwl


def runs(bits):
    """Return (bit, length) of each run of a periodic pattern, the wrap joined."""
    turned = bits.index(1 - bits[0])
    rotated = bits[turned:] + bits[:turned]
    return [(bit, len(list(group))) for bit, group in itertools.groupby(rotated)]


# Sequence
def test_period_is_127():
    bits = prbs7(3 * 127)
    print("first period equals the second and the third")
    assert bits[:127] == bits[127:254] == bits[254:]
    for shorter in range(1, 127):
        assert bits[:127] != bits[shorter:shorter + 127], f"repeats after {shorter}"


def test_ones_and_zeros():
    bits = prbs7()
    print("ones", sum(bits), "zeros", bits.count(0))
    assert (sum(bits), bits.count(0)) == (64, 63)


def test_longest_runs():
    found = runs(prbs7())
    ones = max(length for bit, length in found if bit == 1)
    zeros = max(length for bit, length in found if bit == 0)
    print("longest run of ones", ones, "of zeros", zeros, "runs", len(found))
    assert (ones, zeros, len(found)) == (7, 6, 64)


def test_first_bits_from_the_seed():
    text = "".join(map(str, prbs7(28)))
    print("first bits", text)
    assert text == "1111111000000100000110000101"


def test_another_seed_is_the_same_sequence_shifted():
    bits = prbs7(254)
    other = prbs7(127, seed=0b1000000)
    print("seed 1000000 starts at offset", [k for k in range(127) if bits[k:k + 127] == other])
    assert any(bits[k:k + 127] == other for k in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, "1"])
def test_bad_seed_fails(seed):
    with pytest.raises(PatternError, match="seed"):
        prbs7(seed=seed)
    print("seed", repr(seed), "refused")


@pytest.mark.parametrize("count", [0, -5, 2.5])
def test_bad_count_fails(count):
    with pytest.raises(PatternError, match="count"):
        prbs7(count)


# PWL source
def test_edges_lie_on_the_bit_grid():
    points = edges([1, 1, 0, 1], 25e9, 10e-12, start=5e-12)
    print(points)
    assert points == [(0.0, 1), (pytest.approx(80e-12), 1), (pytest.approx(90e-12), 0),
                      (pytest.approx(120e-12), 0), (pytest.approx(130e-12), 1)]


@pytest.mark.parametrize("rate, edge, message", [
    (0, 10e-12, "bit rate"),
    (-25e9, 10e-12, "bit rate"),
    (25e9, -1e-12, "edge time"),
    (25e9, 0.0, "edge time"),
    (25e9, 40e-12, "shorter than a bit"),
])
def test_bad_rate_or_edge_fails(rate, edge, message):
    with pytest.raises(PatternError, match=message) as error:
        edges([0, 1], rate, edge)
    print(rate, edge, "->", error.value)


@pytest.mark.parametrize("start, taken", [(-35e-12, True), (-35.1e-12, False)])
def test_start_just_before_zero(start, taken):
    # The first ramp of 10 ps centres on start + 40 ps, so it begins at zero for a start of -35 ps.
    if taken:
        assert edges([0, 1], 25e9, 10e-12, start)[1][0] == pytest.approx(0.0, abs=1e-18)
    else:
        with pytest.raises(PatternError, match="before time zero"):
            edges([0, 1], 25e9, 10e-12, start)


def test_edge_just_under_a_bit_is_taken():
    assert len(edges([0, 1, 0], 25e9, 39.9e-12)) == 5


def test_bad_pattern_fails():
    with pytest.raises(PatternError, match="0 and 1"):
        edges([0, 2], 25e9, 10e-12)
    with pytest.raises(PatternError, match="0 and 1"):
        edges([], 25e9, 10e-12)


def test_levels_of_l1_and_l2():
    assert pattern.levels("L1", 3.3) == ("3", "3.3")
    assert pattern.levels("L2", 3.3) == ("2.15", "2.45")
    assert pattern.levels("L1", "vdd") == ("{vdd-0.3}", "{vdd}")
    assert pattern.levels("L2", "vdd") == ("{vdd-1.15}", "{vdd-0.85}")
    for level, vdd in (("L3", 3.3), ("L2", 1.0), ("L1", "3.3"), ("L1", True)):
        with pytest.raises(PatternError):
            pattern.levels(level, vdd)
        print(level, repr(vdd), "refused")


def test_pwl_rails_are_complements():
    text = pwl("pat", "a", "a_n", [0, 1], 25e9, 10e-12, "L1", 3.3)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "vpat a 0 pwl(" and lines[3] == "vpat_n a_n 0 pwl("
    assert lines[1] == "+ 0.000000e+00 3 3.500000e-11 3 4.500000e-11 3.3"
    assert lines[4] == "+ 0.000000e+00 3.3 3.500000e-11 3.3 4.500000e-11 3"
