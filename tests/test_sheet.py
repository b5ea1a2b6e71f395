"""Datasheet table measurements."""

import math

import numpy as np
import pytest

from cml_slices import library, pattern, sheet, spice
from remeasure import benches as remeasure_benches
from remeasure import kit as remeasure_kit
from cml_slices.waves import MeasureError, read_raw
from conftest import ROOT, load_script


def square(times, period, high=0.3):
    """Return a differential square wave that rises at zero and every period after."""
    phase = np.mod(times, period) / period
    return np.where(phase < 0.5, high, -high)


# Crossings
def test_crossings_interpolate_with_their_sense():
    times, senses = sheet.crossings([0, 1, 2, 3], [-1.0, 1.0, 1.0, -3.0])
    print(times, senses)
    assert times.tolist() == pytest.approx([0.5, 2.25])
    assert senses.tolist() == [1, -1]


def test_a_point_on_zero_is_one_crossing():
    times, senses = sheet.crossings([0, 1, 2], [-1.0, 0.0, 1.0])
    assert times.tolist() == pytest.approx([1.0]) and senses.tolist() == [1]


def test_a_wave_just_short_of_zero_does_not_cross():
    assert len(sheet.crossings([0, 1, 2], [-1.0, -1e-9, -1.0])[0]) == 0
    assert len(sheet.crossings([0, 1, 2], [-1.0, 1e-9, -1.0])[0]) == 2


def test_too_short_a_wave_fails():
    with pytest.raises(MeasureError, match="two points"):
        sheet.crossings([0.0], [1.0])


# Delays
def test_last_delay_takes_the_last_output_crossing():
    inputs = (np.array([10.0, 20.0, 30.0, 40.0]), np.array([1, -1, 1, -1]))
    outputs = (np.array([13.0, 24.0, 32.0, 45.0]), np.array([1, -1, 1, -1]))
    rise, launched = sheet.last_delay(*inputs, *outputs, 1)
    fall, _ = sheet.last_delay(*inputs, *outputs, -1)
    print("rise", rise, "fall", fall)
    assert (rise, launched, fall) == (2.0, 30.0, 5.0)


def test_a_clocked_delay_runs_from_the_rising_clock():
    clock = (np.array([10.0, 20.0, 30.0, 40.0]), np.array([1, -1, 1, -1]))
    outputs = (np.array([13.0, 34.0]), np.array([1, -1]))
    assert sheet.last_delay(*clock, *outputs, -1, 1) == (4.0, 30.0)


def test_an_output_that_never_falls_fails():
    with pytest.raises(MeasureError, match="never crosses down"):
        sheet.last_delay(np.array([1.0]), np.array([1]), np.array([2.0]), np.array([1]), -1)
    with pytest.raises(MeasureError, match="no input crossing"):
        sheet.last_delay(np.array([5.0]), np.array([1]), np.array([2.0]), np.array([1]), 1)


@pytest.mark.parametrize("rise, fall", [([3.30, 3.00], [3.01, 3.30]), ([3.01, 3.30], [3.30, 3.00])])
def test_smaller_swing_in_both_orders(rise, fall):
    # One rail swings 290 mV and the other 300 mV, whichever comes first.
    found = sheet.smaller_swing(rise, fall)
    print("smaller swing", found)
    assert found == pytest.approx(0.29)


def test_swing_without_both_rails_fails():
    with pytest.raises(MeasureError, match="two rails"):
        sheet.smaller_swing([3.3], [3.0])


# Jitter
@pytest.mark.parametrize("order", [1, -1])
def test_jitter_is_the_spread_about_the_grid(order):
    # Offsets 7, 9 and 8 ps from a 40 ps grid: 2 ps peak to peak, 8 ps mean, in either order.
    times = np.array([40e-12 + 7e-12, 120e-12 + 9e-12, 200e-12 + 8e-12])[::order]
    spread, mean = sheet.jitter(times, 3, 0.0, 40e-12)
    print("spread", spread, "mean", mean)
    assert spread == pytest.approx(2e-12) and mean == pytest.approx(8e-12)


def test_jitter_folds_offsets_about_a_bit_edge():
    # Offsets of 19.5 and -19.5 ps lie 1 ps apart across the fold.
    spread, _ = sheet.jitter(np.array([59.5e-12, 100.5e-12]), 2, 0.0, 40e-12)
    assert spread == pytest.approx(1e-12)


