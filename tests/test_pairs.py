"""Routed pair lengths."""

import io
import math
from pathlib import Path

import pytest

from cml_slices import pairs, spice

CASES = Path(__file__).resolve().parent / "cases" / "pairs"


def layout(name):
    """Return the nets of one case DEF, printing each net's figures."""
    found = pairs.read_def(CASES / name)
    for net in found.nets.values():
        print(f"{name}: {net.name} {net.length / found.units:.4f} um, {net.segments} segments,"
              f" {net.vias} vias, {net.patches} patches")
    return found


def by_name(name, spef=None):
    """Return {pair: Pair} of one case DEF, with capacitances when a SPEF is named."""
    found = pairs.pair_up(layout(name))
    if spef:
        pairs.add_capacitance(found, pairs.read_spef(CASES / spef), spef)
    for line in pairs.table(found):
        print(line)
    return {pair.name: pair for pair in found}


def printed(argv):
    """Run the command, echo what it prints, and return the text and status."""
    out = io.StringIO()
    status = pairs.main([str(argument) for argument in argv], out=out)
    print(out.getvalue().rstrip())
    return out.getvalue(), status


# Wire lengths by hand
def test_two_segment_wire_with_a_via():
    print("A: ( 1000 2000 ) ( * 7500 ) Via3 ( 4200 * ) at 2000 units per um")
    net = layout("pairs.def.txt").nets["A"]

    # Add 5500 up and 3200 across, in DEF units
    assert net.segments == 2
    assert net.vias == 1
    assert net.length / 2000 == pytest.approx((5500 + 3200) / 2000, abs=1e-9)
    assert net.length / 2000 == pytest.approx(4.35, abs=1e-9)


def test_new_statements_leave_out_extensions_and_patches():
    print("A_N: 5080 up, a via, 2780 across on a NEW statement, extensions 0, 0 and 140, one RECT patch")
    net = layout("pairs.def.txt").nets["A_N"]
    assert (net.segments, net.vias, net.patches, net.statements) == (2, 1, 1, 3)
    assert net.length / 2000 == pytest.approx(3.93, abs=1e-9)


def test_virtual_point_draws_no_wire():
    print("B_N: 4000 across, a VIRTUAL jump, 2000 up after MASK 2, a via with orientation N and one more via")
    net = layout("pairs.def.txt").nets["B_N"]
    assert net.segments == 2
    assert net.vias == 2
    assert net.length / 2000 == pytest.approx(3.0, abs=1e-9)


def test_diagonal_segment():
    print("C: one 45 degree segment of 3000 by 3000 units after TAPER")
    net = layout("pairs.def.txt").nets["C"]
    assert net.length / 2000 == pytest.approx(3000 * math.sqrt(2) / 2000, abs=1e-9)


# Pairs
def test_each_pair_with_the_longer_rail():
    found = by_name("pairs.def.txt")
    assert list(found) == ["A/A_N", "B/B_N", "C/C_N"]

    # Check P longer, then N longer twice
    for name, positive, negative, longer, vias in (
        ("A/A_N", 4.35, 3.93, "P", (1, 1)),
        ("B/B_N", 2.0, 3.0, "N", (1, 2)),
        ("C/C_N", 3000 * math.sqrt(2) / 2000, 3.0, "N", (0, 0)),
    ):
        pair = found[name]
        print(f"{name}: expecting P {positive:.4f} um, N {negative:.4f} um, {longer} longer")
        assert pair.positive_um == pytest.approx(positive, abs=1e-9)
        assert pair.negative_um == pytest.approx(negative, abs=1e-9)
        assert pair.difference_um == pytest.approx(abs(positive - negative), abs=1e-9)
        assert pair.percent == pytest.approx(100 * abs(positive - negative) / max(positive, negative))
        assert pair.longer == longer
        assert (pair.positive_vias, pair.negative_vias) == vias


def test_single_nets_are_not_pairs():
    print("VB, VCC and VEE are in the case DEF and must not be listed")
    found = by_name("pairs.def.txt")
    names = {rail for pair in found.values() for rail in (pair.positive, pair.negative)}
    assert not names & {"VB", "VCC", "VEE"}


