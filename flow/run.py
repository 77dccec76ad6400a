#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py : sequencer through the stock flow, slack at each corner
#------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
CONFIG       = ROOT / "flow" / "ldo_seq" / "config.mk"
SDC          = ROOT / "flow" / "ldo_seq" / "constraint.sdc"
DESIGN       = "ldo_seq"
PLATFORM     = "sky130hd"
CORNERS      = ("slow", "fast")
TOOLS        = ("make", "yosys", "openroad", "sta", "klayout")
FLOW_OUTPUTS = ("objects", "logs", "reports", "results")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------
def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def parse_route_violations(route_log, drc_report):
    """Violations left by the last pass of the detailed router.

    The log's last count must agree with the entries of the router's DRC
    report, which is empty when the design is clean.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                        route_log, re.MULTILINE)
    if not counts:
        raise ReportError("route log: no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"route log: '{counts[-1]}' is not a count")
    count = int(counts[-1])

    entries = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if entries != count:
        raise ReportError(f"route log gives {count} violations, DRC report lists {entries}")
    return count


def parse_worst_slack(report, path_type):
    """Worst slack in ns of an OpenSTA path report, one path per group."""
    types = re.findall(r"^Path Type:\s*(\S+)\s*$", report, re.MULTILINE)
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", report, re.MULTILINE)
    if not types:
        raise ReportError("timing report: no path")
    if any(found != path_type for found in types):
        raise ReportError(f"timing report: expected {path_type} paths, found {sorted(set(types))}")
    if len(slacks) != len(types):
        raise ReportError(f"timing report: {len(types)} paths but {len(slacks)} slacks")
    return min(parse_number(slack, "slack") for slack in slacks)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def flow_make(run_dir, target, log):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}", target]
    # Yosys's abc can hang under a long TMPDIR, so point it at /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=run_dir, env=env, stdout=stream,
                              stderr=subprocess.STDOUT).returncode


def flow_variable(run_dir, name):
    log = run_dir / f"print-{name}.log"
    if flow_make(run_dir, f"print-{name}", log) != 0:
        raise ReportError(f"flow cannot print {name}")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].split()
            if value:
                return value
    raise ReportError(f"flow has no value for {name}")


def run_flow(run_dir):
    for folder in FLOW_OUTPUTS:
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    log = run_dir / "flow.log"
    if flow_make(run_dir, "finish", log) != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise ReportError("flow failed:\n" + "\n".join(tail))


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------
STA_SCRIPT = """\
{liberty}
read_verilog {{{results}/6_final.v}}
link_design {design}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{results}/6_final.spef}}

# Unclocked registers or ports without a budget stop the run
if {{![check_setup -verbose]}} {{
  puts stderr "constraints incomplete"
  exit 1
}}

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 1 -digits 4 > {{{run_dir}/setup_{corner}.rpt}}
report_checks -path_delay min -group_path_count 1 -digits 4 > {{{run_dir}/hold_{corner}.rpt}}
"""


def time_corner(run_dir, results, corner, libraries):
    script = run_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty="\n".join(f"read_liberty {{{library}}}" for library in libraries),
        results=results, design=DESIGN, sdc=SDC, run_dir=run_dir, corner=corner))
    for report in ("setup", "hold"):
        (run_dir / f"{report}_{corner}.rpt").unlink(missing_ok=True)

    log = run_dir / f"sta_{corner}.log"
    with open(log, "w") as stream:
        code = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=run_dir, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise ReportError(f"sta failed at the {corner} corner, see {log}")

    setup = parse_worst_slack((run_dir / f"setup_{corner}.rpt").read_text(), "max")
    hold = parse_worst_slack((run_dir / f"hold_{corner}.rpt").read_text(), "min")
    return setup, hold


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing or "FLOW_HOME" not in os.environ:
        print(f"missing: {' '.join(missing) or 'FLOW_HOME'}", file=sys.stderr)
        return 2

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        run_flow(run_dir)
        flow_dir = f"{PLATFORM}/{DESIGN}/base"
        results = run_dir / "results" / flow_dir
        route_log = run_dir / "logs" / flow_dir / "5_2_route.log"
        drc_report = run_dir / "reports" / flow_dir / "5_route_drc.rpt"
        for required in (route_log, drc_report, results / "6_final.v", results / "6_final.spef"):
            if not required.is_file():
                raise ReportError(f"missing {required}")

        figures = {"route_violations": parse_route_violations(route_log.read_text(),
                                                              drc_report.read_text())}
        for corner in CORNERS:
            libraries = flow_variable(run_dir, f"{corner.upper()}_LIB_FILES")
            setup, hold = time_corner(run_dir, results, corner, libraries)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except (ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"flow and timing took {time.monotonic() - start:.0f} s in {run_dir}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
