"""Characteriser measures, bisection and tables."""

import json
import math
from dataclasses import replace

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


# Races: each rail against its own reference
REFERENCE = Outcome(True, {"Q": 10e-12, "Q_N": 12e-12}, {})
STANDING = Outcome(True, {}, {"Q": 0.05, "Q_N": 0.0})
INSIDE, PAST = (1 + characterise.PUSH_OUT) * 0.999, (1 + characterise.PUSH_OUT) * 1.001


@pytest.mark.parametrize("delays, works", [
    ({"Q": 10e-12 * INSIDE, "Q_N": 12e-12 * INSIDE}, True),
    ({"Q": 10e-12 * PAST, "Q_N": 12e-12}, False),
    ({"Q": 10e-12, "Q_N": 12e-12 * PAST}, False),
    # The earlier rail pushed out by 21 %, while the later one stays within 10 % of the later reference
    ({"Q": 12.1e-12, "Q_N": 12.9e-12}, False),
    ({"Q": 12.9e-12, "Q_N": 12.1e-12}, False),
    ({"Q": 10e-12}, False),
])
def test_each_switching_rail_is_held_to_its_own_reference(delays, works):
    assert Outcome(True, delays, {}).works(REFERENCE) is works


@pytest.mark.parametrize("moves, works", [
    ({"Q": 0.05 + characterise.GLITCH * 0.99, "Q_N": characterise.GLITCH * 0.99}, True),
    ({"Q": 0.05 + characterise.GLITCH * 1.01, "Q_N": 0.0}, False),
    ({"Q": 0.0, "Q_N": characterise.GLITCH * 1.01}, False),
    # A move within the other rail's allowance, on the rail that had none
    ({"Q": 0.0, "Q_N": 0.12}, False),
    ({"Q": 0.0}, False),
])
def test_each_standing_rail_is_held_to_its_own_reference_move(moves, works):
    assert Outcome(True, {}, moves).works(STANDING) is works


def test_a_race_that_ends_wrong_never_works():
    assert not Outcome(False, dict(REFERENCE.delays), {}).works(REFERENCE)


