"""Independent re-measurement tool."""

import ast
import math
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from remeasure import benches, cells, judge, kit, main, raw, runner, sheet, waves
from remeasure.sequence import prbs7

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "remeasure"
PACKAGE = ROOT / "remeasure"

UI = 40e-12


# Synthetic waves

def wave(points, stop, step=0.1e-12):
    """Return time and values sampled every `step` from (time, value) corners."""
    time = np.arange(0.0, stop + step / 2, step)
    corners, values = zip(*points)
    return time, np.interp(time, corners, values)


def toggles(start, changes, low=-1.0, high=1.0, ramp=2e-12):
    """Return the corners of a wave that starts high or low and ramps through its mid level at each change."""
    points, state = [(0.0, high if start else low)], start
    for at in changes:
        points += [(at - ramp / 2, high if state else low), (at + ramp / 2, low if state else high)]
        state = not state
    return points


def run_case(name, tmp_path, stop=1e-9, vectors=("v(a)", "v(b)", "i(va)")):
    """Run a committed deck of the cases in its own folder and return its Outcome."""
    bench = benches.Bench("case", "none", name, (CASES / name).read_text(), stop, list(vectors))
    return runner.simulate(bench, tmp_path / name.replace(".sp", ""))


def packed(names, rows, flags="real", points=None, tail=b""):
    """Return the bytes of a binary raw file built with struct."""
    lines = ["Title: packed case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}"]
    lines += [f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(lines) + "\nBinary:\n").encode() + data + tail


# The 2^7-1 sequence

def test_sequence_starts_as_the_register_shifts_out():
    bits = "".join(map(str, prbs7(28)))
    print("first 28 bits:", bits)
    assert bits == "1111111000000100000110000101"


def test_sequence_equals_the_kits_generator():
    from cml_slices.pattern import prbs7 as kit_prbs7

    print("comparing 300 bits with cml_slices.pattern.prbs7")
    assert prbs7(300) == kit_prbs7(300)


def test_sequence_repeats_after_127_bits_with_64_ones():
    bits = prbs7(254)
    print("ones in one period:", sum(bits[:127]))
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


@pytest.mark.parametrize("count", [0, -1, 2.5, True])
def test_sequence_of_no_whole_count_fails(count):
    print("count:", count)
    with pytest.raises(ValueError):
        prbs7(count)


# Binary raw reader

def test_reader_reads_a_packed_file(tmp_path):
    rows = [(0.0, 1.0, -2.5), (1e-12, 1.5, -2.0), (2e-12, 2.0, 1e-3)]
    path = tmp_path / "packed.raw"
    path.write_bytes(packed(["time", "v(a)", "v(b)"], rows))
    found = raw.read(path)
    print("read", found.names, found.table.shape)
    assert found.plotname == "Transient Analysis"
    assert list(found["V(A)"]) == [1.0, 1.5, 2.0]
    assert list(found["v(b)"]) == [-2.5, -2.0, 1e-3]


def test_reader_reads_an_ngspice_binary_file(tmp_path, ngspice):
    outcome = run_case("tiny.sp", tmp_path)
    found = outcome.waves
    print("points:", len(found["time"]), "last v(a):", found["v(a)"][-1])
    assert found["time"][-1] == pytest.approx(1e-9)
    assert found["v(a)"] == pytest.approx(found["time"] * 1e9, abs=1e-9)
    assert found["v(b)"] == pytest.approx(0.75 * found["v(a)"], abs=1e-9)
    assert found["i(va)"] == pytest.approx(-found["v(a)"] / 4000, abs=1e-12)


def test_reader_fails_on_a_missing_file(tmp_path):
    print("reading", tmp_path / "none.raw")
    with pytest.raises(raw.RawError, match="no raw file"):
        raw.read(tmp_path / "none.raw")


def test_reader_fails_on_a_truncated_ngspice_file(tmp_path, ngspice):
    path = run_case("tiny.sp", tmp_path).folder / "run.raw"
    data = path.read_bytes()
    path.write_bytes(data[:-5])
    print("cut 5 of", len(data), "bytes")
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_reader_fails_on_a_file_cut_inside_its_header(tmp_path, ngspice):
    path = run_case("tiny.sp", tmp_path).folder / "run.raw"
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Variables:")])
    print("kept the header up to 'Variables:'")
    with pytest.raises(raw.RawError, match="no 'Binary:' line"):
        raw.read(path)


def test_reader_fails_on_a_garbled_ngspice_header(tmp_path, ngspice):
    path = run_case("tiny.sp", tmp_path).folder / "run.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:"))
    print("renamed the point count")
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.read(path)


@pytest.mark.parametrize("case, pattern", [
    ("trailing", "past the last point"),
    ("nan", "not finite"),
    ("complex", "real plots only"),
    ("ascii", "ASCII"),
    ("backwards", "does not rise"),
    ("count", "variable lines"),
    ("points", "not a whole number"),
    ("variable", "garbled variable line"),
])
def test_reader_fails_on_a_garbled_packed_file(tmp_path, case, pattern):
    rows = [(0.0, 1.0), (1e-12, 2.0)]
    names = ["time", "v(a)"]
    data = {
        "trailing": packed(names, rows, tail=b"\0" * 8),
        "nan": packed(names, [(0.0, 1.0), (1e-12, math.nan)]),
        "complex": packed(names, rows, flags="complex"),
        "ascii": packed(names, rows).replace(b"Binary:", b"Values:"),
        "backwards": packed(names, [(1e-12, 1.0), (0.0, 2.0)]),
        "count": packed(names, rows).replace(b"No. Variables: 2", b"No. Variables: 3"),
        "points": packed(names, rows).replace(b"No. Points: 2", b"No. Points: two"),
        "variable": packed(names, rows).replace(b"\t1\tv(a)", b"\t7\tv(a)"),
    }[case]
    path = tmp_path / f"{case}.raw"
    path.write_bytes(data)
    print("case", case, "should fail with", pattern)
    with pytest.raises(raw.RawError, match=re.escape(pattern)):
        raw.read(path)


