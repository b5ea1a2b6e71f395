"""ngspice runner."""

from pathlib import Path

import pytest

from cml_slices import spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"


def test_corners_of_the_specification():
    corners = spice.corners()
    print("corners:", {name: (corner["vdd"], corner["temp"]) for name, corner in corners.items()})
    assert set(corners) == {"typ", "slow", "fast"}
    assert corners["slow"]["hbt"] == "wcs"
    assert corners["fast"]["hbt"] == "bcs" and corners["fast"]["res"] == "bcs"


def test_header_of_the_fast_corner():
    text = spice.header(spice.corners()["fast"])
    print(text)
    assert "cornerHBT.lib hbt_bcs" in text and "cornerRES.lib res_bcs" in text and "mos_ff" in text
    assert ".temp -40" in text and ".param vdd=3.465" in text


def test_header_of_the_slow_corner():
    text = spice.header(spice.corners()["slow"], vdd=3.465, temp=-40)
    print(text)
    assert "cornerHBT.lib hbt_wcs" in text and "cornerRES.lib res_wcs" in text and "mos_ss" in text
    assert ".temp -40" in text and ".param vdd=3.465" in text


@pytest.mark.parametrize("key, value", [("process", "xx"), ("hbt", "nokit"), ("res", "worst")])
def test_header_refuses_unknown_corners(key, value):
    corner = dict(spice.corners()["typ"], **{key: value})
    with pytest.raises(spice.SimulationError, match=value):
        spice.header(corner)


def test_figures_of_a_log():
    log = "Circuit: bench\ntail_ua = 1043.64\nnoise line = not a number\nload_reg_pct = 3.4e-01\n"
    assert spice.figures(log) == {"tail_ua": 1043.64, "load_reg_pct": 0.34}


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "Timestep too small; time = 1e-12", "    Simulation interrupted due to error!"])
def test_a_log_with_an_error_fails(line):
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.figures(f"tail_ua = 1000\n{line}\n")


def test_a_run_that_prints_nothing_fails(ngspice, tmp_path):
    deck = "empty bench\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="no figure"):
        spice.run(deck, tmp_path / "empty")


def test_a_run_prints_its_figures(ngspice, tmp_path):
    deck = "divider bench\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet out = v(b)\necho \"out_v = $&out\"\n.endc\n.end\n"
    found = spice.run(deck, tmp_path / "divider")
    print("divider:", found)
    assert found["out_v"] == pytest.approx(0.75)


def test_header_without_pdk_root_fails(monkeypatch):
    from cml_slices.devices import GeneratorError

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(GeneratorError, match="PDK_ROOT is not set"):
        spice.header(spice.corners()["typ"])


def test_header_carries_the_configured_options():
    text = spice.header(spice.corners()["typ"])
    print(text)
    assert ".option rshunt=1e9" in text.splitlines()


def test_no_options_give_no_line():
    assert spice.options(CASES / "no_options.toml") == ""


def test_garbled_options_fail():
    with pytest.raises(spice.SimulationError, match="not a string"):
        spice.options(CASES / "garbled_options.toml")


def test_missing_configuration_fails():
    with pytest.raises(FileNotFoundError):
        spice.options(CASES / "absent.toml")
