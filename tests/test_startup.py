"""Start-up bench."""

import re
import shutil

import pytest

from conftest import ROOT, load_script
from cml_slices import spice

# Load vce first: startup imports it as a sibling module
vce = load_script(ROOT / "benches" / "vce.py")
startup = load_script(ROOT / "benches" / "startup.py")

BIAS = ROOT / "cells" / "cml_bias" / "cml_bias.spice"
BUFFER = ROOT / "cells" / "cml_buf_1" / "cml_buf_1.spice"
RUNS = ROOT / "build" / "tests" / "startup"


def hbts(cell):
    """Return the npn13G2 count of one schematic."""
    subcircuits = vce.read_cells()
    return sum(1 for instance in subcircuits[cell].instances if instance.model.lower() == vce.HBT)


# Generated deck
def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "startup.sp").read_text()
    print("benches/startup.sp:", committed.count("let vce_now"), "npn13G2 measured")
    assert committed == startup.deck()


def test_every_hbt_of_both_ramps_is_measured():
    # Each case holds one cml_bias and one real cml_buf_1; tails63 sits at the real tail's nodes.
    text = startup.deck()
    measured = set(re.findall(r"^\* (\S+): C ", text, re.M))
    expected = len(startup.CASES) * (hbts("cml_bias") + hbts("cml_buf_1"))
    print(f"{len(measured)} measured, {expected} expected")
    assert len(measured) == expected
    for name, _, _ in startup.CASES:
        assert f"x{name}_bias.xqa" in measured and f"x{name}_tail.xqt" in measured


def test_each_ramp_takes_its_own_worst():
    # The 1 ns cases are judged in the first transient, the 1 us cases in the second.
    text = startup.deck()
    first, second = text.split("tran 10p 1.03u")
    assert "xslow1_bias" not in first.split(".control")[1] and "xfast1_bias" not in second
    assert 'set vce_fast = "$&vce_fast"' in first and 'set vce_slow = "$&vce_slow"' in second


def test_cases_with_no_hbt_fail():
    with pytest.raises(vce.NetlistError, match="hold no npn13G2"):
        startup.stress({}, ("fast1",))


def test_unknown_case_fails():
    with pytest.raises(vce.NetlistError, match="hold no npn13G2"):
        startup.stress(vce.read_cells(), ("none1",))


# A run on the schematics at typ
@pytest.fixture(scope="module")
def run(ngspice):
    folder = RUNS / "typ"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "tails63.inc", folder)
    bench = folder / "startup.sp"
    bench.write_text(startup.deck())
    log = spice.simulate(spice.compose(bench, spice.corners()["typ"], [BIAS, BUFFER]), folder / "run")
    return log, spice.figures(log)


def test_run_gives_every_figure(run):
    _, figures = run
    print("figures", figures)
    for name in ("vb_error_pct", "vb_distance_mv", "vce_max_v"):
        assert name in figures


def test_stress_is_at_least_the_operating_point(run, ngspice):
    # The largest Vce over the ramps must reach at least each HBT's Vce at the final operating point.
    log, figures = run
    folder = RUNS / "typ_op"
    deck = "\n".join([
        "start-up bench operating point",
        "vcc vcc 0 {vdd}", "xbias vcc 0 vb cml_bias", "vhigh vcc in 0", "vlow vcc in_n 0.3",
        "xtail in in_n y y_n vcc 0 vb cml_buf_1",
        ".control", "op",
        "let worst = vecmax(v(xbias.cc))",
        "if v(xbias.hc) - v(vb) > worst", "  let worst = v(xbias.hc) - v(vb)", "end",
        "if v(xtail.t) - v(xtail.s) > worst", "  let worst = v(xtail.t) - v(xtail.s)", "end",
        'echo "op_vce_v = $&worst"', ".endc", ".end"]) + "\n"
    bench = folder / "op.sp"
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_text(deck)
    operating = spice.run(spice.compose(bench, spice.corners()["typ"], [BIAS, BUFFER]), folder / "run")
    print(f"largest Vce over the ramps {figures['vce_max_v']:.4f} V, at the operating point {operating['op_vce_v']:.4f} V")
    assert figures["vce_max_v"] >= operating["op_vce_v"] - 1e-3
    assert figures["vce_max_v"] < 1.6
