"""Vce bench generator."""

import importlib.util
import re
import subprocess

import pytest

from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases"
vce = load_script(ROOT / "benches" / "vce.py")


def read_case(*names):
    """Return the subcircuits of some case files."""
    subcircuits = {}
    for name in names:
        found, _ = vce.parse_netlist((CASES / name).read_text(), name)
        subcircuits.update(found)
    return subcircuits


def devices_of(subcircuits, line):
    """Return the HBTs below one top-level instance line."""
    _, top = vce.parse_netlist(line, "top")
    return [(d.path, d.collector, d.base, d.emitter) for d in vce.collect(subcircuits, top)]


# Parser
def test_npn13g2_line():
    subcircuits = read_case("vce_hbt.spice")
    found = devices_of(subcircuits, "xdut out vcc 0 vb case_tail")
    print("devices", found)
    assert found == [
        ("xdut.xqd", "out", "out", "xdut.t"),
        ("xdut.xqt", "xdut.t", "vb", "xdut.s"),
    ]
    assert subcircuits["case_tail"].instances[2].params == {"nx": "1"}


def test_continuation_line():
    subcircuits = read_case("vce_continuation.spice")
    hbt = subcircuits["case_split"].instances[1]
    print("continued instance", hbt)
    assert hbt.nodes == ["Y", "A", "E", "VEE"]
    assert hbt.params == {"nx": "2"}
    assert subcircuits["case_split"].instances[0].params == {"w": "1u", "l": "0.9u"}
    assert devices_of(subcircuits, "x1 in y vcc gnd case_split") == [("x1.xq1", "y", "in", "x1.e")]


def test_cell_with_no_hbt():
    subcircuits = read_case("vce_no_hbt.spice")
    print("subcircuits", list(subcircuits))
    assert not vce.has_hbt(subcircuits, "case_term")
    assert devices_of(subcircuits, "xterm p p_n vcc 0 case_term") == []


def test_nested_cell():
    subcircuits = read_case("vce_hbt.spice", "vce_nested.spice")
    found = devices_of(subcircuits, "xdut y y_n vcc 0 vb case_pair")
    print("devices", found)
    assert ("xdut.xb.xqt", "xdut.xb.t", "vb", "xdut.xb.s") in found
    assert ("xdut.xa.xqd", "y", "y", "xdut.xa.t") in found
    assert len(found) == 4


def test_garbled_instance_fails():
    with pytest.raises(vce.NetlistError, match="C B E SUB"):
        read_case("vce_garbled.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt c A\nXQ1 A A 0 0 npn13G2 Nx=\n.ends c", "garbled parameter"),
    (".subckt c A\nXQ1\n.ends c", "no nodes"),
    (".subckt c A\nXQ1 A A 0 0 npn13G2 Nx=1", "no .ends"),
    ("+ A 0\n", "continuation"),
])
def test_broken_netlist_fails(text, message):
    print("expecting", message)
    with pytest.raises(vce.NetlistError, match=message):
        vce.parse_netlist(text, "case")


def test_port_count_mismatch_fails():
    subcircuits = read_case("vce_hbt.spice")
    with pytest.raises(vce.NetlistError, match="ports"):
        devices_of(subcircuits, "xdut out vcc 0 case_tail")


