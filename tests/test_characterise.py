"""Characteriser measures, bisection and tables."""

import json
import math

import numpy as np
import pytest

from cml_slices import characterise, library, spice
from cml_slices.characterise import CharacteriseError, Edge, Event, Outcome, Switch
from cml_slices.logic import FlipFlop, Latch
from cml_slices.waves import read_raw
from conftest import ROOT


# Levels of the configuration
@pytest.mark.parametrize("text, expected", [("vdd - 0.3", 3.0), ("vdd", 3.3), ("2.15", 2.15), ("vdd - 1.15", 2.15)])
def test_levels_are_arithmetic_on_vdd(text, expected):
    assert characterise.volts(text, 3.3) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["vdd -", "__import__('os')", "vcc - 0.3", ""])
def test_garbled_level_fails(text):
    with pytest.raises(CharacteriseError, match="not arithmetic on vdd"):
        characterise.volts(text, 3.3)


# Switches of an output rail
def step(size, at=10e-12, edge=1e-12):
    time = np.linspace(0, 40e-12, 401)
    values = 3.3 - 0.3 + size * np.clip((time - at) / edge + 0.5, 0, 1)
    return {"time": time, "Q": values}


def test_a_move_just_under_the_least_swing_is_no_switch():
    assert characterise.switch(step(characterise.LEAST_SWING * 0.99), "Q", 0, 40e-12, 10e-12) is None
    moved = characterise.switch(step(characterise.LEAST_SWING * 1.01), "Q", 0, 40e-12, 10e-12)
    print(moved)
    assert moved.rising and moved.delay == pytest.approx(0, abs=0.05e-12)


def test_rc_delay_and_slew_by_hand(tmp_path, ngspice):
    # A 1 kohm, 100 fF RC driven by a 0.01 ps step crosses half way at RC ln 2 (69.3 ps),
    # and goes from 20 % to 80 % in RC ln 4 (138.6 ps).
    deck = "\n".join(["rc delay", "v1 in 0 pwl(0 3.0 100p 3.0 100.01p 3.3)", "r1 in out 1k", "c1 out 0 100f",
                      ".control", "set filetype=ascii", "tran 0.1p 2n 0 0.1p", "write waves.raw v(out)", "quit", ".endc", ".end"]) + "\n"
    spice.simulate(deck, tmp_path)
    vectors = read_raw(tmp_path / "waves.raw")
    moved = characterise.switch({"time": vectors["time"], "Q": vectors["v(out)"]}, "Q", 50e-12, 2e-9, 100.005e-12)
    rc = 1e3 * 100e-15
    print(f"delay {moved.delay * 1e12:.2f} ps against {rc * math.log(2) * 1e12:.2f}; slew {moved.slew * 1e12:.2f} ps against {rc * math.log(4) * 1e12:.2f}")
    assert moved.delay == pytest.approx(rc * math.log(2), rel=0.01)
    assert moved.slew == pytest.approx(rc * math.log(4), rel=0.01)


# Tables: the worst event at each point
def event(delay, slew=5e-12, load=1e-15):
    return Event(Edge(0, "A", 1, slew), load, [Switch("Y", True, delay, 1e-12)], 0.0, {})


@pytest.mark.parametrize("delays", [(2e-12, 3e-12), (3e-12, 2e-12)])
def test_table_takes_the_worst_in_both_orders(delays):
    events = [event(delay) for delay in delays]
    values = characterise.table(events, (5e-12,), (1e-15,), lambda found: [s.delay for s in found.switches])
    assert values[0, 0] == 3e-12


def test_table_with_a_point_missing_fails():
    with pytest.raises(CharacteriseError, match="no event at slew 15 ps"):
        characterise.table([event(1e-12)], (5e-12, 15e-12), (1e-15,), lambda found: [1.0])


# Races
REFERENCE = Outcome(True, 10e-12, 0.05)


@pytest.mark.parametrize("outcome, works", [
    (Outcome(True, 10e-12 * (1 + characterise.PUSH_OUT) * 0.999, 0.0), True),
    (Outcome(True, 10e-12 * (1 + characterise.PUSH_OUT) * 1.001, 0.0), False),
    (Outcome(True, 0.0, 0.05 + characterise.GLITCH * 0.99), True),
    (Outcome(True, 0.0, 0.05 + characterise.GLITCH * 1.01), False),
    (Outcome(False, 0.0, 0.0), False),
])
def test_race_works_within_push_out_and_glitch(outcome, works):
    assert outcome.works(REFERENCE) is works


def test_latch_closes_on_the_falling_clock_and_flip_flop_on_the_rising():
    for logic, level in ((Latch(), 0), (FlipFlop(), 1)):
        race = next(race for race in characterise.races(logic) if race.kind == "setup")
        copy = characterise.race_copy(logic, race, 5e-12, characterise.FIRST_EDGE)
        clock = next(edge for edge in copy.edges if edge.pair == "CK")
        data = next(edge for edge in copy.edges if edge.pair == "D")
        print(logic.kind, "clock to", clock.level, "at", clock.time, "data at", data.time)
        assert clock.level == level
        assert clock.time - data.time == pytest.approx(5e-12)


# Bisection
def threshold_trial(thresholds, calls):
    def trial(step, gaps):
        calls.append(step)
        return [gap >= threshold for gap, threshold in zip(gaps, thresholds)]
    return trial