def test_reader_fails_on_a_vector_it_does_not_hold(tmp_path):
    path = tmp_path / "packed.raw"
    path.write_bytes(packed(["time", "v(a)"], [(0.0, 1.0)]))
    print("asking for v(b)")
    with pytest.raises(raw.RawError, match="no vector v"):
        raw.read(path)["v(b)"]


# Datasheet table

def test_table_reads_every_entry_and_corner():
    table = sheet.read(CASES / "table_good.rst", "cml_dff_1", kit.corners())
    print("corners:", table.corners, "entries:", list(table.units))
    assert table.corners == ["typ", "slow"]
    assert list(table.units) == list(cells.entries("cml_dff_1"))
    assert table.values["ck_q_rise"] == {"typ": 10.38, "slow": 12.8}
    assert table.values["ck_q_mismatch"]["typ"] == -0.12
    assert table.values["jitter"]["slow"] == 3.0


@pytest.mark.parametrize("case, pattern", [
    ("table_no_block", "no '.. begin table' block"),
    ("table_two_blocks", "one table block"),
    ("table_no_end", "no '.. end table'"),
    ("table_bad_header", "the header is Name"),
    ("table_no_corner", "the header is Entry | What | Unit"),
    ("table_unknown_entry", "'a_y_rise' is not an entry of cml_dff_1"),
    ("table_missing_entry", "has no jitter"),
    ("table_duplicate_entry", "swing is in the table twice"),
    ("table_nan", "'nan', not a finite plain number"),
    ("table_infinite", "'inf', not a finite plain number"),
    ("table_text_value", "'10.38 ps', not a finite plain number"),
    ("table_empty_value", "'', not a finite plain number"),
    ("table_wrong_unit", "is in 'ns'; its unit is ps"),
    ("table_unknown_corner", "corner 'hot' is not in the specification"),
    ("table_garbled_line", "garbled table line"),
    ("table_short_row", "has 4 cells where the header has 5"),
    ("table_zero_toggle", "must be above zero"),
])
def test_a_garbled_table_fails(case, pattern):
    print("case", case, "should fail with", pattern)
    with pytest.raises(sheet.SheetError, match=re.escape(pattern)):
        sheet.read(CASES / f"{case}.rst", "cml_dff_1", kit.corners())


def test_a_missing_datasheet_fails(tmp_path):
    print("reading", tmp_path / "cml_dff_1.rst")
    with pytest.raises(sheet.SheetError, match="no datasheet"):
        sheet.read(tmp_path / "cml_dff_1.rst", "cml_dff_1", kit.corners())


def test_each_cell_has_its_entries_and_units():
    print({cell: list(cells.entries(cell)) for cell in cells.KINDS})
    assert cells.entries("cml_buf_1") == {"swing": "mV", "tail_current": "mA", "toggle": "GHz", "jitter": "ps", "a_y_rise": "ps", "a_y_fall": "ps", "a_y_mismatch": "ps"}
    assert list(cells.entries("cml_latch_1"))[4:] == ["d_q_rise", "d_q_fall", "d_q_mismatch", "ck_q_rise", "ck_q_fall", "ck_q_mismatch"]
    assert list(cells.entries("cml_dff_1"))[4:] == ["ck_q_rise", "ck_q_fall", "ck_q_mismatch"]
    with pytest.raises(cells.CellError):
        cells.kind("cml_mux_1")


# Tolerances

@pytest.mark.parametrize("table, measured, expected", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    (10.0, 11.99, True), (10.0, 12.01, False), (10.0, 8.01, True), (10.0, 7.99, False),
])
def test_a_delay_agrees_within_5_percent_or_2_ps(table, measured, expected):
    print(f"table {table} ps, measured {measured} ps, agrees: {expected}")
    assert judge.agrees("ck_q_rise", "ps", table, measured) is expected


@pytest.mark.parametrize("entry, unit, table, measured, expected", [
    ("swing", "mV", 300.0, 314.9, True), ("swing", "mV", 300.0, 315.1, False), ("swing", "mV", 300.0, 284.9, False),
    ("tail_current", "mA", 1.0, 1.049, True), ("tail_current", "mA", 1.0, 1.051, False), ("tail_current", "mA", 1.0, 0.951, True),
    ("toggle", "GHz", 40.0, 41.9, True), ("toggle", "GHz", 40.0, 42.1, False),
])
def test_a_figure_agrees_within_5_percent(entry, unit, table, measured, expected):
    print(f"{entry}: table {table} {unit}, measured {measured} {unit}, agrees: {expected}")
    assert judge.agrees(entry, unit, table, measured) is expected


@pytest.mark.parametrize("entry, table, measured, expected", [
    ("a_y_mismatch", 1.0, 1.19, True), ("a_y_mismatch", 1.0, 1.21, False), ("a_y_mismatch", 1.0, 0.81, True), ("a_y_mismatch", 1.0, 0.79, False),
    ("ck_q_mismatch", -10.0, -10.49, True), ("ck_q_mismatch", -10.0, -10.51, False),
    ("jitter", 10.0, 10.49, True), ("jitter", 10.0, 10.51, False), ("jitter", 1.0, 1.19, True), ("jitter", 1.0, 1.21, False),
    ("a_y_mismatch", 0.1, -0.05, False), ("a_y_mismatch", -0.1, 0.05, False), ("a_y_mismatch", -0.1, -0.2, True),
    ("a_y_mismatch", 0.0, 0.0, True), ("a_y_mismatch", 0.0, 0.01, False), ("jitter", 0.1, 0.0, False), ("jitter", 0.0, 0.05, False),
])
def test_mismatch_and_jitter_agree_within_0_2_ps_and_by_sign(entry, table, measured, expected):
    print(f"{entry}: table {table} ps, measured {measured} ps, agrees: {expected}")
    assert judge.agrees(entry, "ps", table, measured) is expected


