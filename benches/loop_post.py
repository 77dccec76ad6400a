#------------------------------------------------------------------------------
# loop_post.py : margins of a loop bench's Tian runs
#------------------------------------------------------------------------------
# Usage: loop_post.py [RUN [FIGURE_PREFIX]]
#   RUN            prefix of the two wrdata files, RUN_tv.dat and RUN_ti.dat
#                  (default "loop": the regulator loop bench)
#   FIGURE_PREFIX  put before each printed figure name (default none)
# The voltage run holds v(x) and v(y); where it also holds v(xdut.fb), the
# divider's transfer is printed.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from ldomeas.loop import LoopError, margins, tian_loop_gain  # noqa: E402
from ldomeas.wrdata import WrdataError, read_wrdata  # noqa: E402


def main(argv):
    run = argv[1] if len(argv) > 1 else "loop"
    prefix = argv[2] if len(argv) > 2 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq_v, voltage_run = read_wrdata(folder / f"{run}_tv.dat")
        freq_i, current_run = read_wrdata(folder / f"{run}_ti.dat")
        if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
            raise LoopError("the two runs have different frequency points")
        gain = tian_loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vi)"])
        result = margins(freq_v, gain)
    except (LoopError, WrdataError, KeyError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    print(f"{prefix}phase_margin_deg = {result.phase_margin_deg:.2f}")
    print(f"{prefix}crossover_mhz = {result.crossover_hz / 1e6:.4g}")
    if result.gain_margin_db is None:
        print("note: the phase stays above -180 degrees to the end of the sweep")
    else:
        print(f"{prefix}gain_margin_db = {result.gain_margin_db:.2f}")

    # divider transfer at the crossover and at 10 MHz
    if "v(xdut.fb)" in voltage_run:
        fb_ratio = np.abs(voltage_run["v(xdut.fb)"] / voltage_run["v(x)"])
        for label, at in (("crossover", result.crossover_hz), ("10m", 10e6)):
            value = np.interp(np.log10(at), np.log10(freq_v), fb_ratio)
            print(f"{prefix}fb_ratio_{label} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
