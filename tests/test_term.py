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

# The extracted P and P_N each have about 2.1 fF to AC ground from their Metal3 runs;
# less than this means the extraction lost the wiring capacitance.
LEAST_CAPACITANCE = 0.5e-15

CASES = ROOT / "tests" / "cases" / "term"


# Netlist reading
def resistor_sizes(path):
    """Return the w and l in um of every rppd of a netlist."""
    return list(netlist_resistors(path).values())


def capacitances(path, pos="P", neg="P_N"):
    """Return the capacitance from P to AC ground, from P_N to AC ground and between them."""
    # Match node names in any case, as SPICE does
    pos, neg = pos.upper(), neg.upper()
    to_ground = {pos: 0.0, neg: 0.0}
    between = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path.name}: capacitor with no value: {line}")
        a, b, farads = words[1].upper(), words[2].upper(), value(words[3])
        if {a, b} == {pos, neg}:
            between += farads
        elif a in to_ground:
            to_ground[a] += farads
        elif b in to_ground:
            to_ground[b] += farads
    return to_ground[pos], to_ground[neg], between


def wiring_capacitances(path):
    """Return the capacitances of P and P_N, or fail when either is below the least."""
    pos, neg, between = capacitances(path)
    print(f"capacitance from {path.name}: P {pos * 1e15:.2f} fF, P_N {neg * 1e15:.2f} fF, between {between * 1e15:.2f} fF")
    for name, farads in (("P", pos), ("P_N", neg)):
        if farads < LEAST_CAPACITANCE:
            raise ValueError(f"{path.name}: {name} has {farads * 1e15:.2f} fF to AC ground, below the least {LEAST_CAPACITANCE * 1e15:.2f} fF")
    return pos, neg, between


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
def schematic_figures(ngspice):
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


def test_return_loss_by_hand_on_extracted(ngspice):
    assert EXTRACTED.exists(), "no build/extracted/cml_term50.spice; run make extract first"
    w, l = resistor_sizes(EXTRACTED)[0]
    pos, neg, between = wiring_capacitances(EXTRACTED)
    ground = (pos + neg) / 2
    hand = hand_return_loss(hand_resistance(w, l), ground, between)
    bench = run_bench(EXTRACTED, "extracted")["rl_16g_db"]
    print(f"rl_16g: hand {hand:.2f} dB, bench on the extracted netlist {bench:.2f} dB")
    assert abs(pos - neg) <= 0.1 * max(pos, neg)
    assert abs(bench - hand) <= RETURN_LOSS_TOLERANCE_DB


def test_hand_return_loss_sees_a_doubled_capacitance():
    resistance = hand_resistance(*resistor_sizes(SCHEMATIC)[0])
    single = hand_return_loss(resistance, 2e-15, 1.5e-15)
    double = hand_return_loss(resistance, 4e-15, 3e-15)
    print(f"rl_16g by hand: {single:.2f} dB, with twice the capacitance {double:.2f} dB")
    assert single - double > RETURN_LOSS_TOLERANCE_DB


# Wiring capacitance of the extracted netlist
@pytest.mark.parametrize("picofarads, passed", [(0.49e-3, False), (0.51e-3, True)])
def test_least_capacitance(tmp_path, picofarads, passed):
    netlist = tmp_path / "edge.spice"
    netlist.write_text(f".subckt cml_term50 P P_N VCC VEE VB\nCw0 P VEE {picofarads}p\nCw1 P_N VEE {picofarads}p\n.ends\n")
    print(f"reading {picofarads * 1e3:.2f} fF on P and P_N against the least {LEAST_CAPACITANCE * 1e15:.2f} fF")
    if passed:
        assert wiring_capacitances(netlist)[:2] == (pytest.approx(picofarads * 1e-12), pytest.approx(picofarads * 1e-12))
    else:
        with pytest.raises(ValueError, match="below the least"):
            wiring_capacitances(netlist)


@pytest.mark.parametrize("first, second", [("P", "P_N"), ("P_N", "P")])
def test_one_bare_pin_fails(tmp_path, first, second):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(f".subckt cml_term50 P P_N VCC VEE VB\nCw0 {first} VEE 2f\nCw1 {second} VEE 0.1f\n.ends\n")
    print(f"reading 2 fF on {first} and 0.1 fF on {second}")
    with pytest.raises(ValueError, match=f": {second} has 0.10 fF"):
        wiring_capacitances(netlist)


def test_netlist_without_capacitors_fails():
    print("reading the extracted cml_term50 with every capacitor removed")
    with pytest.raises(ValueError, match="P has 0.00 fF"):
        wiring_capacitances(CASES / "term_no_capacitors.spice")


def test_node_names_in_any_case():
    upper = wiring_capacitances(CASES / "term_upper.spice")
    lower = wiring_capacitances(CASES / "term_lower.spice")
    assert upper == lower
    assert upper[2] > 0


# Inputs that must fail
def test_bench_without_the_cell_fails(ngspice):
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
