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
WRAPPER_RTL = ("rtl/ldo_seq.sv", "rtl/ldo_seq_cosim.sv")
WRAPPER_DECK = "spice/ldo_seq_cosim.inc"
WRAPPER_CELL = "ldo_seq_cosim"
WRAPPER_INPUTS = ("clk", "en", "por_n", "pgood")
WRAPPER_OUTPUTS = ("en_bias", "en_amp", "ilim0", "ilim1", "ilim2", "ready")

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
    rtl: tuple = RTL


TESTBENCH = Bench("ldo_seq_tb", "ldo_seq_tb.sv", ("checks", "failures"))
RESET_TEST = Bench("ldo_seq_reset_tb", "ldo_seq_reset_tb.sv",
                   ("samples", "unknown_outputs", "units", "completed"))
WRAPPER_TEST = Bench("ldo_seq_cosim_tb", "ldo_seq_cosim_tb.sv",
                     ("checks", "failures", "quiet_bits"), WRAPPER_RTL)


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


def figures(testbench_log, reset_log, wrapper_log):
    """The signoff figures from the logs of the three runs."""
    bench = parse_summary(testbench_log, TESTBENCH.top, TESTBENCH.keys)
    reset = parse_summary(reset_log, RESET_TEST.top, RESET_TEST.keys)
    wrapper = parse_summary(wrapper_log, WRAPPER_TEST.top, WRAPPER_TEST.keys)
    if bench["checks"] == 0:
        raise SeqRunError(f"{TESTBENCH.top}: no check ran")
    if reset["samples"] == 0:
        raise SeqRunError(f"{RESET_TEST.top}: no output was sampled")
    if reset["completed"] != reset["units"]:
        raise SeqRunError(f"{RESET_TEST.top}: {reset['completed']} of {reset['units']} "
                          "sequences reached ready after reset")
    if wrapper["checks"] == 0:
        raise SeqRunError(f"{WRAPPER_TEST.top}: no check ran")
    if wrapper["quiet_bits"] != 0:
        raise SeqRunError(f"{WRAPPER_TEST.top}: {wrapper['quiet_bits']} output bits "
                          "never rose and fell")
    return {"failures": bench["failures"], "unknown_outputs": reset["unknown_outputs"],
            "wrapper_failures": wrapper["failures"]}


# ------------------------------------------------------------------------------
# Node order of the d_cosim wrapper
# ------------------------------------------------------------------------------
VECTOR = re.compile(r"\[([^\[\]]*)\]")
VECTOR_ENTRY = re.compile(r"%\w+\s*\([^()]*\)|[^\s()%]+|\S+")
ANALOG_NODE = re.compile(r"%vd\(\s*(\S+)\s+\S+\s*\)")


def deck_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SeqRunError("deck starts with a continuation")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    lines = deck_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise SeqRunError(f"{name}: {len(starts)} definitions")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[starts[0]].split()[2:], body
        body.append(line)
    raise SeqRunError(f"{name}: no .ends")