# Measurement
def run_measure(devices, folder, ngspice):
    """Run the generated control lines on ideal sources and return the echoed lines."""
    deck = folder / "measure.sp"
    deck.write_text("\n".join([
        "vce measure case",
        "v1 c1 0 pwl(0 1.0 1n 1.40 2n 1.0)",
        "v2 c2 0 pwl(0 1.0 1n 1.45 2n 1.0)",
        "v3 b1 0 pwl(0 0.8 1n 1.50 2n 0.8)",
        "v4 b2 0 pwl(0 0.8 1n 1.50 2n 0.8)",
        ".control",
        "tran 10p 2n",
        *vce.measure(devices),
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run([ngspice, "-b", str(deck)], text=True, cwd=folder,
                            capture_output=True, timeout=60, check=True)
    return result.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_largest_device_wins(ngspice, order, tmp_path):
    # xb has the larger Vce (1.45 V), xa the larger forward Vbc (0.10 V)
    devices = [
        vce.Device("xa.xq1", "c1", "b1", "0"),
        vce.Device("xb.xq1", "c2", "b2", "0"),
    ][::order]
    output = run_measure(devices, tmp_path, ngspice)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    print(figures, re.findall(r"^\* worst.*$", output, re.M))
    assert float(figures["vce_max_v"]) == pytest.approx(1.45, abs=1e-3)
    assert float(figures["vbc_max_v"]) == pytest.approx(0.10, abs=1e-3)
    assert "* worst vce: xb.xq1" in output
    assert "* worst vbc: xa.xq1" in output


# Committed deck
def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "vce.sp").read_text()
    print("committed deck", len(committed.splitlines()), "lines")
    assert committed == vce.deck(), "run make benches"


# Unloaded copy
def test_unloaded_copy_drops_the_load_and_renames_nets():
    text = vce.unloaded("cml_buf_1", (CASES / "vce" / "loaded.sp").read_text())
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* cml_buf_1 unloaded")
    assert lines[1:] == [
        "vcase_p_open vcc case_a_open pulse(0 0.3 0 15p 15p 35p 100p)",
        "vcase_n_open vcc case_a_n_open pulse(0.3 0 0 15p 15p 35p 100p)",
        "xcase_drive_open case_a_open case_a_n_open case_d_open case_d_n_open vcc 0 vb cml_buf_1",
        "xcase_dut_open case_d_open case_d_n_open case_y_open case_y_n_open vcc 0 vb cml_buf_1",
    ]


def test_unloaded_copy_of_a_line_it_cannot_read_fails():
    with pytest.raises(vce.NetlistError, match="cannot rename"):
        vce.unloaded("cml_buf_1", (CASES / "vce" / "diode_load.sp").read_text())


def test_unloaded_copy_without_the_cell_under_test_fails():
    with pytest.raises(vce.NetlistError, match="one instance named x..._dut"):
        vce.unloaded("cml_buf_1", (CASES / "vce" / "no_dut_line.sp").read_text())


def test_deck_holds_each_cell_loaded_and_unloaded():
    text = vce.deck()
    for name in vce.fixtures():
        tests = re.findall(rf"^(x\w+_dut\w*) .* {name}$", text, re.M)
        print(name, tests)
        assert len(tests) == 2 and tests[1] == tests[0] + vce.UNLOADED


# Bias cases
def measured(text):
    """Return the paths of the HBTs that a deck's control lines measure."""
    return set(re.findall(r"^\* (\S+): C ", text, re.M))


def hbt_names(subcircuits, cell):
    """Return the instance names of the npn13G2 directly in one cell."""
    return [i.name.lower() for i in subcircuits[cell].instances if i.model.lower() == vce.HBT]


def test_deck_holds_both_bias_cases():
    text = vce.deck()
    lines = text.splitlines()
    cases = [line for line in lines if re.match(r"^x\S+ .* cml_bias$", line)]
    print("bias slices", cases)
    assert "xbias vcc 0 vb cml_bias" in lines
    assert "xbias_tail1 vcc 0 vb_tail1 cml_bias" in lines
    assert "xbias_tail64 vcc 0 vb_tail64 cml_bias" in lines
    assert "xtail1 vcc tail1_a_n tail1_y tail1_y_n vcc 0 vb_tail1 cml_buf_1" in lines
    assert "xtail64 vcc tail64_a_n tail64_y tail64_y_n vcc 0 vb_tail64 cml_buf_1" in lines
    assert "xtail64_more vcc tail64_a_n vcc vb_tail64 tails63" in lines
    assert ".include tails63.inc" in lines
    assert "vtail1_n vcc tail1_a_n 0.3" in lines and "vtail64_n vcc tail64_a_n 0.3" in lines


def test_deck_starts_vb_with_no_nodeset():
    lines = vce.deck().splitlines()
    print([line for line in lines if line.startswith(".")])
    assert not [line for line in lines if line.startswith(".nodeset")]
    assert any(line.endswith(" tails63") for line in vce.bias_cases())


def test_deck_measures_both_biases_and_the_multiplied_tail():
    subcircuits = vce.read_cells()
    found = measured(vce.deck())
    bias = hbt_names(subcircuits, "cml_bias")
    buffer = hbt_names(subcircuits, "cml_buf_1")
    print("cml_bias HBTs", bias, "cml_buf_1 HBTs", buffer)
    assert bias and buffer
    # The multiplied tail's copy sits at the real tail's nodes, so only the real one is measured.
    for prefix, names in (("xbias_tail1", bias), ("xbias_tail64", bias), ("xbias", bias),
                          ("xtail1", buffer), ("xtail64", buffer)):
        missing = [f"{prefix}.{name}" for name in names if f"{prefix}.{name}" not in found]
        assert not missing, missing


def test_header_counts_each_measured_hbt_once():
    text = vce.deck()
    count = int(re.search(r"^\* (\d+) npn13G2 in \d+ top-level instances\.$", text, re.M).group(1))
    print("header", count, "measured", text.count("let vce_now"))
    assert count == text.count("let vce_now") == len(measured(text))


def test_good_bias_case_is_measured():
    cases = (CASES / "vce" / "bias_good.sp").read_text().splitlines()
    found = measured(vce.deck(cases=cases))
    print(sorted(name for name in found if "case" in name))
    assert "xcase_more.xqt" in found and "xbias_case.xqa" in found


@pytest.mark.parametrize("name, message", [
    ("bias_empty_multiplier.sp", "garbled parameter"),
    ("bias_word_multiplier.sp", "multiplier 'sixty-three'"),
    ("bias_zero_multiplier.sp", "multiplier '0'"),
    ("bias_split_multiplier.sp", "after a parameter"),
])
def test_garbled_multiplier_fails(name, message):
    cases = (CASES / "vce" / name).read_text().splitlines()
    print("expecting", message, "from", name)
    with pytest.raises(vce.NetlistError, match=message):
        vce.deck(cases=cases)


@pytest.mark.parametrize("tails", [0, -1, 1.5, 2, 63])
def test_bias_case_of_another_count_fails(tails):
    print("tails", tails)
    with pytest.raises(vce.NetlistError, match="1 or 64 unit tails"):
        vce.bias_case(tails)


def test_bias_case_naming_no_cell_fails():
    cases = ["xbias_case vcc 0 vb_case cml_bias", "xcase vcc a y y_n vcc 0 vb_case cml_nothing"]
    with pytest.raises(vce.NetlistError, match="names no cell"):
        vce.deck(cases=cases)


# Multiplied tail study
def load_study():
    """Import the study's script under a name of its own."""
    path = ROOT / "studies" / "multiplied_tail" / "run.py"
    spec = importlib.util.spec_from_file_location("multiplied_tail_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, within", [(0.99e-3, True), (1.01e-3, False)])
def test_study_limit(sign, step, within):
    # The multiplied case above the real one, then below it
    real = {"vb_v": 1.4}
    multiplied = {"vb_v": 1.4 + sign * step}
    difference, passed = study.compare(real, multiplied)
    print(f"difference {difference:.3f} mV, within {passed}")
    assert passed is within
    assert difference == pytest.approx(sign * step * 1e3)


@pytest.mark.parametrize("real, multiplied", [
    ({}, {"vb_v": 1.4}),
    ({"vb_v": 1.4}, {}),
    ({"vb_v": 1.4}, {"vb_v": float("nan")}),
    ({"more_ua": 61.0}, {"vb_v": 1.4}),
])
def test_study_missing_figure_fails(real, multiplied):
    print("real", real, "multiplied", multiplied)
    with pytest.raises(study.StudyError, match="no vb_v"):
        study.compare(real, multiplied)


def test_study_failed_run_fails_its_row():
    results = {(corner, temperature, case): {"vb_v": 1.4}
               for corner in study.CORNERS for temperature in study.TEMPERATURES for case in study.CASES}
    results[("slow", 125, "multiplied")] = {"error": "ngspice exited 1"}
    table = study.rows(results)
    failed = [(row["corner"], row["temperature"]) for row in table if not row["passed"]]
    print("failed rows", failed)
    assert failed == [("slow", 125)]
    assert "ngspice exited 1" in study.report(table)
