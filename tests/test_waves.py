"""Waveform reading and crossings."""

import math
from pathlib import Path

import numpy as np
import pytest

from cml_slices.waves import MeasureError, charge, crossing, read_raw, value_at, worst

# Cases in ngspice's ASCII raw format, named .txt since the repository keeps no .raw file
CASES = Path(__file__).resolve().parent / "cases" / "waves"


# Raw files
def test_raw_file_is_read():
    vectors = read_raw(CASES / "good.txt")
    print({name: values.tolist() for name, values in vectors.items()})
    assert list(vectors) == ["time", "v(a)", "i(v1)"]
    assert vectors["v(a)"].tolist() == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no raw file"),
    ("short.txt", "numbers for 3 points"),
    ("letter.txt", "not a number"),
    ("no_count.txt", "no variable or point count"),
    ("complex.txt", "only real data"),
    ("binary.txt", "not an ASCII raw file|garbled header"),
])
def test_bad_raw_file_fails(case, message):
    with pytest.raises(MeasureError, match=message) as error:
        read_raw(CASES / case)
    print(case, "->", error.value)


# Crossings
def test_crossing_interpolates():
    time = [0.0, 1.0, 2.0]
    assert crossing(time, [0.0, 0.4, 1.0], 0.5, True) == pytest.approx(1 + 0.1 / 0.6)
    assert crossing(time, [1.0, 0.6, 0.0], 0.5, False) == pytest.approx(1 + 0.1 / 0.6)


def test_crossing_just_past_its_level():
    # A wave that peaks 1 mV under the level never crosses it, and 1 mV over it does.
    time = np.linspace(0, 10e-12, 101)
    under = 0.499 * np.sin(np.pi * time / 10e-12)
    over = 0.501 * np.sin(np.pi * time / 10e-12)
    with pytest.raises(MeasureError, match="no rise through 0.5"):
        crossing(time, under, 0.5, True)
    found = crossing(time, over, 0.5, True)
    print("crossing of the higher wave at", found)
    assert 0 < found < 5e-12


def test_crossing_takes_the_sense_and_window():
    time = np.arange(6.0)
    values = [0, 1, 0, 1, 0, 1]
    assert crossing(time, values, 0.5, False) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, True, after=2) == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="no fall"):
        crossing(time, values, 0.5, False, after=3.6, before=5)


def test_value_outside_the_run_fails():
    assert value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="outside the run"):
        value_at([0, 1], [0, 2], 1.01)


def test_charge_less_the_final_current():
    # One ampere for the first second, then zero: one coulomb.
    time = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    assert charge(time, [1.0, 1.0, 0.0, 0.0], 0.0, 3.0) == pytest.approx(1.0, rel=1e-6)
    assert charge(time, [1.0, 1.0, 1.0, 1.0], 0.0, 3.0) == pytest.approx(0.0)


# Worst of several
@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_of_unequal_values_in_both_orders(values):
    assert worst(values) == 2.0
    assert worst(values, larger=False) == 1.0


@pytest.mark.parametrize("values, message", [([], "no figure"), ([1.0, math.nan], "not a number")])
def test_worst_of_nothing_fails(values, message):
    with pytest.raises(MeasureError, match=message):
        worst(values)