# Crossings and delays

def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([-1.0, 3.0, 1.0, -1.0, 0.0])
    at, senses = waves.crossings(time, values)
    print("crossings:", at, senses)
    assert at == pytest.approx([0.25, 2.5, 4.0])
    assert list(senses) == [1, -1, 1]


def test_buffer_delays_run_from_the_last_input_crossings():
    # Input edges at 100 to 400 ps; the output follows 7, 8, 9 and 10 ps later.
    time, data = wave(toggles(False, [100e-12, 200e-12, 300e-12, 400e-12]), 500e-12)
    _, output = wave(toggles(False, [107e-12, 208e-12, 309e-12, 410e-12]), 500e-12)
    found = waves.data_delays(time, data, output)
    print({name: (delay * 1e12, launch * 1e12) for name, (delay, launch) in found.items()})
    assert found["rise"][0] == pytest.approx(9e-12, abs=1e-16)
    assert found["fall"][0] == pytest.approx(10e-12, abs=1e-16)
    assert found["rise"][1] == pytest.approx(300e-12, abs=1e-16)


def test_buffer_delays_fail_without_the_output_crossing():
    time, data = wave(toggles(False, [100e-12, 200e-12]), 300e-12)
    _, output = wave(toggles(False, [107e-12]), 300e-12)
    print("the output never falls")
    with pytest.raises(waves.MeasureError, match="no fall output crossing"):
        waves.data_delays(time, data, output)


def test_clock_delays_take_the_last_clock_edge_of_each_sense():
    # The clock rises at 100, 300, 500 and 700 ps; the output does not change at 500 ps.
    time, clock = wave(toggles(False, [100e-12, 200e-12, 300e-12, 400e-12, 500e-12, 600e-12, 700e-12, 800e-12]), 900e-12)
    _, output = wave(toggles(False, [105e-12, 307e-12, 709e-12]), 900e-12)
    found = waves.clock_delays(time, clock, output)
    print({name: (delay * 1e12, launch * 1e12) for name, (delay, launch) in found.items()})
    assert found["rise"][0] == pytest.approx(9e-12, abs=1e-16)
    assert found["rise"][1] == pytest.approx(700e-12, abs=1e-16)
    assert found["fall"][0] == pytest.approx(7e-12, abs=1e-16)
    assert found["fall"][1] == pytest.approx(300e-12, abs=1e-16)


def test_clock_delays_fail_without_a_falling_output():
    time, clock = wave(toggles(False, [100e-12, 200e-12, 300e-12, 400e-12]), 500e-12)
    _, output = wave(toggles(False, [105e-12]), 500e-12)
    print("the output only rises")
    with pytest.raises(waves.MeasureError, match="fall output crossing"):
        waves.clock_delays(time, clock, output)


@pytest.mark.parametrize("smaller", ["positive", "negative"])
def test_swing_takes_the_smaller_rail(smaller):
    # Each rail moves 2 ps after each launch; the readings at 5 ps before must not see it.
    launches = (300e-12, 400e-12)
    swings = {"positive": 0.30, "negative": 0.30}
    swings[smaller] = 0.27
    points = {}
    for rail, sign in (("positive", 1), ("negative", -1)):
        low, high = 3.3 - swings[rail], 3.3
        start, end = (low, high) if sign > 0 else (high, low)
        points[rail] = [(0.0, start), (302e-12, start), (304e-12, end), (402e-12, end), (404e-12, start)]
    time, positive = wave(points["positive"], 500e-12)
    _, negative = wave(points["negative"], 500e-12)
    found = waves.swing(time, positive, negative, launches)
    print(f"{smaller} rail smaller: swing {found * 1e3:.1f} mV")
    assert found == pytest.approx(0.27, abs=1e-9)


def test_swing_fails_outside_the_run():
    time, values = wave([(0.0, 0.0), (100e-12, 1.0)], 100e-12)
    print("a launch 2 ps into the run")
    with pytest.raises(waves.MeasureError, match="outside the run"):
        waves.swing(time, values, values, (2e-12, 50e-12))


# Pattern jitter

def pattern_output(bits, delays):
    """Return the output corners of a buffer whose output follows each change after the given delays."""
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return toggles(bool(bits[0]), [k * UI + delays(k) for k in changes]), changes


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_pattern_jitter_is_the_spread_of_the_judged_delays(order):
    bits = prbs7(272)
    judged = [k for k in range(16, 270) if bits[k] != bits[k - 1]]
    first, last = judged[0], judged[-1]
    special = {first: 13e-12, last: 8e-12} if order == "largest first" else {first: 8e-12, last: 13e-12}

    # Give the unjudged changes a wild delay that must not count
    def delay(k):
        if k < 16 or k > 269:
            return 15e-12
        return special.get(k, 10e-12)

    points, _ = pattern_output(bits, delay)
    time, output = wave(points, len(bits) * UI)
    found = waves.pattern_jitter(time, output, bits, UI, 16, 269)
    print(f"{order}: jitter {found * 1e12:.3f} ps")
    assert found == pytest.approx(5e-12, abs=1e-16)


def test_pattern_jitter_fails_when_an_output_crossing_is_missing():
    bits = prbs7(272)
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    del changes[-3]
    time, output = wave(toggles(bool(bits[0]), [k * UI + 10e-12 for k in changes]), len(bits) * UI)
    print("one output edge dropped near the end")
    with pytest.raises(waves.MeasureError, match="output crossings after 16 bits"):
        waves.pattern_jitter(time, output, bits, UI, 16, 269)