@pytest.mark.parametrize("thresholds", [(12.345e-12, -3.21e-12), (-3.21e-12, 12.345e-12)])
def test_bisection_finds_each_threshold_to_its_resolution(thresholds):
    calls = []
    bracket = characterise.BRACKET
    found = characterise.bisect(threshold_trial(thresholds, calls), [-bracket] * 2, [bracket] * 2)
    print("found", [f"{value * 1e12:.4f}" for value in found], "in", len(calls), "steps")
    assert len(calls) == characterise.BISECTIONS
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + characterise.RESOLUTION


def test_bisection_of_a_bracket_just_too_wide_fails():
    # Twelve halvings bring 409.6 ps to 0.1 ps; a little more is left too wide.
    width = characterise.RESOLUTION * 2 ** characterise.BISECTIONS
    calls = []
    characterise.bisect(threshold_trial([1e-12], calls), [-width / 2], [width / 2])
    with pytest.raises(CharacteriseError, match="left a bracket"):
        characterise.bisect(threshold_trial([1e-12], calls), [-width / 2 * 1.01], [width / 2 * 1.01])


def test_bisection_with_a_short_trial_fails():
    with pytest.raises(CharacteriseError, match="judged 1 of 2"):
        characterise.bisect(lambda step, gaps: [True], [-1e-12, -1e-12], [1e-12, 1e-12])


# Load index
def test_loads_lie_about_the_typical_load():
    typical = characterise.typical_load(9.75e-15)
    loads = characterise.load_index(typical)
    print("typical", typical, "loads", loads)
    assert typical == pytest.approx(29.5e-15)
    assert loads[1] == pytest.approx(29.5e-15) and loads[0] < loads[1] < loads[2]


# Windows about each edge
def test_each_window_ends_inside_the_run_and_before_the_next_ramp():
    edges = [Edge(300e-12, "A", 0, 40e-12), Edge(100e-12, "A", 1, 5e-12)]
    found = characterise.windows(edges, 500e-12)
    print([(edge.time, begin, end) for edge, begin, end in found])
    assert [edge.time for edge, _, _ in found] == [100e-12, 300e-12]
    assert found[0][2] < 300e-12 - edges[0].ramp / 2
    assert found[1][1] < 300e-12 - edges[0].ramp / 2 and found[1][2] < 500e-12


# Constraint tables from a fixture of races
RACES = ROOT / "tests" / "cases" / "characterise"


def race_fixture(name):
    """Return a Setup of a clocked cell and its (race, gap) results, from a committed race fixture."""
    cell = next(cell for cell in library.read() if cell.name == name)
    logic = library.logic(cell)
    levels = {rail: (2.9, 3.2) for pair in logic.inputs for rail in characterise.rails(pair)}
    setup = characterise.Setup(cell, logic, {"name": "typ", "vdd": 3.3}, [], levels, ROOT / "build" / "unused")
    records = json.loads((RACES / f"races_{name}_typ.json").read_text())["races"]
    results = []
    for race in characterise.races(logic):
        record = next(record for record in records if (record["kind"], record["level"], record["related_slew"], record["constrained_slew"])
                      == (race.kind, race.level, race.related_slew, race.constrained_slew))
        results.append((race, record["gap"]))
    return setup, results


def rail_rises(setup, race, gap, rail):
    """Tell from a race's PWL source whether an input rail rises."""
    copy = characterise.race_copy(setup.logic, race, gap, characterise.FIRST_EDGE)
    points = characterise.source(setup, rail, 0, copy.start, copy.edges).split("pwl(")[1].rstrip(")").split()
    return float(points[-1]) > float(points[1])


def test_latch_setup_tables_take_each_data_edge_at_40_ps():
    setup, results = race_fixture("cml_latch_1")
    arc = next(arc for arc in characterise.constraint_arcs(setup, results) if (arc.pin, arc.related, arc.timing_type) == ("D", "CK", "setup_falling"))
    rise, fall = arc.tables["rise_constraint"][1][1], arc.tables["fall_constraint"][1][1]
    print(f"cml_latch_1 typ, D to CK setup at 40 by 40 ps: rise {rise * 1e12:.3f} ps, fall {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(14.844e-12, abs=1e-15)
    assert fall == pytest.approx(16.113e-12, abs=1e-15)


@pytest.mark.parametrize("name", ["cml_latch_1", "cml_dff_1"])
def test_each_constraint_table_comes_from_races_that_move_its_pin_its_way(name):
    setup, results = race_fixture(name)
    ends = (characterise.SLEWS[0], characterise.SLEWS[-1])
    told = 0
    for arc in characterise.constraint_arcs(setup, results):
        kind = arc.timing_type.split("_")[0]
        for table, rising in (("rise_constraint", True), ("fall_constraint", False)):
            for i, related_slew in enumerate(ends):
                for j, constrained_slew in enumerate(ends):
                    pair = [(race, gap) for race, gap in results if race.kind == kind
                            and race.related_slew == related_slew and race.constrained_slew == constrained_slew]
                    right = [gap for race, gap in pair if rail_rises(setup, race, gap, arc.pin) == rising]
                    assert len(pair) == 2 and len(right) == 1
                    assert arc.tables[table][i][j] == right[0]
                    told += pair[0][1] != pair[1][1]
    print(f"{name}: {told} table points whose two data edges have different gaps")
    assert told > 0
