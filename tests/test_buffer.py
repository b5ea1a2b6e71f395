"""Buffer pair balance."""

import pytest

from conftest import ROOT
from cml_slices import balance, library
from cml_slices.drawing import Slice
from wiring import measure

EXTRACTED = ROOT / "build" / "extracted" / "cml_buf_1.spice"
PAIRS = [("A", "A_N"), ("Y", "Y_N")]


def build():
    """Draw cml_buf_1 from its generator."""
    return library.draw(next(cell for cell in library.read() if cell.name == "cml_buf_1"))


# The drawn buffer
@pytest.mark.parametrize("pair", PAIRS)
def test_rails_have_equal_metal3_and_vias(pair):
    drawn = build()
    positive, negative = (measure(drawn, net) for net in pair)
    for net, (metal3, cuts) in zip(pair, (positive, negative)):
        print(f"{net}: Metal3 {metal3:.2f} um, cuts {cuts}")
    assert positive[0] > 0
    assert positive == negative


def test_extracted_rails_are_balanced():
    assert EXTRACTED.exists(), "no build/extracted/cml_buf_1.spice; run make extract first"
    verdicts = balance.judge_cell("cml_buf_1", EXTRACTED.parent)
    for pair in verdicts:
        print(balance.report("cml_buf_1", pair))
    assert [(pair.positive, pair.negative) for pair in verdicts] == PAIRS
    assert all(pair.passed for pair in verdicts)


# Inputs that must fail
def test_trace_sees_an_extra_via():
    drawn = Slice("probe", 2, ports=["P", "N"])
    for net, x, y in (("P", 1.0, 18.48), ("N", 1.7, 18.90)):
        drawn.pin(net, "Metal3", 0.11, y - 0.1, 2.0, y + 0.1)
        drawn.drop(x, y)

    # Give P one more Via1 below its drop
    drawn.box("Metal2", 0.85, 17.0, 1.15, 18.48)
    drawn.box("Metal1", 0.75, 17.05, 1.25, 17.35)
    drawn.cut("Via1", 1.0, 17.2)
    positive, negative = measure(drawn, "P"), measure(drawn, "N")
    print(f"P {positive}, N {negative}")
    assert positive[0] == negative[0]
    assert positive[1] != negative[1]