def clocked_waves(bits, phase, delays, extra=()):
    """Return time, clock and output of a clocked cell that launches each data change at the next rising clock."""
    stop = len(bits) * UI
    edges = [(k + phase + half) * UI for k in range(len(bits)) for half in (0.0, 0.5)]
    time, clock = wave(toggles(False, [edge for edge in edges if edge < stop - 2e-12]), stop)
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    outputs = sorted([(k + phase) * UI + delays(k) for k in changes] + list(extra))
    _, output = wave(toggles(bool(bits[0]), outputs), stop)
    expected = sum(1 for k in changes if k >= 16)
    return time, clock, output, expected


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_clock_jitter_is_the_spread_from_each_rising_clock(order):
    bits = prbs7(272)
    late = [k for k in range(16, 272) if bits[k] != bits[k - 1]]
    special = {late[0]: 14e-12, late[-1]: 11e-12} if order == "largest first" else {late[0]: 11e-12, late[-1]: 14e-12}
    time, clock, output, expected = clocked_waves(bits, 0.5, lambda k: special.get(k, 12e-12))
    found = waves.clock_jitter(time, clock, output, 16 * UI, expected)
    print(f"{order}: jitter {found * 1e12:.3f} ps from {expected} output crossings")
    assert found == pytest.approx(3e-12, abs=1e-16)


def test_clock_jitter_fails_on_two_crossings_after_one_clock_edge():
    bits = prbs7(272)
    quiet = next(k for k in range(20, 200) if bits[k] == bits[k - 1] and bits[k + 1] == bits[k])
    extra = ((quiet + 0.5) * UI + 5e-12, (quiet + 0.5) * UI + 9e-12)
    time, clock, output, expected = clocked_waves(bits, 0.5, lambda k: 12e-12, extra)
    print("a glitch of two crossings after the clock edge at", quiet + 0.5, "UI")
    with pytest.raises(waves.MeasureError):
        waves.clock_jitter(time, clock, output, 16 * UI, expected)
    with pytest.raises(waves.MeasureError, match="two output crossings"):
        waves.clock_jitter(time, clock, output, 16 * UI, expected + 2)


def test_clock_jitter_fails_on_a_count_that_differs():
    bits = prbs7(272)
    time, clock, output, expected = clocked_waves(bits, 0.25, lambda k: 12e-12)
    print("expecting one output crossing more than the data make")
    with pytest.raises(waves.MeasureError, match="where the data make"):
        waves.clock_jitter(time, clock, output, 16 * UI, expected + 1)


# Toggle judgement

FREQUENCY = 10e9


def divider(count, swings, weak=None):
    """Return time and rails of a divider output crossing `count` times in the window, each rail of its own swing.

    Rail P starts high and rail N low; the rails change together at each crossing. The
    change numbered `weak` takes the rail that falls there 10 mV less deep.
    """
    period = 1 / FREQUENCY
    changes = [(index + 0.3) * period for index in range(8 + min(count, 64))]
    if count > 64:
        changes.append(71.8 * period)
    stop = 72 * period
    rails = []
    for high_first, swing in zip((True, False), swings):
        state = high_first
        points = [(0.0, 3.3 if state else 3.3 - swing)]
        for number, at in enumerate(changes):
            depth = swing - 0.01 if number == weak else swing
            points += [(at - 2e-12, points[-1][1]), (at + 2e-12, 3.3 - depth if state else 3.3)]
            state = not state
        time, values = wave(points, stop)
        rails.append(values)
    return time, rails[0], rails[1], stop


@pytest.mark.parametrize("count, expected", [(64, True), (63, False), (65, False)])
def test_a_divider_must_cross_exactly_64_times(count, expected):
    time, positive, negative, stop = divider(count, (0.3, 0.3))
    passes, reason = waves.divides(time, positive, negative, 8 / FREQUENCY, stop)
    print(f"{count} crossings: {passes}, {reason}")
    assert passes is expected


@pytest.mark.parametrize("swings, expected", [
    ((0.251, 0.3), True), ((0.3, 0.251), True), ((0.249, 0.3), False), ((0.3, 0.249), False),
])
def test_a_divider_rail_must_swing_250_mv(swings, expected):
    time, positive, negative, stop = divider(64, swings)
    passes, reason = waves.divides(time, positive, negative, 8 / FREQUENCY, stop)
    print(f"rails of {swings[0]} and {swings[1]} V: {passes}, {reason}")
    assert passes is expected


@pytest.mark.parametrize("weak", [12, 66])
def test_a_divider_fails_on_one_short_half_cycle(weak):
    # One change, early or late in the window, swings 10 mV less: 0.255 V becomes 0.245 V.
    time, positive, negative, stop = divider(64, (0.255, 0.3), weak=weak)
    passes, reason = waves.divides(time, positive, negative, 8 / FREQUENCY, stop)
    print(f"weak change {weak}: {passes}, {reason}")
    assert passes is False


def buffer_rails(amplitudes, weak_cycle=None):
    """Return time and rails of a buffer output: sines of the given peak-to-peak swing, one cycle weaker if asked."""
    period = 1 / FREQUENCY
    time = np.arange(0.0, 72 * period + 0.05e-12, 0.1e-12)
    rails = []
    for sign, swing in zip((1, -1), amplitudes):
        amplitude = np.full_like(time, swing / 2)
        if weak_cycle is not None:
            amplitude[(time > weak_cycle * period) & (time < (weak_cycle + 1) * period)] -= 0.01
        rails.append(3.15 + sign * amplitude * np.sin(2 * np.pi * FREQUENCY * time))
    return time, rails[0], rails[1]


