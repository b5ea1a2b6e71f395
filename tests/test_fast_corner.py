"""Cases of the fast corner, before and after the reference bias."""

import re
import shutil

import pytest

from conftest import ROOT, load_script
from cml_slices import spice

vce = load_script(ROOT / "benches" / "vce.py")

BENCH = ROOT / "benches" / "bias.sp"
BIAS = ROOT / "cells" / "cml_bias" / "cml_bias.spice"
BUFFER = ROOT / "cells" / "cml_buf_1" / "cml_buf_1.spice"
FLIP_FLOP = ROOT / "cells" / "cml_dff_1" / "cml_dff_1.spice"
RUNS = ROOT / "build" / "tests" / "fast_corner"

# The design window of the unit tail current, inside the specification's 800 to 1200 uA
TAIL_LOW, TAIL_HIGH = 850, 1150

# Forward Vbc with 20 mV to spare below the specification's 0.4 V
VBC_DESIGN = 0.38

# Cases measured on the extracted netlists of 6c17f99, with the bias that followed VCC:
# corner, supply, temperature, and the tail current with 1 and with 64 tails in uA (None: not measured)
TAIL_CASES = [
    ("fast", 3.465, -40, 1283.5, 1282.3),
    ("fast", 3.465, 125, 1238.9, 1233.1),
    ("fast", 3.135, -40, 1155.3, None),
]

# The same for cml_dff_1: corner, supply, temperature, load, and the forward Vbc in V
VBC_CASES = [
    ("fast", 3.465, -40, "unloaded", 0.405),
    ("typ", 3.465, -40, "rated", 0.396),
]


def corner(name):
    """Return a corner of the specification."""
    return spice.corners()[name]


@pytest.mark.parametrize("name, vdd, temp, one_before, many_before", TAIL_CASES)
def test_tail_current_case(ngspice, name, vdd, temp, one_before, many_before):
    deck = spice.compose(BENCH, corner(name), [BIAS, BUFFER], vdd=vdd, temp=temp)
    log = spice.simulate(deck, RUNS / f"bias_{name}_{vdd}_{temp}")
    figures = spice.figures(log)
    one = figures["tail_ua"]
    many = float(re.search(r"^\* tail current with 64 tails (\S+) uA$", log, re.M).group(1))
    print(f"{name}, {vdd} V, {temp} C: one tail {one:.1f} uA (before {one_before}), "
          f"64 tails {many:.1f} uA (before {many_before or 'not measured'}), supply change {figures['supply_change_pct']:.2f} %")
    assert re.search(r"supply current with one tail", log)
    assert TAIL_LOW <= one <= TAIL_HIGH
    assert TAIL_LOW <= many <= TAIL_HIGH


def worst_vbc(log, prefix):
    """Return the largest forward Vbc of the devices of one instance in a vce log, with the device."""
    found = [(float(vbc), device) for device, vbc in re.findall(r"^\* (\S+) vce \S+ vbc (\S+)$", log, re.M)
             if device.startswith(prefix + ".")]
    if not found:
        raise AssertionError(f"no device of {prefix} in the log")
    return max(found)


@pytest.mark.parametrize("name, vdd, temp, load, before", VBC_CASES)
def test_flip_flop_vbc_case(ngspice, name, vdd, temp, load, before):
    folder = RUNS / f"dff_{name}_{vdd}_{temp}"

    # Write the vce deck of cml_dff_1 alone, at its rated load and unloaded
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "vce_dff.sp"
    bench.write_text(vce.deck(blocks={"cml_dff_1": vce.fixtures()["cml_dff_1"]}))
    shutil.copy(ROOT / "benches" / "tails63.inc", folder)
    deck = spice.compose(bench, corner(name), [BIAS, BUFFER, FLIP_FLOP], vdd=vdd, temp=temp)
    log = spice.simulate(deck, folder)
    prefix = "xdff_dut" + (vce.UNLOADED if load == "unloaded" else "")
    vbc, device = worst_vbc(log, prefix)
    print(f"cml_dff_1 {load}, {name}, {vdd} V, {temp} C: forward Vbc {vbc:.3f} V on {device} (before {before} V)")
    assert vbc <= VBC_DESIGN
