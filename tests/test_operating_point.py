"""Operating-point start study."""

import importlib.util
import math
import shutil

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "operating_point"

# Load the study under a name of its own: other scripts are called run.py too.
SPEC = importlib.util.spec_from_file_location("operating_point_run", ROOT / "studies" / "operating_point" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def read(name):
    """Read one case log."""
    found = study.read_log((CASES / name).read_text())
    print(name, "->", found.method, "converged" if found.converged else "failed")
    return found


def folder_with(tmp_path, log, cpu=None):
    """Return a run folder holding a case log and, if given, a case run.cpu."""
    shutil.copy(CASES / log, tmp_path / "run.log")
    if cpu:
        shutil.copy(CASES / cpu, tmp_path / "run.cpu")
    return tmp_path


# The case logs are ngspice-45's own output with most model warnings and node-table rows left out.
# direct, true_gmin and midline come from this study's runs, dynamic and true_gmin_no_vb from
# characterise.py's, and source, transient_op, failed and spice3_gmin from small decks of a diode or
# of a source that runs away. no_verdict, unfinished and verdict_first are true_gmin or dynamic with
# one line taken out, the end cut off, or two lines swapped.


# Methods
@pytest.mark.parametrize("name, method", [
    ("direct_log.txt", "direct Newton"),
    ("dynamic_log.txt", "dynamic gmin stepping"),
    ("true_gmin_log.txt", "true gmin stepping"),
    ("source_log.txt", "source stepping"),
    ("transient_op_log.txt", "transient op"),
])
def test_method_of_each_log(name, method):
    found = read(name)
    assert found.method == method
    assert found.converged


def test_ladder_lines_in_the_middle_of_a_line():
    # ngspice put each verdict after part of a model warning; both still count.
    found = read("midline_log.txt")
    assert found.method == "true gmin stepping"
    assert found.converged


def test_every_method_failed():
    found = read("failed_log.txt")
    assert found.method == "transient op"
    assert not found.converged


def test_vb_of_a_converged_run(tmp_path):
    run = study.read_run(folder_with(tmp_path, "direct_log.txt", "run.cpu"))
    print("run", run)
    assert run.method == "direct Newton" and run.converged
    assert run.seconds == pytest.approx(0.243)
    assert run.vb == pytest.approx((1.366929654,) * 4)


# Logs that must fail
@pytest.mark.parametrize("name, words", [
    ("no_verdict_log.txt", "with no verdict"),
    ("unfinished_log.txt", "before ngspice finished"),
    ("garbled_log.txt", "names no circuit"),
    ("empty_log.txt", "empty"),
    ("verdict_first_log.txt", "had not started"),
    ("spice3_gmin_log.txt", "unknown operating-point line"),
])
def test_log_that_cannot_be_read(name, words):
    with pytest.raises(study.StudyError, match=words) as error:
        read(name)
    print(name, "->", error.value)


def test_converged_run_without_vb(tmp_path):
    with pytest.raises(study.StudyError, match="no VB") as error:
        study.read_run(folder_with(tmp_path, "true_gmin_no_vb_log.txt", "run.cpu"))
    print("error", error.value)


def test_missing_cpu(tmp_path):
    with pytest.raises(study.StudyError, match="missing") as error:
        study.read_run(folder_with(tmp_path, "direct_log.txt"))
    print("error", error.value)


def test_garbled_cpu(tmp_path):
    with pytest.raises(study.StudyError, match="not a number") as error:
        study.read_run(folder_with(tmp_path, "direct_log.txt", "garbled.cpu"))
    print("error", error.value)


def test_missing_log(tmp_path):
    with pytest.raises(study.StudyError, match="no run.log"):
        study.read_run(tmp_path)


# Pick
CORNERS = ("typ", "slow", "fast")


def runs(**starts):
    """Return runs by start and corner from a (converged, seconds) pair for each corner."""
    return {start: {corner: study.Run("direct Newton" if converged else "transient op", converged, seconds)
                    for corner, (converged, seconds) in zip(CORNERS, points)} for start, points in starts.items()}


def test_pick_cheaper_second():
    found = runs(a=[(True, 5.0), (True, 6.0), (True, 7.0)], b=[(True, 1.0), (True, 2.0), (True, 3.0)])
    print("pick", study.cheapest(found, CORNERS))
    assert study.cheapest(found, CORNERS) == "b"


def test_pick_cheaper_first():
    found = runs(a=[(True, 1.0), (True, 2.0), (True, 3.0)], b=[(True, 5.0), (True, 6.0), (True, 7.0)])
    print("pick", study.cheapest(found, CORNERS))
    assert study.cheapest(found, CORNERS) == "a"


def test_pick_by_total_not_by_one_corner():
    # b is cheaper at typ and slow, a in total.
    found = runs(a=[(True, 2.0), (True, 2.0), (True, 2.0)], b=[(True, 1.0), (True, 1.0), (True, 9.0)])
    assert study.cheapest(found, CORNERS) == "a"


def test_start_that_fails_at_one_corner_cannot_win():
    found = runs(a=[(True, 5.0), (True, 6.0), (True, 7.0)], b=[(True, 0.1), (False, 0.2), (True, 0.3)])
    print("pick", study.cheapest(found, CORNERS))
    assert study.cheapest(found, CORNERS) == "a"


def test_no_start_converges_everywhere():
    found = runs(a=[(False, 5.0), (True, 6.0), (True, 7.0)], b=[(True, 0.1), (True, 0.2), (False, 0.3)])
    assert study.cheapest(found, CORNERS) is None


def test_start_missing_a_corner():
    found = runs(a=[(True, 5.0), (True, 6.0), (True, 7.0)], b=[(True, 0.1), (True, 0.2)])
    with pytest.raises(study.StudyError, match="no run at fast"):
        study.cheapest(found, CORNERS)


def test_unreadable_run_cannot_win():
    found = runs(a=[(True, 5.0), (True, 6.0), (True, 7.0)], b=[(True, 0.1), (True, 0.2), (True, 0.3)])
    found["b"]["slow"] = study.Run("unreadable", False, math.nan, (), "the log is empty")
    assert study.cheapest(found, CORNERS) == "a"


# Deck edits
PORTS = ["VCC", "VEE", "VB"]


def deck_lines():
    return study.logical_lines((CASES / "deck.sp").read_text())


def test_start_taken_out_and_put_back():
    lines = deck_lines()
    nets = study.bias_nets(lines, PORTS)
    stripped, own = study.strip_start(lines, nets)
    text = "\n".join(stripped)
    print(text)
    assert nets == ["vb1", "vb2"]
    assert own.letter(nets) == "a"
    assert "rshunt" not in text and ".option method=gear" in text
    assert ".nodeset v(q)=3.0" in text and "v(vb1)" not in text
    for key, (_, shunt, nodeset) in study.STARTS.items():
        started = "\n".join(study.with_start(stripped, key, nets))
        assert (".option rshunt=1e9" in started) == shunt
        assert (".nodeset v(vb1)=1.45 v(vb2)=1.45" in started) == nodeset


def test_transient_cut_to_ten_steps():
    lines = deck_lines()
    nets = study.bias_nets(lines, PORTS)
    cut = study.cut(lines, nets, "tran")
    print("\n".join(cut))
    assert "tran 5.000e-13 5.000000e-12 0 5.000e-13" in cut
    assert "let vb_start_1 = v(vb2)[0]" in cut


def test_unparsed_nodeset_entry():
    lines = deck_lines() + [".nodeset all=1.2"]
    with pytest.raises(study.StudyError, match="unparsed"):
        study.strip_start(lines, ["vb1"])


def test_deck_without_bias():
    with pytest.raises(study.StudyError, match="no top-level cml_bias"):
        study.bias_nets(["title", "r1 a 0 1k", ".end"], PORTS)
