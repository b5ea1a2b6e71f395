"""Follower sink headroom study."""

import sys
from pathlib import Path

from cml_slices import spice

ROOT = Path(__file__).resolve().parents[2]

POINTS = (("typ", 3.135, -40), ("slow", 3.135, -40), ("fast", 3.135, -40), ("typ", 3.465, 125), ("slow", 3.465, 125), ("fast", 3.465, 125))


def main():
    """Run the deck at the cold and hot extremes and print its figures."""
    corners = spice.corners()
    deck = ROOT / "studies" / "follower_sink" / "follower_sink.sp"
    schematic = ROOT / "cells" / "cml_bias" / "cml_bias.spice"
    for corner, vdd, temp in POINTS:
        print(f"running {corner} at {vdd} V and {temp} C", flush=True)
        text = spice.compose(deck, corners[corner], [schematic], vdd=vdd, temp=temp)
        found = spice.run(text, ROOT / "build" / "studies" / "follower_sink" / f"{corner}_{vdd}_{temp}")
        print("  " + ", ".join(f"{name} = {value:.3f}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