@pytest.mark.parametrize("swings, expected", [
    ((0.251, 0.3), True), ((0.3, 0.251), True), ((0.249, 0.3), False), ((0.3, 0.249), False),
])
def test_a_buffer_rail_must_swing_250_mv_each_cycle(swings, expected):
    time, positive, negative = buffer_rails(swings)
    passes, reason = waves.follows(time, positive, negative, FREQUENCY)
    print(f"rails of {swings[0]} and {swings[1]} V: {passes}, {reason}")
    assert passes is expected


@pytest.mark.parametrize("cycle, expected", [(8, False), (71, False), (7, True)])
def test_a_buffer_fails_on_one_weak_judged_cycle(cycle, expected):
    # Cycle 7 is settling and does not count.
    time, positive, negative = buffer_rails((0.255, 0.255), weak_cycle=cycle)
    passes, reason = waves.follows(time, positive, negative, FREQUENCY)
    print(f"weak cycle {cycle}: {passes}, {reason}")
    assert passes is expected


class Stand:
    """A stand-in table of one entry at one corner."""

    def __init__(self, entry, unit, value):
        self.path = "stand-in"
        self.units = {entry: unit}
        self.values = {entry: {"typ": value}}


@pytest.mark.parametrize("below, above, agrees, blamed", [
    (True, False, True, None),
    (False, False, False, "the run at 0.95 x (38 GHz) fails where it should pass"),
    (True, True, False, "the run at 1.05 x (42 GHz) passes where it should fail"),
    (False, True, False, "the run at 0.95 x"),
])
def test_toggle_agrees_when_it_passes_at_0_95_and_fails_at_1_05(capsys, below, above, agrees, blamed):
    toggled = {"toggle_below": (below, "reason below"), "toggle_above": (above, "reason above")}
    differ = main.compare("cml_dff_1", "typ", Stand("toggle", "GHz", 40.0), {}, toggled)
    line = capsys.readouterr().out.strip()
    print(line)
    assert differ == (0 if agrees else 1)
    assert line.endswith("agrees") is agrees
    if blamed:
        assert "differs from the datasheet" in line and blamed in line


def test_a_differing_figure_says_so_with_its_difference(capsys):
    differ = main.compare("cml_dff_1", "typ", Stand("ck_q_rise", "ps", 10.38), {"ck_q_rise": 15.58}, {})
    line = capsys.readouterr().out.strip()
    print(line)
    assert differ == 1
    assert line == "cml_dff_1 typ ck_q_rise: table 10.38 ps, measured 15.58 ps, differs from the datasheet by 5.2 ps"


def test_a_mismatch_of_the_other_sign_says_so(capsys):
    differ = main.compare("cml_buf_1", "typ", Stand("a_y_mismatch", "ps", 0.1), {"a_y_mismatch": -0.05}, {})
    line = capsys.readouterr().out.strip()
    print(line)
    assert differ == 1
    assert line.endswith("and in sign")


@pytest.mark.parametrize("rise, fall, mismatch, expected", [
    (7.1, 6.9, 0.18, True),
    (6.9, 7.1, 0.18, False),
    (7.0, 7.0, 0.004, True),
    (10.0, 8.81, 1.0, True),
    (10.0, 8.79, 1.0, False),
    (10.0, 9.19, 1.0, True),
    (10.0, 9.21, 1.0, False),
    (10.0, 10.02, 0.05, False),
    (10.0, 10.29, -0.1, True),
    (10.0, 10.31, -0.1, False),
])
def test_rise_less_fall_must_agree_with_the_mismatch_entry(rise, fall, mismatch, expected):
    print(f"rise {rise} fall {fall} mismatch {mismatch}: {'consistent' if expected else 'inconsistent'}")
    assert judge.consistent(rise, fall, mismatch) is expected


def test_a_mismatch_without_its_delays_fails(capsys):
    with pytest.raises(sheet.SheetError, match="a_y_mismatch has no a_y_rise and a_y_fall beside it"):
        main.check_arcs("cml_buf_1", "typ", Stand("a_y_mismatch", "ps", 0.1))


# Corners, models and benches

def test_models_follow_the_slow_corner():
    lines = kit.models(kit.corners()["slow"])
    print("\n".join(lines))
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert ".temp 125" in lines and ".param vdd=3.135" in lines
    assert ".option rshunt=1e9" in lines


def test_models_of_the_typical_corner_take_typical_passives():
    lines = kit.models(kit.corners()["typ"])
    print("\n".join(lines))
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert all("/ihp-sg13g2/libs.tech/ngspice/models/corner" in line for line in lines if line.startswith(".lib"))


def test_an_unknown_process_fails():
    corner = dict(kit.corners()["typ"], process="xx")
    print("process xx")
    with pytest.raises(kit.KitError, match="unknown process"):
        kit.models(corner)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    print("PDK_ROOT unset")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.startup()


