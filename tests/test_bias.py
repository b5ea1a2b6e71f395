"""Bias bench against a hand calculation."""

import math

import pytest

from conftest import ROOT, load_script
from cml_slices import spice
from kit import hand_resistance, netlist_resistors

BENCH = ROOT / "benches" / "bias.sp"
BIAS = ROOT / "cells" / "cml_bias" / "cml_bias.spice"
BUFFER = ROOT / "cells" / "cml_buf_1" / "cml_buf_1.spice"
RUNS = ROOT / "build" / "tests" / "bias"

# Vbe of one npn13G2 emitter at 1 mA and 27 C, and the helper's beta, from the plan
VBE = 0.875
BETA = 611
THERMAL_VOLTAGE = 0.02569
VDD = 3.3

# Hand and bench agree within this; a factor of 2 is far outside it.
TOLERANCE = 0.10


def vbe(current, emitters=1):
    """Return Vbe at a collector current, scaled from 1 mA an emitter."""
    return VBE + THERMAL_VOLTAGE * math.log(current / (emitters * 1e-3))


def widlar(current, resistor, emitters):
    """Return the current of an npn of some emitters whose base sits at Vbe of a unit npn carrying current, through resistor."""
    low, high = 1e-9, current * emitters
    for _ in range(60):
        middle = (low + high) / 2
        if vbe(middle, emitters) + middle * resistor < vbe(current):
            low = middle
        else:
            high = middle
    return middle


def hand_bias(emitter_scale=1.0, tails=1):
    """Return the unit tail current and the slice's supply current in A, by hand."""
    bias = {name: hand_resistance(*size) for name, size in netlist_resistors(BIAS).items()}
    emitter = emitter_scale * hand_resistance(*netlist_resistors(BUFFER)["XRE"])
    vb, tail, reference, sense, amplifier = 1.4, 1e-3, 0.15e-3, 30e-6, 0.3e-3

    # Iterate the node equations until they settle: QR holds Q1's collector one degenerated Vbe up,
    # Q2 adds a current set by the difference of its Vbe and Q1's, and the divider scales VB.
    for _ in range(100):
        collector = vbe(sense) + sense * bias["XRT"]
        reference = (vb - collector) / bias["XRL"]
        added = widlar(reference, bias["XR2"], 8)
        base = vbe(reference) + (reference + added) * bias["XR1"]
        vb = base * (1 + bias["XRA"] / bias["XRB"]) + bias["XRA"] * (reference + added) / BETA
        sense = (vb - vbe(amplifier)) / bias["XRD"] - amplifier / BETA
        tail = (vb - vbe(tail)) / emitter
        helper = vb / (bias["XRA"] + bias["XRB"]) + reference + added + sense + tails * tail / BETA
        fed = (VDD - vb - vbe(helper) - bias["XRH"] * helper / BETA) / bias["XRF"]
        amplifier = fed - helper / BETA
    supply = fed + helper
    print(f"by hand: VB {vb:.3f} V, Q1 {reference * 1e3:.3f} mA, Q2 {added * 1e3:.3f} mA, QR {sense * 1e3:.3f} mA, "
          f"QA {amplifier * 1e3:.3f} mA, QH {helper * 1e3:.3f} mA, supply {supply * 1e3:.3f} mA with {tails} tails, "
          f"RE {emitter:.1f} ohm")
    return tail, supply


@pytest.fixture(scope="module")
def bench(ngspice):
    deck = spice.compose(BENCH, spice.corners()["typ"], [BIAS, BUFFER])
    figures = spice.run(deck, RUNS / "typ")
    print("bench on the schematics at typ:", figures)
    return figures


def test_tail_current_by_hand(bench):
    hand = hand_bias()[0] * 1e6
    print(f"tail current: hand {hand:.0f} uA, bench {bench['tail_ua']:.0f} uA")
    assert abs(bench["tail_ua"] - hand) <= TOLERANCE * hand


def test_supply_current_by_hand(bench):
    hand = hand_bias(tails=64)[1] * 1e3
    print(f"supply current with 64 tails: hand {hand:.3f} mA, bench {bench['supply_ma']:.3f} mA")
    assert abs(bench["supply_ma"] - hand) <= TOLERANCE * hand


def test_hand_calculation_sees_a_halved_emitter_resistor():
    unit = hand_bias()[0]
    doubled = hand_bias(emitter_scale=0.5)[0]
    print(f"tail by hand {unit * 1e6:.0f} uA, with half the emitter resistor {doubled * 1e6:.0f} uA")
    assert doubled > (1 + 2 * TOLERANCE) * unit


def test_load_regulation_is_a_small_positive_change(bench):
    print(f"load regulation {bench['load_reg_pct']:.3f} %")
    assert 0 < bench["load_reg_pct"] < 2


def test_load_include_is_current():
    module = load_script(ROOT / "benches" / "bias_loads.py")
    committed = (ROOT / "benches" / "tails63.inc").read_text()
    print(committed)
    assert committed == module.text()
    assert "fmore vb 0 vsense 62" in committed.splitlines()


# Loop stability
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_load_step_settles(ngspice, corner):
    deck = spice.compose(ROOT / "tests" / "cases" / "bias" / "load_step.sp", spice.corners()[corner], [BIAS, BUFFER])
    figures = spice.run(deck, RUNS / f"step_{corner}")
    print(f"{corner}: VB moves {figures['swing_mv']:.2f} mV peak to peak after a 50 uA step, "
          f"{figures['loaded_mv']:.2f} mV under the load and {figures['settled_mv']:.3f} mV after it")
    assert figures["swing_mv"] < 20
    assert figures["loaded_mv"] < 5
    assert figures["settled_mv"] < 0.5


# The bench's supply change, on stub cells whose VB sags or rises with 64 tails
def stub_change(load):
    """Return the hand figures of the bias bench on stub cells: the 1-tail and 64-tail supply changes in %."""
    changes = []
    for tails in (1, 64):
        low, high = (0.4 * vdd - tails * load * 1e3 for vdd in (3.135, 3.465))
        changes.append(100 * abs(high - low) / low)
    return changes


@pytest.mark.parametrize("case, load", [("draw", 1e-6), ("push", -1e-6)])
def test_supply_change_takes_the_larger_case(ngspice, case, load):
    deck = spice.compose(BENCH, spice.corners()["typ"], [ROOT / "tests" / "cases" / "bias" / f"stub_{case}.spice"])
    figures = spice.run(deck, RUNS / f"stub_{case}")
    one, many = stub_change(load)
    print(f"{case}: by hand {one:.4f} % with one tail and {many:.4f} % with 64; bench {figures['supply_change_pct']:.4f} %")
    assert one != pytest.approx(many, rel=1e-3)
    assert figures["supply_change_pct"] == pytest.approx(max(one, many), rel=1e-4)


def test_a_dead_tail_fails_its_rows(ngspice):
    # Only the 1 Gohm shunts of rshunt carry current, so the figures are those of the shunts.
    deck = spice.compose(BENCH, spice.corners()["typ"], [ROOT / "tests" / "cases" / "bias" / "stub_dead.spice"])
    figures = spice.run(deck, RUNS / "stub_dead")
    print("figures of a tail with no current", figures)
    assert figures["tail_ua"] < 800
    assert figures["supply_change_pct"] > 3
