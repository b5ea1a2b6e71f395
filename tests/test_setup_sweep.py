"""Setup of cml_latch_1 by a sweep."""

import re

import pytest

from cml_slices import characterise, liberty_file, spice, verilog

from conftest import ROOT

LIBERTY = ROOT / "lib" / "cml_slices_typ.lib"
EXTRACTED = ROOT / "build" / "extracted"

# The point of the table that is checked: both slews 5 ps, D rising, CK falling
SLEW = 5e-12
RAMP = SLEW / 0.6
COPIES = 13
DATA_AT = 300e-12
STOP = 550e-12


def stated_setup():
    """Return the setup of D rising against CK falling at both slews 5 ps, from the committed typ Liberty."""
    cell = verilog.cell_of(liberty_file.read(LIBERTY), "cml_latch_1")
    pin = verilog.pins_of(cell)["D"]
    timing = next(timing for timing in verilog.groups(pin, "timing")
                  if verilog.text_of(timing["related_pin"]) == "CK" and str(timing["timing_type"]) == "setup_falling")
    return float(verilog.table(timing, "rise_constraint")[0, 0]) * 1e-12


def ramp(name, node, start, end, at):
    """Return a PWL source that moves from start to end, crossing half way at `at`."""
    return f"{name} {node} 0 pwl(0 {start} {at - RAMP / 2:.6e} {start} {at + RAMP / 2:.6e} {end})"


def test_setup_agrees_with_a_sweep_of_the_gap(tmp_path, ngspice):
    # The sweep holds one copy a gap, each closing CK a little later after D rises, and finds by
    # interpolation where the later of the Q and Q_N delays has grown by 10 % over the copy with
    # the longest gap. ngspice's meas reads the waves, not the characteriser's code.
    stated = stated_setup()
    gaps = [stated * (-0.5 + 3.0 * k / (COPIES - 1)) for k in range(COPIES)] + [100e-12]
    corner = spice.corners()["typ"]
    vdd = corner["vdd"]
    lines = ["cml_latch_1 setup sweep", spice.header(corner).rstrip(),
             f".include {EXTRACTED / 'cml_bias.spice'}", f".include {EXTRACTED / 'cml_latch_1.spice'}"]
    ports = re.search(r"^\.subckt cml_latch_1 (.*)$", (EXTRACTED / "cml_latch_1.spice").read_text(), re.M | re.I)[1].split()
    for k, gap in enumerate(gaps):
        nodes = {"D": f"d{k}", "D_N": f"dn{k}", "CK": f"c{k}", "CK_N": f"cn{k}", "Q": f"q{k}", "Q_N": f"qn{k}",
                 "VCC": f"s{k}", "VEE": "0", "VB": f"b{k}"}
        lines += [f"vs{k} s{k} 0 {vdd}", f"vb{k} sb{k} 0 {vdd}", f"xb{k} sb{k} 0 b{k} cml_bias",
                  f"x{k} {' '.join(nodes[port] for port in ports)} cml_latch_1",
                  ramp(f"vd{k}", f"d{k}", vdd - 0.3, vdd, DATA_AT), ramp(f"vdn{k}", f"dn{k}", vdd, vdd - 0.3, DATA_AT),
                  ramp(f"vc{k}", f"c{k}", vdd - 0.85, vdd - 1.15, DATA_AT + gap), ramp(f"vcn{k}", f"cn{k}", vdd - 1.15, vdd - 0.85, DATA_AT + gap),
                  f"cq{k} q{k} 0 10f", f"cqn{k} qn{k} 0 10f", f".nodeset v(b{k})=1.45"]
    lines += [".control", f"tran 0.5p {STOP:.3e} 0 0.5p"]
    for k in range(len(gaps)):
        # Q rises and Q_N falls; the later of the two crossings times the copy.
        lines += [f"meas tran low{k} find v(q{k}) at={DATA_AT - 20e-12:.4e}", f"meas tran high{k} find v(q{k}) at={STOP:.4e}",
                  f"meas tran nhigh{k} find v(qn{k}) at={DATA_AT - 20e-12:.4e}", f"meas tran nlow{k} find v(qn{k}) at={STOP:.4e}",
                  f"let moved{k} = high{k} - low{k}", f"if nhigh{k} - nlow{k} < moved{k}", f"  let moved{k} = nhigh{k} - nlow{k}", "end",
                  f"print moved{k}", f"if moved{k} > 0.15",
                  f"  let mid{k} = (low{k} + high{k}) / 2", f"  meas tran cross{k} when v(q{k})=$&mid{k} rise=1",
                  f"  let nmid{k} = (nlow{k} + nhigh{k}) / 2", f"  meas tran ncross{k} when v(qn{k})=$&nmid{k} fall=1",
                  f"  let later{k} = cross{k}", f"  if ncross{k} > cross{k}", f"    let later{k} = ncross{k}", "  end",
                  f"  let delay{k} = later{k} - {DATA_AT:.4e}", f"  print delay{k}", "end"]
    lines += ["quit", ".endc", ".end"]
    figures = spice.figures(spice.simulate("\n".join(lines) + "\n", tmp_path))

    # Interpolate the gap at which the delay is 10 % over the far copy's
    far = figures[f"delay{len(gaps) - 1}"]
    limit = (1 + characterise.PUSH_OUT) * far
    found = None
    for k in range(COPIES - 1, 0, -1):
        late, early = figures.get(f"delay{k}"), figures.get(f"delay{k - 1}")
        stored = figures[f"moved{k - 1}"] > 0.15
        if late is not None and late <= limit and (early is None or early > limit or not stored):
            if early is None or not stored:
                found = gaps[k]
            else:
                found = gaps[k - 1] + (gaps[k] - gaps[k - 1]) * (early - limit) / (early - late)
            break
    print(f"stated setup {stated * 1e12:.3f} ps; far delay {far * 1e12:.3f} ps; sweep gives {found and found * 1e12:.3f} ps")
    assert found is not None, "no gap of the sweep crosses the 10 % push-out"
    assert found == pytest.approx(stated, abs=max(1e-12, 0.2 * abs(stated)))
