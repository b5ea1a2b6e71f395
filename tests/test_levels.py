"""Block level check."""

import io
import types

import pytest

from cml_slices import levels, library, template
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "levels"
BLOCK = ROOT / "block" / "cml_prbs7.v"


def checked(path):
    """Return the check's lines and its verdict on a netlist, echoing the lines."""
    out = io.StringIO()
    passed = levels.check(path, out=out)
    print(out.getvalue().rstrip())
    return out.getvalue().splitlines(), passed


def failing(lines):
    """Return the instance and net lines that fail."""
    return [line for line in lines if line.startswith(("instance ", "net ")) and " fail: " in line]


def cell(name):
    """Return a cell of the library."""
    return next(cell for cell in library.read() if cell.name == name)


# The block
def test_the_block_passes():
    lines, passed = checked(BLOCK)
    assert passed
    assert failing(lines) == []
    assert lines[-1].startswith("levels: PASS in all ")


def test_command_on_the_block_and_on_a_wrong_case():
    assert levels.main([str(BLOCK)], out=io.StringIO()) == 0
    assert levels.main([str(CASES / "l1_into_l2.v")], out=io.StringIO()) == 1
    assert levels.main([str(CASES / "absent.v")], out=io.StringIO()) == 1


# One wrong connection each; the check must fail on that line alone
WRONG = {
    "l1_into_l2": "net S6  L1/L2  stage6.Q, stage7.D, stage7.CK  fail: levels differ: L1 output stage6.Q, L1 input stage7.D, L2 input stage7.CK",
    "l2_into_l1": "net CK  L1/L2  block input CK, stage1.D, stage1.CK, stage2.CK, stage3.CK, stage4.CK, stage5.CK, stage6.CK, stage7.CK, retime.CK_N  fail: levels differ: L2 block input CK, L1 input stage1.D",
    "port_level_differs": "net Q  L1/L2  block output Q, retime.Q  fail: levels differ: L2 block output Q, L1 output retime.Q",
    "no_level": "net CK  L2  block input CK, stage1.CK, stage2.CK, stage3.CK, stage4.CK, stage5.CK, stage6.CK, stage7.CK, retime.CK_N  fail: block input CK has no declared level",
    "unknown_level": "net CK  L2  block input CK, stage1.CK, stage2.CK, stage3.CK, stage4.CK, stage5.CK, stage6.CK, stage7.CK, retime.CK_N  fail: block input CK has the unknown level 'L3'",
    "unknown_cell": "instance stage3  cml_dff_2  7 pins  fail: cml_dff_2 is not a cell of the library",
    "unknown_pin": "instance stage3  cml_dff_1  7 pins  fail: cml_dff_1 has no pin Z",
    "vb_to_signal": "net D  bias  block input D, term.P, term.VB, buffer.A  fail: VB joins something other than VB pins: block input D, term.P, buffer.A",
    "open_port": "net Q_N  -  block output Q_N  fail: joins no cell pin",
}


@pytest.mark.parametrize("case", list(WRONG))
def test_a_wrong_connection_fails(case):
    expected = WRONG[case]
    lines, passed = checked(CASES / f"{case}.v")
    assert not passed
    assert lines[-1].startswith("levels: FAIL in ")
    assert any(line.startswith(expected) for line in failing(lines))

    # A pair's two ports come in one declaration, so a port case fails both rails
    rails = 2 if case in ("port_level_differs", "no_level", "unknown_level") else 1
    assert len(failing(lines)) == rails


# Netlists the check cannot read
UNREADABLE = {
    "garbled.v": "garbled.v:21: expected ',' or ')', found '.'",
    "positional.v": "positional.v:19: expected a named connection .PIN(net), found 'S1'",
    "undeclared_net.v": "undeclared_net.v:22: net S9 on stage5.D is not declared",
    "no_endmodule.v": "no_endmodule.v: at the end: module cml_prbs7 has no endmodule",
    "empty.v": "empty.v: at the end: expected 'module'",
    "absent.v": "cannot read",
}


@pytest.mark.parametrize("case", list(UNREADABLE))
def test_an_unreadable_netlist_fails(case):
    message = UNREADABLE[case]
    lines, passed = checked(CASES / case)
    assert not passed
    assert lines[-1].startswith(f"levels: FAIL: cannot check {CASES / case}: ")
    assert message in lines[-1]


# Netlists outside the subset the check reads
OUTSIDE = {
    "keep_attribute": ":3: only the level attribute is read, not keep",
    "attribute_on_instance": ":4: a level attribute stands only before input, output or wire",
    "vector": ":3: cannot read '['",
    "assign": ":4: assign is outside the netlist subset",
    "undeclared_port": ": port B is declared neither input nor output",
    "open_comment": ":4: comment with no end",
    "second_module": ":5: text after endmodule",
    "pin_twice": ":4: instance b connects pin A twice",
}