@pytest.mark.parametrize("count", [2, 4])
def test_jitter_with_a_missing_or_extra_crossing_fails(count):
    with pytest.raises(MeasureError, match="crossings where the pattern has"):
        sheet.jitter(np.array([47e-12, 129e-12, 208e-12]), count, 0.0, 40e-12)


def test_judged_window_moves_with_a_long_chain():
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 0]
    interval = 40e-12
    # Each change at its boundary plus 45 ps, more than a bit
    boundaries = [index * interval for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    times = np.array(boundaries) + 45e-12
    found, count = sheet.judged(times, bits, 0.0, interval, first=3, last=6, settled=False)
    print("judged", found, "of", count)
    assert count == 3 and len(found) == 3
    with pytest.raises(MeasureError, match="first output crossing"):
        sheet.judged(times - 50e-12, bits, 0.0, interval, first=3, last=6, settled=False)


# Toggle judges
def divider_wave(cycles, swing=0.3, drop=None):
    """Return time and the two rails of a divide-by-2 output of a 1 GHz clock, 0.1 ns a cycle."""
    period = 1e-9
    times = np.linspace(0, cycles * period, cycles * 200 + 1)
    base = square(times + period / 2, 2 * period, swing / 2)
    if drop is not None:
        # Shrink one half period of the P rail
        low = (times > drop * period + period / 2 - 1e-12) & (times < (drop + 1) * period + period / 2 + 1e-12)
        base = np.where(low, base * 0.5, base)
    return times, 3.3 - 0.15 + base, 3.3 - 0.15 - square(times + period / 2, 2 * period, swing / 2)


def test_a_divider_divides_with_64_crossings():
    times, p, n = divider_wave(72)
    passed, why = sheet.divides(times, p, n, 8e-9, 72e-9)
    print(passed, why)
    assert passed


def test_a_divider_with_63_crossings_fails():
    times, p, n = divider_wave(72)
    passed, why = sheet.divides(times, p, n, 8e-9, 71e-9)
    print(passed, why)
    assert not passed and "63 output crossings" in why


@pytest.mark.parametrize("swing, passes", [(0.251, True), (0.249, False)])
def test_divider_swing_just_past_250_mv(swing, passes):
    times, p, n = divider_wave(72, swing)
    passed, why = sheet.divides(times, p, n, 8e-9, 72e-9)
    print(swing, passed, why)
    assert passed == passes


@pytest.mark.parametrize("drop", [9, 60])
def test_one_short_half_period_fails_early_or_late(drop):
    times, p, n = divider_wave(72, 0.3, drop)
    passed, why = sheet.divides(times, p, n, 8e-9, 72e-9)
    print("short half period at", drop, passed, why)
    assert not passed and "rail P" in why


@pytest.mark.parametrize("swing, passes", [(0.251, True), (0.249, False)])
def test_buffer_swing_just_past_250_mv(swing, passes):
    times = np.linspace(0, 72e-9, 72 * 100 + 1)
    p = 3.15 + swing / 2 * np.sin(2 * np.pi * 1e9 * times)
    n = 3.15 - 0.15 * np.sin(2 * np.pi * 1e9 * times)
    for first, second in ((p, n), (n, p)):
        passed, why = sheet.swings(times, first, second, 8e-9, 64, 1e-9)
        print(swing, passed, why)
        assert passed == passes


# Bisection
def counting(limit):
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= limit
    return passes, calls


@pytest.mark.parametrize("limit, found", [(40.2e9, 40.0e9), (39.9e9, 39.5e9), (8.3e9, 8.0e9), (135.6e9, 135.5e9)])
def test_bisection_finds_the_grid_point_below_the_limit(limit, found):
    passes, calls = counting(limit)
    result = sheet.highest_passing(passes)
    print(f"limit {limit / 1e9} GHz -> {result / 1e9} GHz in {len(calls)} runs")
    assert result == pytest.approx(found)
    assert len(calls) <= sheet.BISECTIONS + 1


def test_bisection_takes_eight_runs_inside_the_bracket():
    passes, calls = counting(50e9)
    sheet.highest_passing(passes)
    assert len(calls) == 8


def test_bisection_that_never_passes_fails():
    passes, _ = counting(7.9e9)
    with pytest.raises(MeasureError, match="low end"):
        sheet.highest_passing(passes)


def test_bisection_that_always_passes_fails():
    passes, _ = counting(200e9)
    with pytest.raises(MeasureError, match="high end"):
        sheet.highest_passing(passes)


@pytest.mark.parametrize("low, high, steps", [(10e9, 8e9, 8), (0, 8e9, 8), (8e9, 136e9, 0)])
def test_bad_bracket_fails(low, high, steps):
    with pytest.raises(MeasureError):
        sheet.highest_passing(lambda frequency: True, low, high, steps)


# Clock of the jitter run
@pytest.mark.parametrize("phase", [0.25, 0.5])
def test_clock_rises_phase_after_each_boundary(phase):
    bits, start = sheet.clock_bits(20, phase)
    points = pattern.edges(bits, 2 * sheet.BIT_RATE, sheet.EDGE, start)
    rises = [(points[at][0] + points[at + 1][0]) / 2 for at in range(1, len(points) - 1, 2) if points[at + 1][1] == 1]
    print("phase", phase, "rises", [round(rise * 1e12, 3) for rise in rises[:3]])
    for rise in rises:
        assert (rise * sheet.BIT_RATE - phase) % 1 == pytest.approx(0, abs=1e-9) or (rise * sheet.BIT_RATE - phase) % 1 == pytest.approx(1)


# Table text
def test_table_names_each_entry_and_fails_on_a_missing_one():
    from cml_slices.logic import FlipFlop
    values = {entry.key: 1.0 for entry in sheet.entries(FlipFlop())}
    text = sheet.block(FlipFlop(), {"typ": values, "slow": values}, ["typ", "slow"])
    print(text)
    assert "   * - ck_q_rise" in text and "     - GHz" in text
    del values["jitter"]
    with pytest.raises(sheet.SheetError, match="no figure of jitter"):
        sheet.block(FlipFlop(), {"typ": values, "slow": values}, ["typ", "slow"])
    with pytest.raises(sheet.SheetError, match="not finite"):
        sheet.number(math.nan)


# Raw files
def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    prbs_jitter = load_script(ROOT / "benches" / "prbs_jitter.py")
    with pytest.raises(MeasureError, match="no raw file"):
        prbs_jitter.ddj(tmp_path / "prbs.raw")
    (tmp_path / "prbs.raw").write_text("Title: cut\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(MeasureError):
        prbs_jitter.ddj(tmp_path / "prbs.raw")
    assert prbs_jitter.main([str(tmp_path)]) == 1


# RC fixture: the jitter routine against the step response
TAU = 15e-12
INTERVAL = 1 / sheet.BIT_RATE


def start_level(run, before):
    """Return the normalised output at a change, after a run of `run` bits that followed `before` opposite bits."""
    decay = math.exp(-INTERVAL / TAU)
    return -1 + 2 * decay ** run - 2 * decay ** (run + before)


def crossing_delay(run, before):
    """Return the time from the change to the zero crossing of a single-pole RC."""
    return TAU * math.log(1 - start_level(run, before))


def test_rc_fixture_matches_the_step_response(tmp_path, ngspice):
    # Drive each rail of a pair through its own RC with the 2^7-1 pattern, 1 ps ramps.
    bits = pattern.prbs7(sheet.PATTERN_BITS)
    deck = ["rc fixture", pattern.pwl("pat", "a", "a_n", bits, sheet.BIT_RATE, 1e-12, "L1", 3.3).rstrip(),
            "r1 a y 1k", f"c1 y 0 {TAU / 1e3:.6e}", "r2 a_n y_n 1k", f"c2 y_n 0 {TAU / 1e3:.6e}",
            ".control", "set filetype=ascii", f"tran 0.1p {sheet.PATTERN_BITS * INTERVAL:.6e} 0 0.1p",
            "write waves.raw v(y) v(y_n)", "quit", ".endc", ".end"]
    spice.simulate("\n".join(deck) + "\n", tmp_path)
    vectors = read_raw(tmp_path / "waves.raw")
    times, _ = sheet.crossings(vectors["time"], vectors["v(y)"] - vectors["v(y_n)"])
    spread, mean = sheet.jitter(*sheet.judged(times, bits, 0.0, INTERVAL, settled=False), grid=0.0, interval=INTERVAL)

    # The earliest crossing follows one bit after the longest opposite run (seven), the latest
    # follows the longest run itself (seven, after a single opposite bit).
    earliest, latest = crossing_delay(1, 7), crossing_delay(7, 1)
    hand = latest - earliest
    print(f"measured {spread * 1e12:.4f} ps, hand {hand * 1e12:.4f} ps; mean {mean * 1e12:.3f} ps between {earliest * 1e12:.3f} and {latest * 1e12:.3f}")
    assert spread == pytest.approx(hand, rel=0.05)
    assert earliest < mean < latest


# Ring of the latch's toggle run
LATCH_PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"]


def clock_phases(instances):
    """Return, for each latch that a pair drives, its clock pair beside its driver's: 'same' or 'swapped'.

    instances maps a name to (data pair, clock pair, output pair); a latch whose output
    drives nothing is a load.
    """
    drivers = {frozenset(output): name for name, (_, _, output) in instances.items()}
    inputs = {frozenset(data) for data, _, _ in instances.values()}
    found = []
    for name, (data, clock, output) in sorted(instances.items()):
        driver = drivers.get(frozenset(data))
        if driver is None:
            continue
        phase = "same" if instances[driver][1] == clock else "swapped"
        found.append(("load" if frozenset(output) not in inputs else "ring", phase))
    return sorted(found)


def sheet_ring():
    """Return the latch instances of the sheet's toggle deck, by name."""
    cell = next(cell for cell in library.read() if cell.name == "cml_latch_1")
    bench = sheet.Bench(cell, library.logic(cell), spice.corners()["typ"], ROOT / "build" / "unused", LATCH_PORTS)
    body, _ = sheet.toggle_body(bench, 30e9)
    found = {}
    for line in body:
        words = line.split()
        if words[0].startswith("x") and words[-1] == "cml_latch_1":
            nodes = dict(zip(LATCH_PORTS, words[1:-1]))
            found[words[0]] = ((nodes["D"], nodes["D_N"]), (nodes["CK"], nodes["CK_N"]), (nodes["Q"], nodes["Q_N"]))
    return found


def remeasure_ring():
    """Return the latch instances of the re-measurement's toggle deck, by name."""
    deck = remeasure_benches.toggle("cml_latch_1", "latch", remeasure_kit.corners()["typ"], ROOT / "build" / "extracted", 30e9, "toggle_below").deck
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == "cml_latch_1":
            found[words[0]] = (tuple(words[1:3]), tuple(words[3:5]), tuple(words[5:7]))
    return found


def test_clock_phases_name_a_swapped_load():
    ring = {"xa": (("m_n", "m"), ("ck", "ck_n"), ("q", "q_n")), "xb": (("q", "q_n"), ("ck_n", "ck"), ("m", "m_n")),
            "xl": (("q", "q_n"), ("ck_n", "ck"), ("z", "z_n"))}
    print(clock_phases(ring))
    assert clock_phases(ring) == [("load", "swapped"), ("ring", "swapped"), ("ring", "swapped")]


def test_ring_loads_are_clocked_like_their_drivers_in_both_tools():
    mine, theirs = clock_phases(sheet_ring()), clock_phases(remeasure_ring())
    print(f"sheet: {mine}\nremeasure: {theirs}")
    assert mine == theirs == [("load", "same"), ("load", "same"), ("ring", "swapped"), ("ring", "swapped")]


# Bad netlists
@pytest.mark.parametrize("case, says", [
    ("missing", "no netlist"),
    ("empty", "is empty"),
    ("truncated", "never closes it with .ends"),
    ("lef", "holds no subcircuit cml_buf_1"),
])
def test_a_bad_netlist_stops_the_sheet_in_one_line(tmp_path, monkeypatch, capsys, case, says):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "cml_bias.spice").write_text((ROOT / "build" / "extracted" / "cml_bias.spice").read_text())
    whole = (ROOT / "build" / "extracted" / "cml_buf_1.spice").read_text()
    if case == "empty":
        (netlists / "cml_buf_1.spice").write_text("")
    elif case == "truncated":
        (netlists / "cml_buf_1.spice").write_text(whole[:whole.index(".ends")])
    elif case == "lef":
        (netlists / "cml_buf_1.spice").write_text((ROOT / "cells" / "cml_buf_1" / "cml_buf_1.lef").read_text())
    datasheet = ROOT / "cells" / "cml_buf_1" / "cml_buf_1.rst"
    before = datasheet.read_bytes()

    # Run the sheet on the bad netlist
    monkeypatch.setattr(sheet, "clean_commit", lambda: "0" * 40)
    monkeypatch.setattr(sheet, "signoff_version", lambda: "test")
    status = sheet.main(["cml_buf_1", "--netlists", str(netlists), "--runs", str(tmp_path / "runs")])
    printed = capsys.readouterr()
    print(f"{case}: status {status}, stderr {printed.err!r}")
    assert status == 1
    assert printed.err.count("\n") == 1 and says in printed.err
    assert datasheet.read_bytes() == before
    assert not (tmp_path / "runs").exists()
