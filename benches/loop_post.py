#------------------------------------------------------------------------------
# loop_post.py : margins of a loop bench's Tian runs
#------------------------------------------------------------------------------
# The voltage run holds v(x) and v(y). With --fb NODE it must also hold
# v(NODE), and the divider's transfer from the break point to NODE is printed.
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from ldomeas.loop import LoopError, gain_db_at, margins, tian_loop_gain  # noqa: E402
from ldomeas.wrdata import WrdataError, read_wrdata  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description="margins of a loop bench's Tian runs")
    parser.add_argument("--run", default="loop", help="prefix of RUN_tv.dat and RUN_ti.dat")
    parser.add_argument("--prefix", default="", help="put before each printed figure name")
    parser.add_argument("--fb", metavar="NODE", help="feedback node whose transfer is printed")
    args = parser.parse_args(argv[1:])
    prefix = args.prefix
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq_v, voltage_run = read_wrdata(folder / f"{args.run}_tv.dat")
        freq_i, current_run = read_wrdata(folder / f"{args.run}_ti.dat")
        if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
            raise LoopError("the two runs have different frequency points")
        gain = tian_loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vi)"])
        result = margins(freq_v, gain)
        low_gain_db = gain_db_at(freq_v, gain, 1e3)
        fb_ratio = None
        if args.fb is not None:
            fb_ratio = np.abs(voltage_run[f"v({args.fb})"] / voltage_run["v(x)"])
    except (LoopError, WrdataError, KeyError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    print(f"{prefix}phase_margin_deg = {result.phase_margin_deg:.2f}")
    print(f"{prefix}crossover_mhz = {result.crossover_hz / 1e6:.4g}")
    print(f"{prefix}gain_1k_db = {low_gain_db:.2f}")
    if result.gain_margin_db is None:
        print("note: the phase stays above -180 degrees to the end of the sweep")
    else:
        print(f"{prefix}gain_margin_db = {result.gain_margin_db:.2f}")

    # divider transfer at the crossover and at 10 MHz
    if fb_ratio is not None:
        for label, at in (("crossover", result.crossover_hz), ("10m", 10e6)):
            value = np.interp(np.log10(at), np.log10(freq_v), fb_ratio)
            print(f"{prefix}fb_ratio_{label} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
