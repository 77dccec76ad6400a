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
CORNERS      = ("slow", "fast", "fastest")
TOOLS        = ("make", "yosys", "openroad", "sta", "klayout")
FLOW_OUTPUTS = ("objects", "logs", "reports", "results")

# A tie cell's unused output drives no net, so it has no parasitics.
TIE_CELLS   = ("sky130_fd_sc_hd__conb_1",)
DELAY_CELLS = re.compile(r"sky130_fd_sc_hd__(dlygate|dlymetal|clkdlybuf)\w*")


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


def parse_check_slack(report, check):
    """Worst slack of one section ("max slew", "max capacitance") of
    report_check_types, which lists only the worst pin without -violators."""
    sections = re.split(r"^(max slew|max capacitance|max fanout)\s*$", report, flags=re.MULTILINE)
    bodies = [sections[index + 1] for index in range(1, len(sections) - 1, 2)
              if sections[index] == check]
    if len(bodies) != 1:
        raise ReportError(f"check report: {len(bodies)} '{check}' sections")

    rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)\s*$",
                      bodies[0], re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"check report: {len(rows)} pins under '{check}'")
    pin, limit, value, slack, verdict = rows[0]
    for text, what in ((limit, "limit"), (value, "value")):
        parse_number(text, f"{check} {what} of {pin}")
    slack = parse_number(slack, f"{check} slack of {pin}")
    if (slack < 0) != (verdict == "VIOLATED"):
        raise ReportError(f"check report: {check} slack {slack} of {pin} marked {verdict}")
    return slack


def parse_unannotated(report):
    """Driver pins that the parasitics leave out, whole or in part."""
    found = []
    rest = report
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.\s*$", rest, re.MULTILINE)
        if match is None:
            raise ReportError(f"annotation report: no count of {kind} drivers")
        count = int(match.group(1))
        lines = rest[match.end():].splitlines()[1:]
        pins = lines[:count]
        if len(pins) != count or any(not line.startswith(" ") or len(line.split()) != 1
                                     for line in pins):
            raise ReportError(f"annotation report: {count} {kind} drivers announced, "
                              "not listed")
        found += [re.sub(r"\\(.)", r"\1", line.strip()) for line in pins]
        rest = "\n".join(lines[count:])
    if rest.strip():
        raise ReportError(f"annotation report: unread line '{rest.strip().splitlines()[0]}'")
    return found


def parse_cells(text):
    """Lines of 'CELL INSTANCE' or 'PORT CELL INSTANCE'."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ReportError("cell list: empty")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() not in (2, 3):
        raise ReportError("cell list: unreadable line")
    if any(not row[-2].startswith("sky130_fd_sc_hd__") for row in rows):
        raise ReportError("cell list: a cell outside sky130_fd_sc_hd")
    return rows


def untied_drivers(drivers, cells):
    """Split unannotated driver pins into tie-cell outputs and all others."""
    kind = {instance: cell for cell, instance in cells}
    tied, untied = [], []
    for pin in drivers:
        instance = pin.rpartition("/")[0]
        if instance not in kind:
            raise ReportError(f"annotation report: driver {pin} is not in the netlist")
        (tied if kind[instance] in TIE_CELLS else untied).append(f"{pin} ({kind[instance]})")
    return tied, untied


def port_delay_cells(rows):
    """Delay cells among those listed on the data ports' paths."""
    return [f"{port}: {instance} ({cell})" for port, cell, instance in rows
            if DELAY_CELLS.fullmatch(cell)]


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

report_parasitic_annotation -report_unannotated > {{{run_dir}/annotation_{corner}.rpt}}
report_checks -path_delay max -group_path_count 1 -digits 4 > {{{run_dir}/setup_{corner}.rpt}}
report_checks -path_delay min -group_path_count 1 -digits 4 > {{{run_dir}/hold_{corner}.rpt}}
report_check_types -max_slew -max_capacitance -digits 4 > {{{run_dir}/checks_{corner}.rpt}}

# Every instance
set stream [open {{{run_dir}/cells_{corner}.txt}} w]
foreach cell [get_cells *] {{
  puts $stream "[get_property $cell ref_name] [get_full_name $cell]"
}}
close $stream