def test_equal_rails():
    pair = pairs.Pair("E", "E_N", 2.5, 2.5, 1, 1)
    print(f"equal rails: {pair.difference_um} um, {pair.percent} %, {pair.longer}")
    assert (pair.difference_um, pair.percent, pair.longer) == (0.0, 0.0, "equal")


@pytest.mark.parametrize("name, worst, longer, difference, percent, heavier, capacitance", [
    ("largest_on_p", "X/X_N", "P", 1.2, 100 * 1.2 / 5.2, "X/X_N", 0.4),
    ("largest_on_n", "Y/Y_N", "N", 1.2, 100 * 1.2 / 4.2, "Y/Y_N", 0.4),
])
def test_largest_difference_in_both_orders(name, worst, longer, difference, percent, heavier, capacitance):
    print(f"{name}: expecting {worst} largest by {difference} um, {longer} longer, {heavier} by {capacitance} fF")
    found = list(by_name(f"{name}.def.txt", f"{name}.spef.txt").values())

    # Check the longest difference
    pair = pairs.largest(found, lambda pair: pair.difference_um)
    assert pair.name == worst
    assert pair.longer == longer
    assert pair.difference_um == pytest.approx(difference, abs=1e-9)
    assert pair.percent == pytest.approx(percent)

    # Check the heaviest difference
    pair = pairs.largest(found, lambda pair: pair.difference_ff)
    assert pair.name == heavier
    assert pair.difference_ff == pytest.approx(capacitance, abs=1e-9)
    lines = pairs.summary(found)
    assert lines[0].startswith(f"Largest length difference: {worst}, {difference:.3f} um")
    assert lines[1].startswith("Largest length difference in percent: ")
    assert lines[2].startswith(f"Largest capacitance difference: {heavier}, {capacitance:.3f} fF")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_length_and_by_percent_are_named_apart(order):
    found = [pairs.Pair("X", "X_N", 10.0, 9.0, 0, 0), pairs.Pair("Y", "Y_N", 1.5, 2.0, 0, 0)][::order]
    lines = pairs.summary(found)
    print("\n".join(lines))
    assert lines[0] == "Largest length difference: X/X_N, 1.000 um, 10.0 % of the longer rail (P)."
    assert lines[1] == "Largest length difference in percent: Y/Y_N, 25.0 % of the longer rail (N), 0.500 um."


def test_first_of_equal_differences():
    found = [pairs.Pair("X", "X_N", 3.0, 2.0, 0, 0), pairs.Pair("Y", "Y_N", 2.0, 3.0, 0, 0)]
    assert pairs.largest(found, lambda pair: pair.difference_um).name == "X/X_N"
    assert pairs.largest(found[::-1], lambda pair: pair.difference_um).name == "Y/Y_N"


# Capacitance
def test_capacitance_from_a_name_map_in_pf():
    print("pairs.spef.txt: *C_UNIT 1 PF, nets by *NAME_MAP index")
    found = by_name("pairs.def.txt", "pairs.spef.txt")
    expected = {"A/A_N": (5.12, 4.82), "B/B_N": (2.0, 3.1), "C/C_N": (2.5, 3.3)}
    for name, (positive, negative) in expected.items():
        assert found[name].positive_ff == pytest.approx(positive, abs=1e-9)
        assert found[name].negative_ff == pytest.approx(negative, abs=1e-9)


def test_capacitance_by_name_in_ff():
    totals = pairs.read_spef(CASES / "largest_on_p.spef.txt")
    print(totals)
    assert totals == pytest.approx({"X": 10.4, "X_N": 10.0, "Y": 8.0, "Y_N": 8.2})