@pytest.mark.parametrize("gaps", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_each_entry_keeps_the_worse_history_in_both_orders(gaps):
    race = next(race for race in characterise.races(FlipFlop()) if race.kind == "setup")
    results = [(replace(race, history=history), gap) for history, gap in zip(characterise.HISTORIES, gaps)]
    assert characterise.worse_history(results, "setup", race.level, race.related_slew, race.constrained_slew) == 5e-12


def test_an_entry_with_a_history_missing_fails():
    race = next(race for race in characterise.races(FlipFlop()) if race.kind == "setup" and race.history == "rest")
    with pytest.raises(CharacteriseError, match="has races from rest; it needs rest, cycle"):
        characterise.worse_history([(race, 1e-12)], "setup", race.level, race.related_slew, race.constrained_slew)


def test_every_race_runs_in_both_histories():
    for logic in (Latch(), FlipFlop()):
        found = characterise.races(logic)
        keys = {history: sorted((race.kind, race.level, race.related_slew, race.constrained_slew) for race in found if race.history == history)
                for history in characterise.HISTORIES}
        print(logic.kind, {history: len(key) for history, key in keys.items()})
        assert keys["rest"] == keys["cycle"] and len(keys["rest"]) == 16


def levels_of(copy, pair):
    """Return a pair's level at the start and after each of its edges, in time order."""
    values = [copy.start[pair]]
    for edge in sorted((edge for edge in copy.edges if edge.pair == pair), key=lambda edge: edge.time):
        values.append(edge.level)
    return values


@pytest.mark.parametrize("logic", [Latch(), FlipFlop()], ids=["latch", "flip-flop"])
def test_the_cycle_switches_the_output_into_each_race_start_state(logic):
    # In the cycle history the clock closes a full cycle before the race's clock edge and opens
    # half a cycle before it; an edge of that cycle moves the output into the race's start state.
    for race in (race for race in characterise.races(logic) if race.history == "cycle"):
        copy = characterise.race_copy(logic, race, 20e-12, characterise.FIRST_EDGE + characterise.CYCLE)
        first, second = copy.edges[-2:]
        closing = first if first.pair == logic.clock else second
        clock = sorted(edge.time for edge in copy.edges if edge.pair == logic.clock)
        assert clock == pytest.approx([closing.time - characterise.CYCLE, closing.time - characterise.CYCLE / 2, closing.time])
        assert levels_of(copy, logic.clock) == [race.start[logic.clock], 1 - race.start[logic.clock], race.start[logic.clock], 1 - race.start[logic.clock]]
        data = levels_of(copy, logic.data)
        if logic.kind == "latch":
            # The output follows the data until the cycle closes, and takes the start value as it opens.
            assert data[0] == 1 - race.start[logic.data] and data[1] == race.start[logic.data]
        else:
            # The closing edge stores the start state over the opposite one held at rest.
            assert copy.held == {logic.output: 1 - race.held[logic.output]}
            assert data[0] == race.held[logic.output]
        history_edges = copy.edges[:-2]
        assert all(edge.time + edge.ramp / 2 < min(first.time, second.time) - max(first.ramp, second.ramp) / 2 for edge in history_edges)


def test_the_rest_history_adds_no_edge():
    for logic in (Latch(), FlipFlop()):
        for race in (race for race in characterise.races(logic) if race.history == "rest"):
            copy = characterise.race_copy(logic, race, 20e-12, characterise.FIRST_EDGE)
            assert len(copy.edges) == 2 and copy.start == race.start and copy.held == race.held


def test_a_cycle_deck_starts_its_first_ramp_after_the_first_edge_time():
    for logic in (Latch(), FlipFlop()):
        found = [race for race in characterise.races(logic) if race.history == "cycle"][:characterise.RACE_COPIES]
        gaps = [characterise.BRACKET, -characterise.BRACKET, 0.0, 5e-12][:len(found)]
        copies, stop = characterise.race_deck(logic, found, gaps)
        earliest = min(edge.time - edge.ramp / 2 for copy in copies for edge in copy.edges)
        latest = max(edge.time + edge.ramp / 2 for copy in copies for edge in copy.edges)
        print(logic.kind, f"first ramp at {earliest * 1e12:.1f} ps, last ends at {latest * 1e12:.1f} ps, stop {stop * 1e12:.1f} ps")
        assert earliest >= characterise.FIRST_EDGE - characterise.SLEWS[-1] / characterise.SLEW_SHARE / 2 - 1e-15
        assert latest < stop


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
        record = next(record for record in records if (record["kind"], record["level"], record["related_slew"], record["constrained_slew"], record["history"])
                      == (race.kind, race.level, race.related_slew, race.constrained_slew, race.history))
        results.append((race, record["gap"]))
    return setup, results


def rail_rises(setup, race, gap, rail):
    """Tell from a race's PWL source whether an input rail rises in the race's own edge, its last."""
    copy = characterise.race_copy(setup.logic, race, gap, characterise.FIRST_EDGE + characterise.CYCLE + characterise.BRACKET)
    points = characterise.source(setup, rail, 0, copy.start, copy.edges).split("pwl(")[1].rstrip(")").split()
    return float(points[-1]) > float(points[-3])


def test_latch_setup_tables_take_each_data_edge_at_40_ps():
    setup, results = race_fixture("cml_latch_1")
    arc = next(arc for arc in characterise.constraint_arcs(setup, results) if (arc.pin, arc.related, arc.timing_type) == ("D", "CK", "setup_falling"))
    rise, fall = arc.tables["rise_constraint"][1][1], arc.tables["fall_constraint"][1][1]
    print(f"cml_latch_1 typ, D to CK setup at 40 by 40 ps: rise {rise * 1e12:.3f} ps, fall {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(30.176e-12, abs=1e-15)
    assert fall == pytest.approx(30.029e-12, abs=1e-15)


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
                    point = [(race, gap) for race, gap in results if race.kind == kind
                             and race.related_slew == related_slew and race.constrained_slew == constrained_slew]
                    right = [gap for race, gap in point if rail_rises(setup, race, gap, arc.pin) == rising]
                    wrong = [gap for race, gap in point if rail_rises(setup, race, gap, arc.pin) != rising]
                    assert len(point) == 4 and len(right) == 2
                    assert arc.tables[table][i][j] == max(right)
                    told += max(right) != max(wrong)
    print(f"{name}: {told} table entries whose two data edges have different gaps")
    assert told > 0
