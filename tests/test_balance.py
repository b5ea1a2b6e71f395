"""Pair balance check."""

import io
from pathlib import Path

import pytest

from cml_slices import balance

CASES = Path(__file__).resolve().parent / "cases" / "balance"
FEMTO = 1e-15


def printed(run, *arguments):
    """Return what a check prints and its result, echoing the print."""
    out = io.StringIO()
    result = run(*arguments, out=out)
    print(out.getvalue().rstrip())
    return out.getvalue(), result


def verdicts(cell):
    """Return {pair: verdict} of one case cell, printing each line."""
    found = {}
    for pair in balance.judge_cell(cell, CASES):
        print(balance.report(cell, pair))
        found[f"{pair.positive}/{pair.negative}"] = pair
    return found


# Limit
def test_limit_constants():
    print(f"limit {balance.RELATIVE_LIMIT:g} of the larger or {balance.ABSOLUTE_LIMIT / FEMTO:g} fF")
    assert balance.RELATIVE_LIMIT == 0.05
    assert balance.ABSOLUTE_LIMIT == pytest.approx(0.1 * FEMTO)


@pytest.mark.parametrize("positive, negative, expected", [
    (10.0, 9.0, 0.5),
    (9.0, 10.0, 0.5),
    (1.0, 0.5, 0.1),
    (0.5, 1.0, 0.1),
])
def test_allowance_takes_the_larger_rail_in_both_orders(positive, negative, expected):
    limit = balance.allowance(positive * FEMTO, negative * FEMTO) / FEMTO
    print(f"rails {positive} and {negative} fF: allowance {limit:.4f} fF, expecting {expected}")
    assert limit == pytest.approx(expected)


# Pairs at the limit, the larger rail on P and then on N
@pytest.mark.parametrize("cell, larger, smaller, passed", [
    ("case_relative_inside", 10.0, 9.51, True),
    ("case_relative_past", 10.0, 9.49, False),
    ("case_absolute_inside", 1.0, 0.91, True),
    ("case_absolute_past", 1.0, 0.89, False),
])
def test_pair_at_the_limit(cell, larger, smaller, passed):
    print(f"checking {cell}: {larger} against {smaller} fF should {'pass' if passed else 'fail'} in both orders")
    found = verdicts(cell)
    assert list(found) == ["A/A_N", "B/B_N"]

    # Check P larger, then N larger
    for name, positive, negative in (("A/A_N", larger, smaller), ("B/B_N", smaller, larger)):
        pair = found[name]
        assert pair.positive_total / FEMTO == pytest.approx(positive)
        assert pair.negative_total / FEMTO == pytest.approx(negative)
        assert pair.difference / FEMTO == pytest.approx(larger - smaller)
        assert pair.passed is passed
    assert balance.check_cell(cell, CASES, io.StringIO()) is passed


def test_coupling_counts_on_both_rails():
    print("checking that the 1 fF between A and A_N counts on both rails")
    pair = verdicts("case_relative_inside")["A/A_N"]
    assert pair.positive_total / FEMTO == pytest.approx(1.0 + 9.0)
    assert pair.negative_total / FEMTO == pytest.approx(1.0 + 8.51)


def test_cell_with_no_pair_passes():
    assert balance.judge_cell("case_no_pair", CASES) == []
    text, passed = printed(balance.check_cell, "case_no_pair", CASES)
    assert passed
    assert "case_no_pair  no port pair  pass" in text


# Capacitor values
@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3),
    ("6e-15", 6e-15), ("7E-16", 7e-16), ("0.8F", 0.8e-15), (".9f", 0.9e-15), ("0", 0.0),
])
def test_value_suffixes(text, farads):
    print(f"reading {text!r}")
    assert balance.capacitance(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1.0fF", "1meg", "2a", "abc", "1.2.3", "", "f", "-1f", "1e400", "nan", "1f5"])
def test_garbled_value_text_fails(text):
    print(f"expecting {text!r} to be garbled")
    with pytest.raises(balance.BalanceError):
        balance.capacitance(text)


# Netlists that must fail
@pytest.mark.parametrize("cell, message", [
    ("case_garbled_value", "garbled capacitor value '1.0fF'"),
    ("case_unparsed_line", "needs two nets and a value"),
    ("case_unknown_element", "unread element L0"),
    ("case_wrong_name", "no .subckt case_wrong_name"),
    ("case_no_ends", "has no .ends"),
    ("case_absent", "no extracted netlist"),
])
def test_unreadable_netlist_fails(cell, message):
    print(f"expecting {cell} to fail with {message!r}")
    with pytest.raises(balance.BalanceError, match=message.replace(".", r"\.")):
        balance.judge_cell(cell, CASES)
    text, passed = printed(balance.check_cell, cell, CASES)
    assert passed is False
    assert f"{cell}  fail: " in text


def test_missing_rail_fails():
    print("expecting case_missing_rail to fail: A_N has no capacitor")
    pair = verdicts("case_missing_rail")["A/A_N"]
    assert not pair.passed
    assert "A_N has no capacitor" in pair.reason
    assert balance.check_cell("case_missing_rail", CASES, io.StringIO()) is False


def test_device_capacitor_on_rail_fails():
    print("expecting case_device_capacitor to fail: a cap_cmim sits on A_N")
    pair = verdicts("case_device_capacitor")["A/A_N"]
    assert pair.difference == 0
    assert not pair.passed
    assert "X0 cap_cmim on A_N is not counted" in pair.reason


# Cell lists and the command
def test_passing_list_exits_zero():
    text, status = printed(balance.main, [str(CASES / "cells_pass.toml"), "--extracted", str(CASES)])
    assert status == 0
    assert "balance: PASS in all 3 cells" in text


def test_failing_list_checks_every_cell():
    text, status = printed(balance.main, [str(CASES / "cells_fail.toml"), "--extracted", str(CASES)])
    assert status == 1
    assert "case_absent  fail: no extracted netlist" in text
    assert "case_no_pair  no port pair  pass" in text
    assert "balance: FAIL in 2 of 4 cells: case_relative_past, case_absent" in text


@pytest.mark.parametrize("name, message", [
    ("cells_empty.toml", "no [library].cells"),
    ("cells_no_library.toml", "no [library].cells"),
    ("cells_garbled.toml", "cells_garbled.toml: "),
    ("cells_absent.toml", "no configuration"),
])
def test_unreadable_cell_list_fails(name, message):
    print(f"expecting {name} to fail with {message!r}")
    text, status = printed(balance.main, [str(CASES / name), "--extracted", str(CASES)])
    assert status != 0
    assert message in text