# Inputs that must fail
@pytest.mark.parametrize("name, message", [
    ("absent.def.txt", "no DEF"),
    ("garbled_point.def.txt", "'4000.5' is not a DEF integer"),
    ("garbled_short_point.def.txt", r"garbled point '\( 4000 \)'"),
    ("garbled_open_point.def.txt", "garbled point"),
    ("garbled_star.def.txt", r"'\*' in the first point"),
    ("garbled_via_first.def.txt", "does not start with a point"),
    ("garbled_rect.def.txt", "garbled patch"),
    ("garbled_skew.def.txt", "neither orthogonal nor at 45 degrees"),
    ("garbled_option.def.txt", r"\+ SUBNET is not read"),
    ("garbled_no_layer.def.txt", "wiring statement with no layer"),
    ("cut_off_net.def.txt", r"net X_N has no ';' \(file cut off\?\)"),
    ("cut_off_section.def.txt", "has no END NETS"),
    ("cut_off_design.def.txt", "has no END DESIGN"),
    ("lost_semicolon.def.txt", "net X has no ';' before line 8"),
    ("no_units.def.txt", "has no UNITS DISTANCE MICRONS"),
    ("no_nets.def.txt", "has no NETS section"),
    ("wrong_count.def.txt", "NETS says 3 nets, the section holds 2"),
])
def test_unreadable_def_fails(name, message):
    print(f"expecting {name} to fail with {message!r}")
    with pytest.raises(pairs.PairError, match=message):
        pairs.read_def(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("lonely.def.txt", "nets with no partner X/X_N: S3"),
    ("lonely_negative.def.txt", "nets with no partner X/X_N: S3_N"),
    ("unrouted.def.txt", "net X_N has no wiring"),
])
def test_unpaired_or_unrouted_net_fails(name, message):
    print(f"expecting {name} to fail with {message!r}")
    with pytest.raises(pairs.PairError, match=message):
        pairs.pair_up(layout(name))


@pytest.mark.parametrize("name, message", [
    ("absent.spef.txt", "no SPEF"),
    ("cut_off.spef.txt", r"\*D_NET Y_N has no \*END"),
    ("no_unit.spef.txt", r"has no \*C_UNIT"),
    ("garbled_total.spef.txt", "garbled total capacitance '8.4:8.5:8.6'"),
])
def test_unreadable_spef_fails(name, message):
    print(f"expecting {name} to fail with {message!r}")
    with pytest.raises(pairs.PairError, match=message):
        pairs.read_spef(CASES / name)


def test_spef_missing_a_rail_fails():
    print("missing_net.spef.txt has no *D_NET Y_N")
    with pytest.raises(pairs.PairError, match=r"missing_net.spef.txt has no \*D_NET for net Y_N"):
        by_name("largest_on_n.def.txt", "missing_net.spef.txt")


# Command
def test_command_writes_the_report(tmp_path):
    out = tmp_path / "pair_lengths.txt"
    text, status = printed([CASES / "pairs.def.txt", "--spef", CASES / "pairs.spef.txt", "--out", out])
    assert status == 0
    assert f"pairs: wrote {out}" in text

    # Check the heading, the table and the verdict
    lines = out.read_text().splitlines()
    assert "generated" in lines[0]
    assert lines[1] == f"# Command: python -m cml_slices.pairs {CASES / 'pairs.def.txt'} --spef {CASES / 'pairs.spef.txt'} --out {out}"
    rows = {line.split()[0]: line.split() for line in lines if line.startswith(("A/", "B/", "C/"))}
    assert rows["A/A_N"] == ["A/A_N", "4.350", "3.930", "0.420", "9.7", "P", "1", "1", "5.120", "4.820"]
    assert rows["B/B_N"] == ["B/B_N", "2.000", "3.000", "1.000", "33.3", "N", "1", "2", "2.000", "3.100"]
    assert lines[-3] == "Largest length difference: B/B_N, 1.000 um, 33.3 % of the longer rail (N)."
    assert lines[-2] == "Largest length difference in percent: B/B_N, 33.3 % of the longer rail (N), 1.000 um."
    assert lines[-1].startswith("Largest capacitance difference: B/B_N, 1.100 fF")


def test_command_without_spef_has_no_capacitance(tmp_path):
    out = tmp_path / "pair_lengths.txt"
    _, status = printed([CASES / "largest_on_n.def.txt", "--out", out])
    assert status == 0
    report = out.read_text()
    assert "fF" not in report
    assert "Largest length difference: Y/Y_N, 1.200 um" in report