def test_startup_loads_every_compiled_model_on_one_thread():
    text = kit.startup()
    print(text)
    compiled = sorted((kit.root() / "osdi").glob("*.osdi"))
    assert text.splitlines()[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    assert text.splitlines()[2:] == [f"osdi {path}" for path in compiled]


def pwl_sources(deck):
    """Return {source: [(time, volts)]} of the PWL sources of a deck."""
    found, name, numbers = {}, None, []
    for line in deck.splitlines():
        if "pwl(" in line:
            name, numbers = line.split()[0], []
        elif name and line.startswith("+ )"):
            found[name] = list(zip(numbers[0::2], numbers[1::2]))
            name = None
        elif name and line.startswith("+"):
            numbers += [float(word) for word in line[1:].split()]
    return found


def rising(points, mid):
    """Return the times where a PWL rises through `mid`."""
    time, values = zip(*points)
    at, senses = waves.crossings(np.array(time), np.array(values) - mid)
    return at[senses == 1]


def test_delay_sources_ramp_15_ps_about_their_nominal_time():
    corner = kit.corners()["typ"]
    deck = benches.delay("cml_dff_1", "flip-flop", corner, ROOT / "build" / "extracted").deck
    sources = pwl_sources(deck)
    clock = rising(sources["vck"], 3.3 - 1.0)
    data = rising(sources["vin"], 3.3 - 0.15)
    print("clock rises (ps):", clock * 1e12, "data rises (ps):", data * 1e12)
    assert clock * 1e12 == pytest.approx([100 + 200 * k for k in range(8)])
    assert data * 1e12 == pytest.approx([200 + 400 * k for k in range(4)])
    assert sources["vck"][1:3] == [(92.5e-12, 2.15), (107.5e-12, 2.45)]
    assert sources["vck_n"][1:3] == [(92.5e-12, 2.45), (107.5e-12, 2.15)]


def test_a_latch_takes_its_data_halfway_through_the_opaque_phase():
    deck = benches.delay("cml_latch_1", "latch", kit.corners()["typ"], ROOT / "build" / "extracted").deck
    data = rising(pwl_sources(deck)["vin"], 3.3 - 0.15)
    print("latch data rises (ps):", data * 1e12)
    assert data * 1e12 == pytest.approx([250 + 400 * k for k in range(4)])


@pytest.mark.parametrize("cell, kind, phase", [("cml_dff_1", "flip-flop", 0.5), ("cml_latch_1", "latch", 0.25)])
def test_jitter_clock_rises_at_its_phase_of_each_bit(cell, kind, phase):
    deck = benches.jitter(cell, kind, kit.corners()["typ"], ROOT / "build" / "extracted").deck
    sources = pwl_sources(deck)
    clock = rising(sources["vck"], 3.3 - 1.0) / UI
    print(f"{cell}: first clock rises (UI):", clock[:3], "count:", len(clock))
    assert clock == pytest.approx([k + phase for k in range(benches.BITS)])
    data = sorted(list(rising(sources["vin"], 3.15)) + list(rising([(t, -v) for t, v in sources["vin"]], -3.15)))
    changes = [k for k in range(1, benches.BITS) if prbs7(benches.BITS)[k] != prbs7(benches.BITS)[k - 1]]
    assert np.array(data) / UI == pytest.approx(changes)


def test_latch_toggle_is_an_inverting_ring_on_opposite_clocks():
    deck = benches.toggle("cml_latch_1", "latch", kit.corners()["typ"], ROOT / "build" / "extracted", 30e9, "toggle_below").deck
    lines = [line for line in deck.splitlines() if line.startswith(("x", "v", "c"))]
    print("\n".join(lines))
    assert "xdut two_n two ck ck_n out out_n vcc_dut 0 vb cml_latch_1" in lines
    assert "xtwo out out_n ck_n ck two two_n vcc_load 0 vb cml_latch_1" in lines
    assert "vck ck 0 sin(2.3 0.15 3e+10)" in lines
    assert "vck_n ck_n 0 sin(2.3 -0.15 3e+10)" in lines
    assert "tran 5e-13 2.4e-09 0 5e-13" in deck


def test_flip_flop_toggle_feeds_q_n_back_to_d():
    deck = benches.toggle("cml_dff_1", "flip-flop", kit.corners()["typ"], ROOT / "build" / "extracted", 60e9, "toggle_above").deck
    print([line for line in deck.splitlines() if line.startswith("x")])
    assert "xdut out_n out ck ck_n out out_n vcc_dut 0 vb cml_dff_1" in deck
    assert "xload1 out out_n ck ck_n load1_p load1_n vcc_load 0 vb cml_dff_1" in deck
    assert f"tran {1 / (40 * 60e9):.6g} " in deck


def test_buffer_bench_has_bias_supplies_and_typical_load():
    deck = benches.delay("cml_buf_1", "buffer", kit.corners()["typ"], ROOT / "build" / "extracted").deck
    print(deck[:deck.index("vin ")])
    assert not [line for line in deck.splitlines() if line.startswith(".nodeset")]
    for line in ["vbias vccb 0 {vdd}", "xbias vccb 0 vb cml_bias", "vdut vcc_dut 0 {vdd}",
                 "xdut in in_n out out_n vcc_dut 0 vb cml_buf_1", "vload vcc_load 0 {vdd}",
                 "xload1 out out_n load1_p load1_n vcc_load 0 vb cml_buf_1", "xload2 out out_n load2_p load2_n vcc_load 0 vb cml_buf_1",
                 "cout out 0 10f", "cout_n out_n 0 10f", "set filetype=binary", "tran 5e-13 1.7e-09 0 5e-13"]:
        assert line in deck.splitlines()


def test_latch_data_copy_holds_the_clock_high():
    bench = benches.delay("cml_latch_1", "latch", kit.corners()["slow"], ROOT / "build" / "extracted", transparent=True)
    lines = bench.deck.splitlines()
    print(bench.name, [line for line in lines if line.startswith("vck")])
    assert bench.name == "delay_data"
    assert "vck ck 0 2.285" in lines and "vck_n ck_n 0 1.985" in lines
    assert rising(pwl_sources(bench.deck)["vin"], 3.135 - 0.15) * 1e12 == pytest.approx([100 + 200 * k for k in range(8)])


def test_measure_reads_a_buffer_in_the_tables_units(tmp_path):
    # Stand-in runs: delays of 7 and 6 ps, a tail of 0.985 mA, a swing of 0.29 V and a jitter of 2 ps.
    def outcome(name, columns, facts=None):
        names = list(columns)
        table = np.column_stack([columns[key] for key in names])
        bench = benches.Bench("cml_buf_1", "typ", name, "", 0.0, [], facts or {})
        return runner.Outcome(bench, tmp_path, raw.Waves(tmp_path, "Transient Analysis", names, table), 1.0)

    edges = [100e-12 * k for k in range(1, 17)]
    time, data = wave(toggles(False, edges), 1700e-12)
    _, positive = wave(toggles(False, [edge + (7e-12 if k % 2 == 0 else 6e-12) for k, edge in enumerate(edges)], 3.01, 3.3), 1700e-12)
    delay = outcome("delay", {"time": time, "v(in)": data, "v(in_n)": -data, "v(out)": positive, "v(out_n)": 6.31 - positive, "i(vdut)": np.full_like(time, -0.985e-3)})

    bits = prbs7(272)
    points, _ = pattern_output(bits, lambda k: 12e-12 if k == 100 else 10e-12)
    jitter_time, output = wave(points, 272 * UI)
    jitter = outcome("jitter", {"time": jitter_time, "v(out)": output, "v(out_n)": -output}, {"bits": bits, "interval": UI})

    runs = {"delay": delay, "jitter": jitter}
    for name, swing in (("toggle_below", 0.26), ("toggle_above", 0.24)):
        toggle_time, rail, other = buffer_rails((swing, swing))
        runs[name] = outcome(name, {"time": toggle_time, "v(out)": rail, "v(out_n)": other}, {"frequency": FREQUENCY})
    figures, toggled = main.measure("buffer", runs)
    print({entry: round(value, 4) for entry, value in figures.items()}, {name: passes for name, (passes, _) in toggled.items()})
    assert figures["a_y_rise"] == pytest.approx(7.0, abs=1e-3) and figures["a_y_fall"] == pytest.approx(6.0, abs=1e-3)
    assert figures["a_y_mismatch"] == pytest.approx(1.0, abs=1e-3)
    assert figures["tail_current"] == pytest.approx(0.985)
    assert figures["swing"] == pytest.approx(290.0, abs=1e-6)
    assert figures["jitter"] == pytest.approx(2.0, abs=1e-3)
    assert toggled["toggle_below"][0] is True and toggled["toggle_above"][0] is False


# ngspice runs

def test_a_run_keeps_its_cpu_seconds_and_start_up(tmp_path, ngspice):
    outcome = run_case("tiny.sp", tmp_path)
    folder = outcome.folder
    print("CPU seconds:", outcome.seconds, (folder / ".spiceinit").read_text().splitlines()[:2])
    assert float((folder / "run.cpu").read_text()) == pytest.approx(outcome.seconds, abs=1e-3)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("case, pattern", [
    ("broken.sp", "exited with 1"),
    ("no_vector.sp", "Error during 'write'"),
    ("short.sp", "short of 1000.00 ps"),
])
def test_a_failed_run_is_an_error(tmp_path, ngspice, case, pattern):
    print("case", case, "should fail with", pattern)
    with pytest.raises(runner.RunError, match=re.escape(pattern)):
        run_case(case, tmp_path, vectors=("v(a)",))


def test_parallel_runs_collect_errors_and_cpu(tmp_path, ngspice):
    work = [benches.Bench("case", "none", name.replace(".sp", ""), (CASES / name).read_text(), 1e-9, ["v(a)"]) for name in ("tiny.sp", "broken.sp")]
    outcomes, errors, seconds = runner.run_all(work, tmp_path, 2)
    print("outcomes:", len(outcomes), "errors:", errors, "CPU s:", seconds)
    assert [outcome.bench.name for outcome in outcomes] == ["tiny"]
    assert len(errors) == 1 and "exited with 1" in errors[0]
    assert (tmp_path / "none" / "case" / "tiny" / "run.raw").is_file()


# Command line

@pytest.mark.parametrize("arguments, pattern", [
    (["cml_buf_1", "--sheet", "{tmp}/cml_buf_1.rst"], "no datasheet"),
    (["cml_dff_1", "--sheet", "{cases}/table_no_block.rst"], "no '.. begin table' block"),
    (["cml_dff_1", "--sheet", "{cases}/table_garbled_line.rst"], "garbled table line"),
    (["cml_mux_1"], "not a logic cell"),
    (["cml_dff_1", "--sheet", "{cases}/table_good.rst", "--corner", "fast"], "no column for corner fast"),
    (["cml_dff_1", "--sheet", "{cases}/table_good.rst", "--corner", "hot"], "--corner hot is not in the specification"),
    (["cml_dff_1", "--sheet", "{cases}/table_good.rst", "--netlists", "{tmp}"], "cml_bias.spice: no extracted netlist"),
    (["cml_buf_1", "--sheet", "{cases}/cml_buf_1_hand.rst", "--netlists", "{cases}/netlists_swapped"], "has pins A A_N Y_N Y"),
    (["cml_buf_1", "cml_dff_1", "--sheet", "{cases}/table_good.rst"], "put {cell} in it"),
    (["cml_dff_1", "--sheet", "{cases}/table_good.rst", "--jobs", "0"], "at least one run"),
    (["cml_buf_1", "--sheet", "{cases}/table_slow_toggle.rst"], "more than 4000000"),
])
def test_the_tool_stops_with_2_when_it_cannot_run(tmp_path, capsys, arguments, pattern):
    arguments = [word.replace("{tmp}", str(tmp_path)).replace("{cases}", str(CASES)) for word in arguments]
    code = main.main(arguments + ["--runs", str(tmp_path / "runs")])
    error = capsys.readouterr().err.strip()
    print(code, error)
    assert code == 2
    assert error.startswith("error:") and pattern in error
    assert not (tmp_path / "runs").exists()


def fake_runs(figures, toggled, failures=()):
    """Return stand-ins of the runner and the measurement that give fixed figures."""

    def run_all(work, base, jobs):
        outcomes = [runner.Outcome(bench, Path(base), None, 30.0) for bench in work]
        return outcomes, list(failures), 30.0 * len(work)

    def measure(kind, outcomes):
        return dict(figures), dict(toggled)

    return run_all, measure


BUFFER = {"swing": 290.4, "tail_current": 0.9849, "jitter": 0.2831, "a_y_rise": 7.123, "a_y_fall": 6.948, "a_y_mismatch": 0.1756}
TOGGLED = {"toggle_below": (True, "passes"), "toggle_above": (False, "fails")}


def run_on_buffer(tmp_path, capsys, monkeypatch, figures, table="cml_buf_1_hand.rst"):
    """Run the tool on a buffer table with faked runs; return its exit code and printed lines."""
    run_all, measure = fake_runs(figures, TOGGLED)
    monkeypatch.setattr(runner, "run_all", run_all)
    monkeypatch.setattr(main, "measure", measure)
    code = main.main(["cml_buf_1", "--sheet", str(CASES / table), "--runs", str(tmp_path)])
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    return code, lines


def test_the_tool_exits_0_when_every_entry_agrees(tmp_path, capsys, monkeypatch):
    code, lines = run_on_buffer(tmp_path, capsys, monkeypatch, BUFFER)
    assert code == 0
    assert lines[-1] == "remeasure: 7 entries compared, 4 runs, 2.0 CPU minutes"


def test_the_tool_exits_1_and_counts_the_entries_that_differ(tmp_path, capsys, monkeypatch):
    code, lines = run_on_buffer(tmp_path, capsys, monkeypatch, dict(BUFFER, a_y_rise=9.2, jitter=0.6))
    assert code == 1
    assert lines[-1] == "remeasure: 2 entries differ from the datasheet"
    assert sum("differs from the datasheet" in line for line in lines) == 2


def test_a_table_with_rise_and_fall_swapped_differs_from_itself(tmp_path, capsys, monkeypatch):
    code, lines = run_on_buffer(tmp_path, capsys, monkeypatch, BUFFER, "cml_buf_1_swapped.rst")
    assert code == 1
    assert "cml_buf_1 typ a_y: table rise less fall -0.2 ps, its mismatch 0.18 ps, differs from its own mismatch entry" in lines
    assert lines[-1] == "remeasure: 1 entry differs from the datasheet"


def test_the_tool_exits_2_on_a_failed_run(tmp_path, capsys, monkeypatch):
    run_all, measure = fake_runs(BUFFER, TOGGLED, failures=["typ/cml_buf_1/jitter: ngspice exited with 1"])
    monkeypatch.setattr(runner, "run_all", run_all)
    monkeypatch.setattr(main, "measure", measure)
    code = main.main(["cml_buf_1", "--sheet", str(CASES / "cml_buf_1_hand.rst"), "--runs", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert code == 2
    assert "error: typ/cml_buf_1/jitter: ngspice exited with 1" in captured.err


def test_the_tool_exits_2_on_a_crossing_that_is_not_there(tmp_path, capsys, monkeypatch):
    run_all, _ = fake_runs(BUFFER, TOGGLED)

    def measure(kind, outcomes):
        raise waves.MeasureError("no rise output crossing after the last rise input crossing at 1500.00 ps")

    monkeypatch.setattr(runner, "run_all", run_all)
    monkeypatch.setattr(main, "measure", measure)
    code = main.main(["cml_buf_1", "--sheet", str(CASES / "cml_buf_1_hand.rst"), "--runs", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert code == 2
    assert "error: cml_buf_1 at typ: no rise output crossing" in captured.err


# Independence from the datasheet generator

def test_the_tool_imports_nothing_from_the_generator():
    sources = sorted(PACKAGE.glob("*.py"))
    print("checked:", [path.name for path in sources])
    for path in sources:
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                assert not any(alias.name.split(".")[0] == "cml_slices" for alias in node.names), path.name
            if isinstance(node, ast.ImportFrom):
                assert node.level > 0 or node.module.split(".")[0] != "cml_slices", path.name

    # Load every module in a fresh interpreter and look for the generator
    modules = ", ".join(f"remeasure.{path.stem}" for path in sources if path.stem not in ("__init__", "__main__"))
    loaded = subprocess.run([sys.executable, "-c", f"import sys, {modules}; print('cml_slices' in sys.modules)"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    print("cml_slices loaded:", loaded)
    assert loaded == "False"
    opening = (PACKAGE / "__init__.py").read_text().split('"""')[1]
    assert "shares no measurement code with the datasheet generator" in opening


# RC fixture against a hand calculation

def test_pattern_jitter_of_an_rc_matches_the_step_response(tmp_path, ngspice):
    # The single pole of 12 ps, driven by the pattern with 1 ps edges, is read against a fixed mid level.
    tau, bits = 12e-12, prbs7(272)
    source = benches.pwl_pair("in", "in", "in_n", -1.0, 1.0, bool(bits[0]), benches.pattern_boundaries(bits, UI), edge=1e-12)
    stop = len(bits) * UI
    deck = "\n".join(["rc fixture", (CASES / "rc_fixture.sp").read_text(), *source, ".control", "set filetype=binary",
                      "save v(in) v(out) v(mid)", f"tran 0.05p {stop:.15g} 0 0.05p", "write run.raw v(in) v(out) v(mid)", "quit", ".endc", ".end"]) + "\n"
    outcome = runner.simulate(benches.Bench("rc", "none", "rc", deck, stop, ["v(out)", "v(mid)"]), tmp_path / "rc")
    found = outcome.waves
    measured = waves.pattern_jitter(found["time"], found["v(out)"] - found["v(mid)"], bits, UI, 16, 269)

    # Take the spread between the longest run (settled) and a single bit
    hand = tau * math.log(2) - tau * math.log(2 - 2 * math.exp(-UI / tau))
    print(f"RC jitter: measured {measured * 1e12:.4f} ps, hand calculation {hand * 1e12:.4f} ps")
    assert measured == pytest.approx(hand, rel=0.05)
