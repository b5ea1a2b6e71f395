"""Loop gain bench of cml_bias."""

import math

import numpy as np
import pytest

from conftest import ROOT, load_script
from cml_slices import spice

loop_gain = load_script(ROOT / "benches" / "loop_gain.py")
CASES = ROOT / "tests" / "cases" / "loop"
RUNS = ROOT / "build" / "tests" / "loop"
BIAS = ROOT / "cells" / "cml_bias" / "cml_bias.spice"
BUFFER = ROOT / "cells" / "cml_buf_1" / "cml_buf_1.spice"

# Driving and loaded sides of the break: a follower's 50 ohm against 1 kohm and 2 pF
SOURCE_OHMS = 50.0
LOAD_OHMS = 1e3
LOAD_FARADS = 2e-12

# Behavioural loop of tests/cases/loop/behavioural.spice: divider, gain, poles, follower, tails
DIVIDER = 0.5
AMPLIFIER = 100.0
POLES_HZ = (1e6, 1e8)
FOLLOWER_OHMS = 100.0
DIVIDER_OHMS = 2e3
TAIL_OHMS = 2e3


# Raw files like ngspice's
def raw_text(title, frequency, plots):
    """Return an ngspice ASCII raw file of complex AC plots, each a dict of vectors by name."""
    lines = []
    for plot in plots:
        names = ["frequency", *plot]
        lines += [f"Title: {title}", "Date: none", "Plotname: AC Analysis", "Flags: complex",
                  f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
        lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
        lines.append("Values:")
        for point, hertz in enumerate(frequency):
            values = [complex(hertz, 0), *(complex(plot[name][point]) for name in plot)]
            lines.append(f" {point}\t{values[0].real:.15e},{values[0].imag:.15e}")
            lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values[1:]]
            lines.append("")
    return "\n".join(lines) + "\n"


def injected(frequency, loops):
    """Return the bench's two plots for loop gains by tail count, through a driver and load of known impedance."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = SOURCE_OHMS * (1 / LOAD_OHMS + 2j * math.pi * frequency * LOAD_FARADS)
    voltage, current = {}, {}
    for tails, loop in loops.items():
        # Middlebrook: Tv = T (1 + Zs/Zl) + Zs/Zl, Ti = T (1 + Zl/Zs) + Zl/Zs
        voltage_gain = loop * (1 + ratio) + ratio
        current_gain = loop * (1 + 1 / ratio) + 1 / ratio

        # 1 V between RH's end and QH's base, and 1 A into the break
        voltage[f"v(drive{tails})"] = voltage_gain / (1 + voltage_gain)
        voltage[f"v(load{tails})"] = -1 / (1 + voltage_gain)
        current[f"i(vprobe{tails})"] = -current_gain / (1 + current_gain)
        current[f"i(vinject{tails})"] = 1 / (1 + current_gain)
    return [voltage, current]


def poles(frequency, gain, *hertz):
    """Return a loop gain of some real poles."""
    loop = gain * np.ones(len(frequency), dtype=complex)
    for pole in hertz:
        loop = loop / (1 + 1j * np.asarray(frequency) / pole)
    return loop


def two_pole(gain, first, second):
    """Return the unity-gain frequency and phase margin of a two-pole loop gain, by hand."""
    # |T| = 1: x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - G^2 = 0, with x = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def through_raw(tmp_path, loops, frequency=None):
    """Write loop gains as the bench's raw file and measure it."""
    frequency = loop_gain.frequencies() if frequency is None else frequency
    path = tmp_path / "loop.raw"
    path.write_text(raw_text("test", frequency, injected(frequency, {tails: loop(frequency) for tails, loop in loops.items()})))
    return loop_gain.measure(path)


