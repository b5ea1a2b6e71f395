"""Pattern jitter of the prbs bench."""

import os
import sys
from pathlib import Path

from cml_slices import pattern, sheet
from cml_slices.waves import MeasureError, read_raw

LAST = "s4"


def ddj(path):
    """Return the peak-to-peak jitter in ps and the mean delay in ps of the last stage in a prbs.raw."""
    vectors = read_raw(path)
    for rail in (LAST, LAST + "_n"):
        if f"v({rail})" not in vectors:
            raise MeasureError(f"{path} holds no v({rail})")
    interval = 1 / sheet.BIT_RATE
    times, _ = sheet.crossings(vectors["time"], vectors[f"v({LAST})"] - vectors[f"v({LAST}_n)"])

    # Take the crossings of the judged bits, then their spread about the bit grid
    bits = pattern.prbs7(sheet.PATTERN_BITS)
    spread, mean = sheet.jitter(*sheet.judged(times, bits, 0.0, interval, settled=False), grid=0.0, interval=interval)
    return spread * 1e12, mean * 1e12


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spread, mean = ddj(folder / "prbs.raw")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"* mean offset of the last stage's crossings from the bit grid, modulo one bit: {mean:.3f} ps")
    print(f"ddj_pp_ps = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