# Cells from each data input to its first register, and each output's driver
proc is_register {{cell}} {{
  expr {{[llength [get_pins -of_objects $cell -filter "is_register_clock == 1"]] > 0}}
}}

proc input_path_cells {{port}} {{
  set found {{}}
  set visited {{}}
  set nets [get_nets [get_full_name $port]]
  while {{[llength $nets] > 0}} {{
    set net  [lindex $nets 0]
    set nets [lrange $nets 1 end]
    set name [get_full_name $net]
    if {{[lsearch -exact $visited $name] >= 0}} continue
    lappend visited $name
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {{
      set cell [get_cells -of_objects $pin]
      if {{[is_register $cell]}} continue
      lappend found $cell
      foreach next [get_pins -of_objects $cell -filter "direction == output"] {{
        lappend nets {{*}}[get_nets -of_objects $next]
      }}
    }}
  }}
  return $found
}}

proc output_driver_cells {{port}} {{
  get_cells -of_objects [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
}}

set stream [open {{{run_dir}/port_cells_{corner}.txt}} w]
foreach port [all_inputs -no_clocks] {{
  foreach cell [input_path_cells $port] {{
    puts $stream "[get_full_name $port] [get_property $cell ref_name] [get_full_name $cell]"
  }}
}}
foreach port [all_outputs] {{
  foreach cell [output_driver_cells $port] {{
    puts $stream "[get_full_name $port] [get_property $cell ref_name] [get_full_name $cell]"
  }}
}}
close $stream
"""


def time_corner(run_dir, results, corner, libraries):
    script = run_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty="\n".join(f"read_liberty {{{library}}}" for library in libraries),
        results=results, design=DESIGN, sdc=SDC, run_dir=run_dir, corner=corner))
    outputs = [run_dir / f"{report}_{corner}.rpt" for report in ("annotation", "setup", "hold", "checks")]
    outputs += [run_dir / f"{listing}_{corner}.txt" for listing in ("cells", "port_cells")]
    for output in outputs:
        output.unlink(missing_ok=True)

    log = run_dir / f"sta_{corner}.log"
    with open(log, "w") as stream:
        code = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=run_dir, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise ReportError(f"sta failed at the {corner} corner, see {log}")

    cells = parse_cells((run_dir / f"cells_{corner}.txt").read_text())
    drivers = parse_unannotated((run_dir / f"annotation_{corner}.rpt").read_text())
    tied, untied = untied_drivers(drivers, cells)
    if untied:
        raise ReportError(f"unannotated drivers at the {corner} corner: {', '.join(untied)}")

    checks = (run_dir / f"checks_{corner}.rpt").read_text()
    return {
        "setup_slack": parse_worst_slack((run_dir / f"setup_{corner}.rpt").read_text(), "max"),
        "hold_slack": parse_worst_slack((run_dir / f"hold_{corner}.rpt").read_text(), "min"),
        "slew_slack": parse_check_slack(checks, "max slew"),
        "capacitance_slack": parse_check_slack(checks, "max capacitance"),
        "tied": tied,
        "port_cells": parse_cells((run_dir / f"port_cells_{corner}.txt").read_text()),
    }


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
        tied = set()
        delay_cells = set()
        for corner in CORNERS:
            libraries = flow_variable(run_dir, f"{corner.upper()}_LIB_FILES")
            timing = time_corner(run_dir, results, corner, libraries)
            figures[f"setup_slack_{corner}_ns"] = timing["setup_slack"]
            figures[f"hold_slack_{corner}_ns"] = timing["hold_slack"]
            figures[f"slew_slack_{corner}_ns"] = timing["slew_slack"]
            figures[f"capacitance_slack_{corner}_pf"] = timing["capacitance_slack"]
            tied.update(timing["tied"])
            delay_cells.update(port_delay_cells(timing["port_cells"]))
        figures["port_delay_cells"] = len(delay_cells)
    except (ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"flow and timing took {time.monotonic() - start:.0f} s in {run_dir}")
    print(f"unannotated tie outputs: {', '.join(sorted(tied)) or 'none'}")
    for line in sorted(delay_cells):
        print(f"delay cell on a port path: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