# Margins of known loops
def test_two_pole_loop(tmp_path):
    unity, margin = two_pole(300.0, 1e6, 1.5e9)
    print(f"by hand: unity gain at {unity:.6g} Hz, phase margin {margin:.4f} degrees")
    found = through_raw(tmp_path, {tails: lambda f: poles(f, 300.0, 1e6, 1.5e9) for tails in loop_gain.TAILS})
    for tails, case in found.items():
        print(tails, "tails:", case)
        assert case["unity_hz"] == pytest.approx(unity, rel=0.005)
        assert case["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
        assert case["gain_margin_db"] is None


def test_three_pole_gain_margin(tmp_path):
    gain, pole = 4.0, 2e8
    # Each pole turns 60 degrees at sqrt(3) times its frequency, where |T| = G / 8
    crossover, gain_margin = pole * math.sqrt(3), 20 * math.log10(8 / gain)
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / pole))
    print(f"by hand: unity gain {unity:.6g} Hz, phase margin {margin:.3f}, gain margin {gain_margin:.3f} dB at {crossover:.6g} Hz")
    found = through_raw(tmp_path, {tails: lambda f: poles(f, gain, pole, pole, pole) for tails in loop_gain.TAILS})
    case = found[1]
    print("measured:", case)
    assert case["unity_hz"] == pytest.approx(unity, rel=0.005)
    assert case["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert case["gain_margin_db"] == pytest.approx(gain_margin, abs=0.02)
    assert case["crossover_hz"] == pytest.approx(crossover, rel=0.005)


@pytest.mark.parametrize("target", [45.1, 44.9])
def test_margin_at_the_limit(tmp_path, target):
    # A pole at 1 MHz and one placed so that the margin at 1 GHz is the target
    unity, first = 1e9, 1e6
    second = unity / math.tan(math.radians(180 - target - math.degrees(math.atan(unity / first))))
    gain = math.sqrt((1 + (unity / first) ** 2) * (1 + (unity / second) ** 2))
    found = through_raw(tmp_path, {tails: lambda f: poles(f, gain, first, second) for tails in loop_gain.TAILS})
    margin = found[64]["phase_margin_deg"]
    print(f"target {target} degrees, measured {margin:.4f}")
    assert margin == pytest.approx(target, abs=0.02)
    assert (margin >= 45) == (target >= 45)


def test_sign_error_fails(tmp_path):
    # A loop gain that is negative at low frequency is positive feedback
    with pytest.raises(loop_gain.LoopError, match="not negative feedback"):
        through_raw(tmp_path, {tails: lambda f: -poles(f, 300.0, 1e6, 1.5e9) for tails in loop_gain.TAILS})


# The least of the two cases
@pytest.mark.parametrize("worse", [1, 64])
def test_least_case_in_both_orders(tmp_path, worse):
    better = 65 - worse
    loops = {worse: lambda f: poles(f, 300.0, 1e6, 1.0e9), better: lambda f: poles(f, 300.0, 1e6, 2.0e9)}
    found = through_raw(tmp_path, loops)
    margins = {tails: case["phase_margin_deg"] for tails, case in found.items()}
    print("margins", margins)
    assert margins[worse] < margins[better] - 5
    assert loop_gain.least(margins) == (worse, margins[worse])
    assert loop_gain.least(dict(reversed(list(margins.items())))) == (worse, margins[worse])


def test_least_refuses_nothing_and_nan():
    with pytest.raises(loop_gain.LoopError, match="no figure"):
        loop_gain.least({})
    with pytest.raises(loop_gain.LoopError, match="not a number"):
        loop_gain.least({1: 50.0, 64: float("nan")})


# Raw files that must fail
def test_missing_raw_fails():
    with pytest.raises(loop_gain.LoopError, match="no raw file"):
        loop_gain.measure(CASES / "absent.raw")


@pytest.mark.parametrize("name, message", [
    ("garbled_short_raw.txt", "numbers where"),
    ("garbled_value_raw.txt", "not a number"),
    ("garbled_real_raw.txt", "complex"),
])
def test_garbled_raw_fails(name, message):
    with pytest.raises(loop_gain.LoopError, match=message):
        loop_gain.measure(CASES / name)


def test_no_crossing_fails():
    with pytest.raises(loop_gain.LoopError, match="no unity-gain crossing"):
        loop_gain.measure(CASES / "no_crossing_raw.txt")


def test_two_crossings_fail():
    with pytest.raises(loop_gain.LoopError, match="2 unity-gain crossings"):
        loop_gain.measure(CASES / "two_crossings_raw.txt")


def test_plots_that_are_not_the_injections_fail(tmp_path):
    frequency = loop_gain.frequencies()
    voltage, current = injected(frequency, {tails: poles(frequency, 300.0, 1e6, 1.5e9) for tails in loop_gain.TAILS})
    voltage["v(drive1)"] = voltage["v(drive1)"] * 1.01
    path = tmp_path / "loop.raw"
    path.write_text(raw_text("test", frequency, [voltage, current]))
    with pytest.raises(loop_gain.LoopError, match="1 V injection"):
        loop_gain.measure(path)


# The break
def test_break_at_the_helper_base():
    copy = loop_gain.broken_copy(loop_gain.subcircuit(BIAS.read_text(), "cml_bias"))
    print(copy)
    lines = loop_gain.logical_lines(copy)
    assert lines[1].split() == [".subckt", "cml_bias_loop", "VCC", "VEE", "VB", "XB", "loop_load"]
    helper = [line.split() for line in lines if line.split() and line.split()[0] == "XQH"]
    assert helper == [["XQH", "HC", "loop_load", "VB", "VEE", "npn13G2", "Nx=1"]]
    assert lines[-1] == ".ends cml_bias_loop"

    # Every other line of the subcircuit is kept
    original = loop_gain.subcircuit(BIAS.read_text(), "cml_bias")
    assert len(lines) == len(original) + 1


def test_break_in_a_continued_netlist():
    copy = loop_gain.broken_copy(loop_gain.subcircuit((CASES / "continued.spice").read_text(), "cml_bias"))
    print(copy)
    assert "xqh hc loop_load vb vee npn13g2 nx=1" in copy.lower()
    assert ".subckt cml_bias_loop vcc vee vb xb loop_load" in copy.lower()


@pytest.mark.parametrize("name, message", [
    ("no_helper.spice", "0 instances named XQH"),
    ("helper_base_port.spice", "base is on the port"),
    ("no_bias.spice", "no subcircuit cml_bias"),
    ("no_ends.spice", "no .ends"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(loop_gain.LoopError, match=message):
        loop_gain.broken_copy(loop_gain.subcircuit((CASES / name).read_text(), "cml_bias"))


# ngspice runs
def behavioural():
    """Return the unity-gain frequency and phase margin of each tail case of the behavioural loop, by hand."""
    expected = {}
    for tails in loop_gain.TAILS:
        load = 1 / (1 / DIVIDER_OHMS + tails / TAIL_OHMS)
        gain = DIVIDER * AMPLIFIER * load / (load + FOLLOWER_OHMS)
        expected[tails] = two_pole(gain, *POLES_HZ)
    return expected


def figures(text):
    """Return the figure and the echoed phase margins of the bench's output."""
    margins = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("* ") and "phase margin" in line and "degrees" in line:
            tails = int(words[1])
            margins[tails] = float(words[words.index("margin") + 1])
    found = spice.figures(text)
    return found, margins


def test_behavioural_loop(ngspice, capsys):
    expected = behavioural()
    for tails, (unity, margin) in expected.items():
        print(f"by hand, {tails} tails: unity gain at {unity:.6g} Hz, phase margin {margin:.3f} degrees")
    header = RUNS / "behavioural.header"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(spice.header(spice.corners()["typ"]))
    status = loop_gain.main(["--dir", str(RUNS / "behavioural"), "--header", str(header), "--netlist", str(CASES / "behavioural.spice")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    found, margins = figures(output)
    measured = loop_gain.measure(RUNS / "behavioural" / "loop" / loop_gain.RAW)
    for tails, (unity, margin) in expected.items():
        assert measured[tails]["unity_hz"] == pytest.approx(unity, rel=0.005)
        assert measured[tails]["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
        assert margins[tails] == pytest.approx(margin, abs=0.01)
    assert found["phase_margin_deg"] == pytest.approx(min(margin for _, margin in expected.values()), abs=0.05)


def test_failed_simulation_exits_nonzero(ngspice, capsys):
    # The netlist lacks cml_buf_1, so ngspice cannot build the tails
    status = loop_gain.main(["--dir", str(RUNS / "failed"), "--corner", "typ", "--netlist", str(BIAS)])
    error = capsys.readouterr().err
    print(error)
    assert status != 0
    assert "error:" in error


def test_schematic_at_typ(ngspice, capsys):
    status = loop_gain.main(["--dir", str(RUNS / "schematic_typ"), "--corner", "typ", "--netlist", str(BIAS), "--netlist", str(BUFFER)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    found, margins = figures(output)

    # Read the run's raw file again, and hold it to what the bench printed and to the plan's range
    measured = loop_gain.measure(RUNS / "schematic_typ" / "loop" / loop_gain.RAW)
    for tails, case in measured.items():
        print(tails, "tails:", case)
        assert case["phase_margin_deg"] == pytest.approx(margins[tails], abs=0.01)
        assert 0.2e9 < case["unity_hz"] < 5e9
        assert case["low_gain_db"] > 20
        assert case["gain_margin_db"] is not None and case["gain_margin_db"] > 6
    assert found["phase_margin_deg"] == pytest.approx(min(margins.values()), abs=0.01)
    assert 40 < found["phase_margin_deg"] < 80


@pytest.mark.xfail(strict=True, reason="known miss: ngspice 45 does not pass an instance's m on to the npn13G2 "
                   "inside cml_buf_1, so an m=63 buffer draws about 10 tails' current, not 63; the bench uses tails63")
def test_multiplied_tail(ngspice):
    deck = "\n".join([
        "m=63 on a cml_buf_1 instance against one buffer",
        spice.header(spice.corners()["typ"]).rstrip(),
        f".include {BIAS}",
        f".include {BUFFER}",
        "vsupply vcc 0 {vdd}",
        "xbias vcc 0 vb cml_bias",
        "vhigh vcc in 0",
        "vlow vcc in_n 0.3",
        "vone vcc vcc_one 0",
        "xone in in_n y y_n vcc_one 0 vb cml_buf_1",
        "vmore vcc vcc_more 0",
        "xmore in in_n ym ym_n vcc_more 0 vb cml_buf_1 m=63",
        ".control",
        "op",
        "let ratio = i(vmore) / i(vone)",
        'echo "ratio = $&ratio"',
        ".endc",
        ".end",
    ]) + "\n"
    ratio = spice.run(deck, RUNS / "multiplied")["ratio"]
    print(f"supply current of the m=63 instance over one buffer's: {ratio:.4f}")
    assert ratio == pytest.approx(63, rel=0.001)