def cosim_bits(text):
    """Bit of each sequencer port in the d_cosim vectors of the wrapper deck.

    d_cosim takes the first node of a vector as its most significant bit.
    Inputs are followed from the subcircuit's pins through the adc_bridge,
    outputs from the dac_bridge through a resistor to the pins.
    """
    ports, body = subcircuit(text, WRAPPER_CELL)
    models = {}
    for line in body:
        words = line.split()
        if words[0].lower() == ".model" and len(words) >= 3:
            models[words[1].lower()] = words[2].lower()

    devices = []
    for line in body:
        if line[0] in "Aa":
            vectors = [VECTOR_ENTRY.findall(vector) for vector in VECTOR.findall(line)]
            model = VECTOR.sub(" ", line).split()[-1].lower()
            if len(vectors) != 2 or model not in models:
                raise SeqRunError(f"{WRAPPER_CELL}: unreadable instance '{line}'")
            devices.append((models[model], vectors[0], vectors[1]))

    cosims = [device for device in devices if device[0] == "d_cosim"]
    if len(cosims) != 1:
        raise SeqRunError(f"{WRAPPER_CELL}: {len(cosims)} d_cosim instances")
    _, logic_in, logic_out = cosims[0]

    # adc_bridge lists its analog nodes first, dac_bridge its digital ones
    def bridged(kind, node):
        found = []
        for model, first, second in devices:
            if model != kind:
                continue
            digital, analog = (second, first) if kind == "adc_bridge" else (first, second)
            if node in digital:
                if len(digital) != len(analog):
                    raise SeqRunError(f"{WRAPPER_CELL}: {kind} vectors differ in length")
                match = ANALOG_NODE.fullmatch(analog[digital.index(node)])
                if match is None:
                    raise SeqRunError(f"{WRAPPER_CELL}: unreadable {kind} node "
                                      f"{analog[digital.index(node)]}")
                found.append(match.group(1))
        if len(found) != 1:
            raise SeqRunError(f"{WRAPPER_CELL}: {node} reaches {len(found)} {kind} nodes")
        return found[0]

    def resistor_pin(node):
        pins = []
        for line in body:
            words = line.split()
            if line[0] in "Rr" and len(words) >= 4 and node in words[1:3]:
                pins.append(words[2] if words[1] == node else words[1])
        if len(pins) != 1:
            raise SeqRunError(f"{WRAPPER_CELL}: {node} reaches {len(pins)} resistors")
        return pins[0]

    def bits(pins, expected, direction):
        for pin in pins:
            if pin not in ports:
                raise SeqRunError(f"{WRAPPER_CELL}: {direction} {pin} is not a pin")
        names = [pin.lower() for pin in pins]
        if sorted(names) != sorted(expected):
            raise SeqRunError(f"{WRAPPER_CELL}: {direction}s are {', '.join(names)}, "
                              f"not {', '.join(expected)}")
        return {name: len(names) - 1 - position for position, name in enumerate(names)}

    inputs = bits([bridged("adc_bridge", node) for node in logic_in], WRAPPER_INPUTS, "input")
    outputs = bits([resistor_pin(bridged("dac_bridge", node)) for node in logic_out],
                   WRAPPER_OUTPUTS, "output")
    return inputs, outputs


def bit_defines(inputs, outputs):
    return ([f"-DIN_{name.upper()}={bit}" for name, bit in inputs.items()]
            + [f"-DOUT_{name.upper()}={bit}" for name, bit in outputs.items()])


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


def simulate(bench, root, out, defines=()):
    image = out / f"{bench.top}.vvp"
    sources = [str(root / path) for path in bench.rtl] + [str(root / "benches/seq" / bench.source)]
    call(["iverilog", "-g2012", "-Wall", *defines, "-s", bench.top, "-o", str(image)] + sources,
         out / f"{bench.top}.compile.log", COMPILE_SECONDS, root)
    return call(["vvp", "-n", str(image)], out / f"{bench.top}.log", RUN_SECONDS, out)


def run(root, out):
    out.mkdir(parents=True, exist_ok=True)
    try:
        deck = (root / WRAPPER_DECK).read_text()
    except OSError as error:
        raise SeqRunError(f"{WRAPPER_DECK}: {error.strerror}") from None
    inputs, outputs = cosim_bits(deck)

    testbench_log = simulate(TESTBENCH, root, out)
    reset_log = simulate(RESET_TEST, root, out)
    wrapper_log = simulate(WRAPPER_TEST, root, out, bit_defines(inputs, outputs))
    result = figures(testbench_log, reset_log, wrapper_log)

    print("wrapper bits: " + " ".join(f"{name}=inputs[{bit}]" for name, bit in inputs.items())
          + " " + " ".join(f"{name}=outputs[{bit}]" for name, bit in outputs.items()),
          file=sys.stderr)

    # failed checks and unknown outputs, for the log only
    shown = [line for line in (testbench_log + reset_log + wrapper_log).splitlines()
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
