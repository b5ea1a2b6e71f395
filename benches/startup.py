"""Start-up bench generator."""

import sys
from pathlib import Path

import vce

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make benches"
DECK = ROOT / "benches" / "startup.sp"

# Cases: ramp name, ramp time, tail count
CASES = [("fast1", "1n", 1), ("fast64", "1n", 64), ("slow1", "1u", 1), ("slow64", "1u", 64)]

# Transients: the 1 ns ramps in steps of at most 20 ps, because steps of up to 1 ns stalled in QH
# at the slow corner; the 1 us ramps in steps of at most 1 ns.
FAST = ("tran 1p 25n 0 20p", "1n", "21n", "25n")
SLOW = ("tran 10p 1.03u 0 1n", "1u", "1.02u", "1.03u")


def netlist():
    """Return the case lines: each case has its own supply, cml_bias and tails, with A high."""
    lines = []
    for name, ramp, tails in CASES:
        lines += [
            f"* {ramp} ramp, {tails} tail{'s' if tails > 1 else ''}",
            f"v{name} {name}_vcc 0 dc {{vdd}} pwl(0 0 {ramp} {{vdd}})",
            f"x{name}_bias {name}_vcc 0 {name}_vb cml_bias",
            f"v{name}_high {name}_vcc {name}_in 0",
            f"e{name}_low {name}_in_n 0 {name}_vcc 0 {{1 - 0.3 / vdd}}",
            f"x{name}_tail {name}_in {name}_in_n {name}_y {name}_y_n {name}_vcc 0 {name}_vb cml_buf_1",
        ]
        if tails > 1:
            lines.append(f"x{name}_more {name}_in {name}_in_n {name}_vcc {name}_vb tails63")
        lines.append("")
    return lines


def stress(subcircuits, cases):
    """Return the control lines that take the largest Vce and forward Vbc of every HBT of some cases."""
    _, instances = vce.parse_netlist("\n".join(netlist()), "startup cases")
    chosen = [instance for instance in instances if instance.name.lower()[1:].split("_")[0] in cases]
    devices = vce.collect(subcircuits, chosen)
    if not devices:
        raise vce.NetlistError(f"the start-up cases {cases} hold no npn13G2")
    return vce.measure(devices), len(devices)


def control(subcircuits):
    """Return the deck's control section."""
    lines = [".control", "* Final VB at full supply", "op"]
    for name, _, _ in CASES:
        lines.append(f"let final_{name} = v({name}_vb)")
    lines += ["let supply = v(fast1_vcc)", 'set supply_volts = "$&supply"', "set final = $curplot", ""]

    # One transient for each ramp: stress over the ramp, VB after it
    for (step, ramp, settled, stop), group in ((FAST, ("fast1", "fast64")), (SLOW, ("slow1", "slow64"))):
        lines.append(f"* Ramps of {ramp}")
        if group[0].startswith("slow"):
            lines.append("* The 1 ns sources ramp as slowly here, and nothing reads them.")
            lines += [f"alter @v{name}[pwl] = [ 0 0 1u $supply_volts ]" for name in ("fast1", "fast64")]
        lines += [step, "* VB after the ramp"]
        for name in group:
            lines += [
                f"meas tran vb_{name} find v({name}_vb) at={settled}",
                f"let distance_{name} = 1000 * abs(v({name}_vb) - {{$final}}.final_{name})",
                f"meas tran far_{name} max distance_{name} from={ramp} to={stop}",
                f"let error_{name} = 100 * abs(vb_{name} / {{$final}}.final_{name} - 1)",
                f'echo "* {name}: VB {{$&vb_{name}}} V at {settled}, $&error_{name} % off its final value; '
                f'at most $&far_{name} mV off it once VCC is full"',
                f'set error_{name} = "$&error_{name}"',
                f'set far_{name} = "$&far_{name}"',
            ]
        measured, count = stress(subcircuits, group)
        lines.append(f"* Stress of the {count} npn13G2 of these cases")
        lines += [line.replace("vce_max_v", f"vce_{group[0][:4]}").replace("vbc_max_v", f"vbc_{group[0][:4]}")
                  for line in measured if not line.startswith('echo "vce_max_v') and not line.startswith('echo "vbc_max_v')]
        lines += [f'set vce_{group[0][:4]} = "$&vce_{group[0][:4]}"', f'set vbc_{group[0][:4]} = "$&vbc_{group[0][:4]}"', ""]

    # Figures: the worst case of each
    lines += [
        "* Figures",
        "* Vectors of the first transient are out of reach here, so the figures come from variables.",
        "* VB error 20 ns past the ramp",
        "compose errors values $error_fast1 $error_fast64 $error_slow1 $error_slow64",
        "let worst = vecmax(errors)",
        'echo "vb_error_pct = $&worst"',
        "* VB distance once VCC is full",
        "compose distances values $far_fast1 $far_fast64 $far_slow1 $far_slow64",
        "let farthest = vecmax(distances)",
        'echo "vb_distance_mv = $&farthest"',
        "* Largest Vce over both ramps",
        "compose stresses values $vce_fast $vce_slow",
        "let vce_max_v = vecmax(stresses)",
        "compose forward values $vbc_fast $vbc_slow",
        "let vbc_max_v = vecmax(forward)",
        'echo "* largest Vce over the 1 ns ramps $vce_fast V, over the 1 us ramps $vce_slow V"',
        'echo "* largest forward Vbc over the ramps $&vbc_max_v V; no row holds it, because its 0.4 V limit guards switching speed and nothing switches while VCC ramps"',
        'echo "vce_max_v = $&vce_max_v"',
        ".endc",
        ".end",
    ]
    return lines


def deck(subcircuits=None):
    """Return the text of benches/startup.sp."""
    subcircuits = subcircuits if subcircuits is not None else vce.read_cells()
    head = [
        "startup bench: supply ramps",
        f"* Generated by {COMMAND} (benches/startup.py) from the cells' schematics; edit the generator, not this file.",
        "",
        "* Gear integration",
        "* With the trapezoidal rule, ngspice stalled in the beta helper during the 1 ns ramp.",
        ".option method=gear",
        "",
    ]
    body = netlist() + [".include tails63.inc", ""]
    return "\n".join(head + body + control(subcircuits)) + "\n"


def main():
    """Write benches/startup.sp."""
    text = deck()
    DECK.write_text(text)
    print(f"wrote {DECK.relative_to(ROOT)}: {text.count('let vce_now')} npn13G2 measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