@pytest.mark.parametrize("case", list(OUTSIDE))
def test_a_netlist_outside_the_subset_fails(case):
    message = OUTSIDE[case]
    with pytest.raises(levels.LevelError) as error:
        levels.read_netlist(CASES / f"subset_{case}.v")
    print("refused:", error.value)
    assert f"subset_{case}.v{message}" in str(error.value)


# Cell ports
@pytest.mark.parametrize("declared, message", [
    ({"A": "L1"}, "signal pin Y of cml_buf_1 has no level in cells/cml_buf_1/cml_buf_1.py LEVELS"),
    ({"A": "L1", "Y": "L3"}, "gives cml_buf_1 Y the unknown level 'L3'"),
    ({"A": "L1", "Y": "L1", "B": "L2"}, "gives a level to B, a pin that cml_buf_1 does not have"),
    ({"A_N": "L1", "Y": "L1"}, "names A_N; it names the P port of each pair"),
], ids=["missing", "unknown", "absent_pin", "negative_rail"])
def test_a_wrong_declaration_fails(monkeypatch, declared, message):
    monkeypatch.setattr(library, "levels", lambda cell: dict(declared))
    with pytest.raises(levels.LevelError) as error:
        levels.cell_ports(cell("cml_buf_1"))
    print(declared, "->", error.value)
    assert message in str(error.value)


def test_a_cell_without_a_level_fails_the_block(monkeypatch):
    declared = {"cml_buf_1": {"A": "L1"}}
    real = library.levels
    monkeypatch.setattr(library, "levels", lambda cell: declared.get(cell.name) or real(cell))
    lines, passed = checked(BLOCK)
    assert not passed
    assert [line.split("  fail: ")[1] for line in failing(lines)] == ["signal pin Y of cml_buf_1 has no level in cells/cml_buf_1/cml_buf_1.py LEVELS"]


def test_a_generator_without_levels_fails(monkeypatch):
    monkeypatch.setattr(library, "generator", lambda cell: types.SimpleNamespace(CELLS={cell.name: None}))
    with pytest.raises(library.LibraryError, match="gives no levels of cml_buf_1"):
        library.levels(cell("cml_buf_1"))


# LEF files the check cannot read
UNREADABLE_LEF = {
    "no_direction.lef": "no_direction.lef: pin A has no DIRECTION or no USE",
    "absent.lef": "cannot read",
}


@pytest.mark.parametrize("case", list(UNREADABLE_LEF))
def test_an_unreadable_lef_fails(case):
    message = UNREADABLE_LEF[case]
    with pytest.raises(levels.LevelError) as error:
        levels.read_lef(CASES / case)
    print(case, "->", error.value)
    assert message in str(error.value)


# Every cell of the library
def test_every_signal_pin_of_the_library_has_a_level():
    count = 0
    for each in library.read():
        ports = levels.cell_ports(each)
        signals = {name: port.level for name, port in ports.items() if port.kind == "signal"}
        print(each.name, signals or "no signal pin")
        assert all(level in levels.KNOWN for level in signals.values())
        count += len(signals)
    assert count == 2 + 4 + 6 + 6


def drawn_level(pin):
    """Return the level of the template track that a pin's Metal3 rectangle lies on, or None."""
    (layer, (_, bottom, _, top)), = pin.shapes
    polarity = 1 if pin.name.endswith("_N") else 0
    for level, centres in template.PAIRS.values():
        on_track = abs((bottom + top) / 2 - centres[polarity]) < 1e-6 and abs(top - bottom - template.TRACK_WIDTH) < 1e-6
        if layer == template.TRACK_LAYER and on_track:
            return level
    return None


def differences(each):
    """Return the signal pins of a cell whose declared level differs from the track they are drawn on."""
    macro = levels.read_lef(each.lef)
    found = []
    for name, port in levels.cell_ports(each, macro).items():
        if port.kind == "signal":
            drawn = drawn_level(macro.pins[name])
            print(f"{each.name} {name}: declared {port.level}, drawn on an {drawn} track")
            if drawn != port.level:
                found.append(name)
    return found


def test_each_declared_level_is_the_drawn_track():
    for each in library.read():
        assert differences(each) == []


def test_a_level_unlike_the_drawn_track_is_found(monkeypatch):
    monkeypatch.setattr(library, "levels", lambda cell: {"D": "L1", "CK": "L1", "Q": "L1"})
    assert differences(cell("cml_latch_1")) == ["CK", "CK_N"]
