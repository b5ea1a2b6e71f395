"""Delay bench generator."""

import re

import pytest

from cml_slices import library, spice

from conftest import ROOT, load_script

vce = load_script(ROOT / "benches" / "vce.py")
delay = load_script(ROOT / "benches" / "delay.py")


def pwl(name, node, points):
    return f"{name} {node} 0 pwl({' '.join(f'{t}p {v}' for t, v in points)})"


def synthetic(first_rises, first_delay, second_delay, clocked=False):
    """Return a deck whose pairs cross at known times: input edges at 450 and 550 ps, outputs after them."""
    lines = ["delay measure case"]
    ups = [(0, 0.3), (449, 0.3), (451, 0.0), (549, 0.0), (551, 0.3)] if not clocked else \
        [(0, 0.3), (449, 0.3), (451, 0.0), (499, 0.0), (501, 0.3), (549, 0.3), (551, 0.0)]
    lines += [pwl("vip", "ip", [(t, 3.3 - v) for t, v in ups]), pwl("vin", "in", [(t, 3.0 + v) for t, v in ups])]
    high, low = (3.3, 3.0) if first_rises else (3.0, 3.3)
    out = [(0, low), (449 + first_delay, low), (451 + first_delay, high), (549 + second_delay, high), (551 + second_delay, low)]
    lines += [pwl("vop", "op", out), pwl("von", "on", [(t, 6.3 - v) for t, v in out])]
    lines += [".control", "tran 0.5p 700p 0 0.5p"] + delay.measures("cml_nokit_1", ["ip", "in"], ["op", "on"], clocked) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first_rises", [True, False])
def test_mismatch_takes_the_sense_of_each_edge(tmp_path, ngspice, first_rises):
    # One edge 7 ps late and the next 9 ps late, whichever output polarity comes first.
    figures = spice.run(synthetic(first_rises, 7, 9), tmp_path)
    log = (tmp_path / "run.log").read_text()
    print(next(line for line in log.splitlines() if "mismatch" in line and line.startswith("*")))
    expected = -2.0 if first_rises else 2.0
    signed = float(re.search(r"mismatch (\S+) ps", log)[1])
    assert signed == pytest.approx(expected, abs=0.05)
    assert figures["polarity_mismatch_ps"] == pytest.approx(2.0, abs=0.05)


def test_a_clocked_cell_times_from_the_rising_clock(tmp_path, ngspice):
    # The clock rises at 450 and 550 ps and falls at 500 ps. Timed from the fall, the second
    # output edge would be 59 ps late and the run would fail.
    figures = spice.run(synthetic(True, 7, 9, clocked=True), tmp_path)
    print(figures)
    assert figures["cml_nokit_1_in2"] == pytest.approx(550e-12, abs=0.1e-12)
    assert figures["polarity_mismatch_ps"] == pytest.approx(2.0, abs=0.05)


def test_an_output_past_the_longest_delay_fails(tmp_path, ngspice):
    # The second edge comes 41 ps late, past the 40 ps that the bench allows.
    (tmp_path / "run").mkdir()
    with pytest.raises(spice.SimulationError):
        spice.run(synthetic(True, 7, 41), tmp_path / "run")
    print((tmp_path / "run" / "run.log").read_text().splitlines()[-3:])


def test_each_logic_cell_is_timed_from_its_clock_or_data():
    subcircuits = vce.read_cells()
    blocks = vce.fixtures()
    cells = {cell.name: cell for cell in library.read()}
    found = {name: (inputs, clocked) for name, inputs, _, clocked in delay.pairs(blocks, subcircuits, cells)}
    print(found)
    assert found["cml_buf_1"] == (["buf_d", "buf_d_n"], False)
    assert found["cml_latch_1"] == (["lat_ck", "lat_ck_n"], True)
    assert found["cml_dff_1"] == (["dff_ck", "dff_ck_n"], True)


def test_a_fixture_with_no_cell_under_test_fails():
    subcircuits = vce.read_cells()
    blocks = {"cml_buf_1": vce.fixtures()["cml_buf_1"].replace("xbuf_dut", "xbuf_other")}
    cells = {cell.name: cell for cell in library.read()}
    with pytest.raises(vce.NetlistError, match="needs one instance named x..._dut"):
        delay.pairs(blocks, subcircuits, cells)


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "delay.sp").read_text() == delay.deck(), "run make benches"


def test_a_cell_with_no_input_pair_is_not_timed():
    # The bias slice drives VB and takes no pair, so a fixture of it gives nothing to time.
    subcircuits = vce.read_cells()
    cells = {cell.name: cell for cell in library.read()}
    found = delay.pairs({"cml_bias": "xbias_dut vcc 0 vb cml_bias\n"}, subcircuits, cells)
    print(found)
    assert found == []
