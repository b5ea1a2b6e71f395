"""Termination bench against a hand calculation."""

import math

import pytest

from conftest import ROOT
from cml_slices import spice
from kit import MODELS, hand_resistance, kit_parameter, netlist_resistors, value

BENCH = ROOT / "benches" / "term.sp"
SCHEMATIC = ROOT / "cells" / "cml_term50" / "cml_term50.spice"
EXTRACTED = ROOT / "build" / "extracted" / "cml_term50.spice"
RUNS = ROOT / "build" / "tests" / "term"

FREQUENCY = 16e9
REFERENCE = 100.0

# Hand and bench agree within these; a factor of 2 is far outside both.
RESISTANCE_TOLERANCE = 0.05
RETURN_LOSS_TOLERANCE_DB = 2.0

# Netlist reading
def resistor_sizes(path):
    """Return the w and l in um of every rppd of a netlist."""
    return list(netlist_resistors(path).values())


def capacitances(path, pos="P", neg="P_N"):
    """Return the capacitance from P to AC ground, from P_N to AC ground and between them."""
    to_ground = {pos: 0.0, neg: 0.0}
    between = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path.name}: capacitor with no value: {line}")
        a, b, farads = words[1], words[2], value(words[3])
        if {a, b} == {pos, neg}:
            between += farads
        elif a in to_ground:
            to_ground[a] += farads
        elif b in to_ground:
            to_ground[b] += farads
    return to_ground[pos], to_ground[neg], between


# Hand calculation
def hand_return_loss(resistance, ground, between):
    """Return the differential return loss in dB of two resistors to AC ground with capacitance."""
    admittance = complex(1 / (2 * resistance), 2 * math.pi * FREQUENCY * (ground / 2 + between))
    impedance = 1 / admittance
    reflection = abs((impedance - REFERENCE) / (impedance + REFERENCE))
    return -20 * math.log10(reflection)


def run_bench(netlist, folder):
    """Run the bench at typ on one netlist of cml_term50."""
    deck = spice.compose(BENCH, spice.corners()["typ"], [netlist])
    return spice.run(deck, RUNS / folder)


# Comparisons
@pytest.fixture(scope="module")
def schematic_figures():
    figures = run_bench(SCHEMATIC, "schematic")
    print("bench on the schematic at typ:", figures)
    return figures


def test_resistance_by_hand(schematic_figures):
    sizes = resistor_sizes(SCHEMATIC)
    assert len(sizes) == 2 and sizes[0] == sizes[1]
    w, l = sizes[0]
    hand = 2 * hand_resistance(w, l)
    bench = schematic_figures["rdiff_ohm"]
    print(f"rdiff: hand {hand:.2f} ohm from w={w:g} um l={l:g} um, bench {bench:.2f} ohm")
    assert abs(bench - hand) <= RESISTANCE_TOLERANCE * hand


# The hand figure leaves out the rppd model's own capacitance (about 1 fF
# at each signal head), so it reads up to 1 dB above the bench.
def test_return_loss_by_hand_on_schematic(schematic_figures):
    w, l = resistor_sizes(SCHEMATIC)[0]
    hand = hand_return_loss(hand_resistance(w, l), 0.0, 0.0)
    bench = schematic_figures["rl_16g_db"]
    print(f"rl_16g: hand {hand:.2f} dB with the schematic's zero capacitance, bench {bench:.2f} dB")
    assert abs(bench - hand) <= RETURN_LOSS_TOLERANCE_DB


def test_return_loss_by_hand_on_extracted():
    assert EXTRACTED.exists(), "no build/extracted/cml_term50.spice; run make extract first"
    w, l = resistor_sizes(EXTRACTED)[0]
    pos, neg, between = capacitances(EXTRACTED)
    ground = (pos + neg) / 2
    hand = hand_return_loss(hand_resistance(w, l), ground, between)
    bench = run_bench(EXTRACTED, "extracted")["rl_16g_db"]
    print(f"capacitance from build/extracted: P {pos * 1e15:.2f} fF, P_N {neg * 1e15:.2f} fF, between {between * 1e15:.2f} fF")
    print(f"rl_16g: hand {hand:.2f} dB, bench on the extracted netlist {bench:.2f} dB")
    assert abs(pos - neg) <= 0.1 * max(pos, neg)
    assert abs(bench - hand) <= RETURN_LOSS_TOLERANCE_DB


def test_hand_return_loss_sees_a_doubled_capacitance():
    resistance = hand_resistance(*resistor_sizes(SCHEMATIC)[0])
    single = hand_return_loss(resistance, 2e-15, 1.5e-15)
    double = hand_return_loss(resistance, 4e-15, 3e-15)
    print(f"rl_16g by hand: {single:.2f} dB, with twice the capacitance {double:.2f} dB")
    assert single - double > RETURN_LOSS_TOLERANCE_DB


# Inputs that must fail
def test_bench_without_the_cell_fails():
    deck = spice.compose(BENCH, spice.corners()["typ"], [])
    print("running the bench with no cml_term50 netlist")
    with pytest.raises(spice.SimulationError, match="ngspice"):
        spice.run(deck, RUNS / "missing")


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt cml_term50 P P_N VCC VEE VB\nCw0 P VEE 1.5x\n.ends\n")
    print("reading a capacitor of value 1.5x")
    with pytest.raises(ValueError, match="not a number"):
        capacitances(netlist)


def test_missing_kit_section_fails():
    print("reading rsh_rppd from a section the kit does not have")
    with pytest.raises(ValueError, match="no block"):
        kit_parameter(MODELS / "cornerRES.lib", "rsh_rppd", r"\.LIB res_nominal", r"\.ENDL")
