#------------------------------------------------------------------------------
# mismatch.py : output-error statistics of a mismatch run
#------------------------------------------------------------------------------
"""Mean, sigma, three sigma and worst sample of the reg bench's signed offset."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MismatchError(ValueError):
    pass


def read_figure(log, name):
    """Return the last value printed as 'name = number' in a run log."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise MismatchError(f"{log}: {error.strerror}") from error
    value = None
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MismatchError(f"{log}: {name} is not a number: {match.group(2)!r}") from error
    if value is None or not math.isfinite(value):
        raise MismatchError(f"{log}: no finite {name}")
    return value


def statistics(samples):
    """Summarise {sample number: (offset %, worst error %)}."""
    if len(samples) < 2:
        raise MismatchError("fewer than two samples")
    offsets = [offset for offset, _ in samples.values()]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    worst_sample = max(samples, key=lambda number: samples[number][1])
    return {
        "count": len(offsets),
        "mean_pct": mean,
        "sigma_pct": sigma,
        "three_sigma_pct": 3 * sigma,
        "bound_pct": abs(mean) + 3 * sigma,
        "worst_sample": worst_sample,
        "worst_error_pct": samples[worst_sample][1],
    }


def collect(folder, corner, count):
    """Read every sample of one corner from a signoff run folder of the reg bench."""
    samples = {}
    for number in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{number}" / "run.log"
        samples[number] = (read_figure(log, "offset_pct"), read_figure(log, "error_pct"))
    return samples


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the reg bench's run folder, holding CORNER_sample_N/run.log")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--systematic", type=float, required=True,
                        help="worst error without mismatch at this corner, in percent")
    args = parser.parse_args(argv[1:])
    try:
        result = statistics(collect(args.folder, args.corner, args.samples))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    budget = result["three_sigma_pct"] + args.systematic
    print(f"{args.corner:10s} n={result['count']} mean={result['mean_pct']:+.3f}% "
          f"sigma={result['sigma_pct']:.3f}% 3sigma={result['three_sigma_pct']:.3f}% "
          f"3sigma+systematic={budget:.3f}% worst={result['worst_error_pct']:.3f}% "
          f"(sample {result['worst_sample']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