@pytest.mark.parametrize("argv, message", [
    (["absent.def.txt"], "pairs: fail: no DEF"),
    (["garbled_skew.def.txt"], "pairs: fail: garbled_skew.def.txt:8"),
    (["lonely.def.txt"], "pairs: fail: nets with no partner"),
    (["largest_on_n.def.txt", "--spef", "missing_net.spef.txt"], "pairs: fail: missing_net.spef.txt has no *D_NET for net Y_N"),
])
def test_command_fails_and_writes_nothing(tmp_path, argv, message):
    out = tmp_path / "pair_lengths.txt"
    argv = [CASES / argv[0], *[CASES / word if word.endswith(".spef.txt") else word for word in argv[1:]], "--out", out]
    text, status = printed(argv)
    assert status == 1
    assert message in text
    assert not out.exists()


# Delay cost of a capacitance difference
def test_delay_cost_by_hand():
    print("0.69 x 300 ohm x 2 fF = 414 ohm fF = 0.414 ps; 0.69 x 301.3 ohm x 1 fF = 0.2079 ps")
    assert pairs.delay_cost_ps(2.0, 300.0) == pytest.approx(0.414, abs=1e-12)
    assert pairs.delay_cost_ps(1.0, pairs.LOAD_OHM) == pytest.approx(0.207897, abs=1e-9)
    assert pairs.delay_cost_ps(0.0, 300.0) == 0.0


@pytest.mark.parametrize("delta, load", [(-0.1, 300.0), (1.0, 0.0), (1.0, -300.0), (math.nan, 300.0), (1.0, math.inf), ("1", 300.0)])
def test_delay_cost_refuses_a_bad_value(delta, load):
    print(f"expecting {delta!r} fF at {load!r} ohm to fail")
    with pytest.raises(pairs.PairError):
        pairs.delay_cost_ps(delta, load)


def test_load_resistance_by_hand():
    # Add the body, 260 ohm per square over 0.9 um by 1.006 um, and two 35 ohm heads
    hand = 260 * 0.9 / 1.006 + 2 * 35
    print(f"rppd w=1u l=0.9u by hand {hand:.1f} ohm, LOAD_OHM {pairs.LOAD_OHM} ohm")
    assert pairs.LOAD_OHM == pytest.approx(hand, rel=0.01)


def test_load_resistance_in_ngspice(ngspice, tmp_path):
    print("simulating rppd w=1u l=0.9u at typ with 0.3 V across it")
    deck = "rppd w=1u l=0.9u: DC resistance\n" + spice.header(spice.corners()["typ"]) + "\n".join([
        "V1 a 0 dc 0.3",
        "XR a 0 0 rppd w=1u l=0.9u",
        ".control",
        "op",
        "let r = 0.3 / abs(i(V1))",
        'echo "r_ohm = $&r"',
        ".endc",
        ".end",
    ]) + "\n"
    ohm = spice.run(deck, tmp_path)["r_ohm"]
    print(f"rppd {ohm:.1f} ohm in ngspice, LOAD_OHM {pairs.LOAD_OHM} ohm")
    assert pairs.LOAD_OHM == pytest.approx(ohm, rel=0.002)


# Wire capacitance of a 0.20 um wire on Metal3 or Metal4, from the kit's technology LEF:
# width times CPERSQDIST plus both edges' EDGECAPACITANCE, in fF/um. Metal2 and Metal5
# give 0.093 and 0.089.
LEF_METAL3_FF_PER_UM = 0.20 * 1.20e-2 + 2 * 4.48e-2
LEF_METAL4_FF_PER_UM = 0.20 * 8.94e-3 + 2 * 4.50e-2


def test_block_capacitance_against_the_lef():
    # OpenRCX's capacitance of every routed pair rail of the block, against the LEF's per um.
    # The extraction adds coupling, so it reads higher; a factor of 2 either way leaves 0.8 to 1.8.
    root = Path(__file__).resolve().parents[1] / "build" / "block"
    found = pairs.pair_up(pairs.read_def(root / "final.def"))
    pairs.add_capacitance(found, pairs.read_spef(root / "final.spef"), "final.spef")
    length = sum(pair.positive_um + pair.negative_um for pair in found)
    extracted = sum(pair.positive_ff + pair.negative_ff for pair in found)
    hand = length * (LEF_METAL3_FF_PER_UM + LEF_METAL4_FF_PER_UM) / 2
    print(f"{len(found)} pairs, {length:.1f} um: OpenRCX {extracted:.1f} fF, LEF {hand:.1f} fF, ratio {extracted / hand:.2f}")
    assert 0.8 < extracted / hand < 1.8
