#!/usr/bin/env python3
# ==============================================================================
# run.py : sequencer testbench and reset test in Icarus
# ==============================================================================
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ("rtl/ldo_seq.sv",)

# Guards against a hung tool only. The benches end on their own edge counts
# within a few seconds.
COMPILE_SECONDS = 120
RUN_SECONDS = 600

SHOWN_LINES = 20


@dataclass(frozen=True)
class Bench:
    top: str
    source: str
    keys: tuple


TESTBENCH = Bench("ldo_seq_tb", "ldo_seq_tb.sv", ("checks", "failures"))
RESET_TEST = Bench("ldo_seq_reset_tb", "ldo_seq_reset_tb.sv",
                   ("samples", "unknown_outputs", "units", "completed"))


class SeqRunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
FIELD = re.compile(r"([a-z_]+)=([0-9]+)")


def parse_summary(text, top, keys):
    """Read 'summary TOP key=N ...' from a log; exactly the given keys."""
    lines = [line.split() for line in text.splitlines() if line.startswith("summary ")]
    mine = [words for words in lines if len(words) > 1 and words[1] == top]
    if not mine:
        raise SeqRunError(f"{top}: no summary line")
    if len(mine) > 1:
        raise SeqRunError(f"{top}: {len(mine)} summary lines")

    values = {}
    for field in mine[0][2:]:
        match = FIELD.fullmatch(field)
        if match is None:
            raise SeqRunError(f"{top}: unreadable summary field {field!r}")
        key, value = match.groups()
        if key in values or key not in keys:
            raise SeqRunError(f"{top}: unexpected summary field {field!r}")
        values[key] = int(value)

    missing = [key for key in keys if key not in values]
    if missing:
        raise SeqRunError(f"{top}: summary lacks {', '.join(missing)}")
    return values


def figures(testbench_log, reset_log):
    """The two signoff figures from the logs of both runs."""
    bench = parse_summary(testbench_log, TESTBENCH.top, TESTBENCH.keys)
    reset = parse_summary(reset_log, RESET_TEST.top, RESET_TEST.keys)
    if bench["checks"] == 0:
        raise SeqRunError(f"{TESTBENCH.top}: no check ran")
    if reset["samples"] == 0:
        raise SeqRunError(f"{RESET_TEST.top}: no output was sampled")
    if reset["completed"] != reset["units"]:
        raise SeqRunError(f"{RESET_TEST.top}: {reset['completed']} of {reset['units']} "
                          "sequences reached ready after reset")
    return {"failures": bench["failures"], "unknown_outputs": reset["unknown_outputs"]}


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def call(command, log, seconds, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=seconds)
    except FileNotFoundError:
        raise SeqRunError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise SeqRunError(f"{command[0]} ran over {seconds} s, log {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SeqRunError(f"{command[0]} exited with {result.returncode}, log {log}")
    return result.stdout


def simulate(bench, root, out):
    image = out / f"{bench.top}.vvp"
    sources = [str(root / path) for path in RTL] + [str(root / "benches/seq" / bench.source)]
    call(["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(image)] + sources,
         out / f"{bench.top}.compile.log", COMPILE_SECONDS, root)
    return call(["vvp", "-n", str(image)], out / f"{bench.top}.log", RUN_SECONDS, out)


def run(root, out):
    out.mkdir(parents=True, exist_ok=True)
    testbench_log = simulate(TESTBENCH, root, out)
    reset_log = simulate(RESET_TEST, root, out)
    result = figures(testbench_log, reset_log)

    # failed checks and unknown outputs, for the log only
    shown = [line for line in (testbench_log + reset_log).splitlines()
             if line.startswith(("miss ", "unknown "))]
    for line in shown[:SHOWN_LINES]:
        print(line, file=sys.stderr)
    return result


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    try:
        result = run(ROOT, out)
    except SeqRunError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
