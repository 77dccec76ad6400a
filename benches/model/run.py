#------------------------------------------------------------------------------
# run.py : model fit from the blocks, and its agreement on PSRR
#------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from ldomeas.loop import LoopError, gain_db_at, margins, tian_loop_gain  # noqa: E402
from ldomeas.model import (IDLE_PORTS, LOAD_PORTS, PORTS, SECOND_PORTS, ModelError, bench_frame,  # noqa: E402
                           core_cells, error_db, fit_model, follow_rail, model_card, psrr_db, quantity, read_table,
                           read_values, split_core, subckt, worst_deviation)
from ldomeas.wrdata import WrdataError, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
CORE = ROOT / "spice" / "ldo_core.spice"
PSRR_BENCH = ROOT / "benches" / "psrr.sp"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
SOURCE = ROOT / "va" / "ldo_model.va"

# block pins moved onto nets of their own, so each block is measured alone
SPLITS = {("ldo_ota", "OUT"): "OUT_OTA", ("ldo_buffer", "GATE"): "GATE_BUF", ("ldo_pass", "VOUT"): "VOUT_PASS",
          ("ldo_pass", "VSS"): "VSS_PASS", ("ldo_buffer", "IBF"): "IBF_BUF", ("ldo_pass", "IBB"): "IBB_PASS"}

# Each port is forced from its own source. Joins pair a port with the node it
# is tied to at DC: the bench's own node for a pin of the core, or the other
# half of a split net.
JOINS = {
    "vin": ("VIN", None), "vsense": ("VSENSE", None), "vout": ("VOUT", None),
    "vout_pass": ("VOUT_PASS", "vout"), "out_ota": ("OUT_OTA", "out"), "out": ("OUT", None),
    "gate_buf": ("GATE_BUF", "gate"), "gate": ("GATE", None), "ibf_buf": ("IBF_BUF", "ib_ff"),
}

# The minimum load's mirror gate (IBB) draws no current, so it is moved by a
# source in series with its bias net in place of a forced port. In every
# other column it then follows IB_BUF as it does in the core.
SERIES = {"ibb_pass": ("IBB_PASS", "ib_buf")}

SIMULATOR_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|is not available|"
    r"unable to open|warning from checkvalid|singular matrix|transient op|can't find model|unknown subckt|"
    r"too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE)

# pass law along the load, and the rail lowered at the load (V): from the
# top, or vdd where lower, to the bottom
LOAD_SWEEP = "25u 1m 75u"
LINE = {"top": 1.6, "bottom": 1.1, "step": 0.025}
FLOOR = {"bottom": 1.1, "step": 0.1}

SECOND_POINT = ("vin", "gate", "vout", "i_pass", "i_sink")

# The minimum load with no load current, where it is on at every corner, and
# the load swept past where it turns off at the cold corners. The hot
# corners' turn-off lies in the pass law's load sweep.
IDLE_POINT = ("vin", "vout", "i_pass", "i_sink")
MINIMUM_SWEEP = "0 60u 5u"

# input pin voltages of the dropout comparison, and the agreement band
DROPOUT_VIN = (1.30, 1.25)
BAND = (1e6, 1e7)


class BenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# running the simulator and the compiler
#------------------------------------------------------------------------------
def run(command, log, folder):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], f"{name}.log", folder)
    if match := SIMULATOR_FAILURE.search(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise BenchError(f"ngspice, {name}: {line.strip()}; see {folder / name}.log")
    return log


def compile_model(folder):
    target = folder / "ldo_model.osdi"
    target.unlink(missing_ok=True)
    run(["openvaf", str(SOURCE), "-o", str(target)], "openvaf.log", folder)
    if not target.exists():
        raise BenchError("openvaf wrote no ldo_model.osdi")
    return target


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def fill(template, values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if left := re.findall(r"@[A-Z_]+@", text):
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def frame(bench, defined):
    """The bench's circuit and its core instance as (index, name, {port: node})."""
    lines, (index, (name, nodes, _)) = bench_frame(bench.read_text(), defined)
    ports = subckt(CORE.read_text(), "ldo_core")[0]
    if len(ports) != len(nodes):
        raise BenchError(f"{bench.name} connects {len(nodes)} nodes to ldo_core's {len(ports)} ports")
    return lines, index, name, dict(zip(ports, nodes))


def element(lines, name):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words
    raise BenchError(f"the frame has no element {name}")


def model_instance(pins):
    return "Ndut " + " ".join(pins[port] for port in ("VIN", "VSS", "VOUT", "VSENSE", "VREF")) + " ldo_fit"


def second_load(iload):
    """A load for the pass block's second admittances, well away from the fit's own."""
    return "400u" if 100e-6 < quantity(iload) < 225e-6 else "150u"


def off_fit_load(iload):
    """The load at which a card is run away from its fit."""
    return "50u" if quantity(iload) >= 150e-6 else "500u"


def sweep_range(top, bottom, step):
    top = round(top / step) * step
    if top <= bottom:
        raise BenchError(f"the rail sweep from {top:g} V does not reach above {bottom:g} V")
    return f"{top:.4g} {bottom:.4g} {-step:.4g}"


def blocks_deck(paths, defined, iload, vdd):
    cells = Path(paths["netlist"]).read_text()
    core, _ = split_core(CORE.read_text(), cells, SPLITS)
    (paths["folder"] / "core_probe.spice").write_text(core)
    lines, index, name, pins = frame(PSRR_BENCH, defined)
    # sources that the deck alters
    for source in ("Vrail", "Vref", "Iload"):
        element(lines, source)

    # core instance on port nodes
    probe = subckt(core, "ldo_core_probe")[0]
    nodes = [f"p_{port.lower()}" if port.lower() in JOINS else pins[port] for port in probe if port in pins]
    nodes += [f"p_{port.lower()}" for port in probe if port not in pins]
    lines[index] = f"{name} {' '.join(nodes)} ldo_core_probe"
    lines = follow_rail(lines, "Vrail")

    ports = []
    for port, (pin, partner) in JOINS.items():
        if pin in pins:
            node = pins[pin]
            ends = (node, f"p_{port}") if port in ("vin", "vsense") else (f"p_{port}", node)
        else:
            ends = (f"p_{port}", f"p_{partner}") if partner else None
        if ends:
            ports.append(f"Lj_{port:<10} {ends[0]:<12} {ends[1]:<12} 1e9")
        ports.append(f"Cp_{port:<10} p_{port:<10} s_{port:<10} 1")
        ports.append(f"Vp_{port:<10} s_{port:<10} 0 dc 0 ac 0")

    for port, (_, partner) in SERIES.items():
        ports.append(f"Vp_{port:<10} p_{port:<10} p_{partner:<10} dc 0 ac 0")

    # The pass block's own ground carries its minimum load.
    ports.append(f"Vm_vss_pass  p_vss_pass   {pins['VSS']:<12} dc 0")

    fb = f"v({name.lower()}.fb)"
    probes = {"vin": "v(p_vin)", "vout": "v(p_vout)", "vsense": "v(p_vsense)", "fb": fb,
              "ref": f"v({pins['VREF']})", "amp": "v(p_out)", "gate": "v(p_gate)",
              "i_pass": "i(lj_vout_pass)", "i_sink": "i(vm_vss_pass)", "i_vout": "i(lj_vout)", "i_vin": "i(lj_vin)"}
    operating = [f"let op_{key} = {vector}" for key, vector in probes.items()]
    operating.append("print " + " ".join(f"op_{key}" for key in probes))
    second = [f"let second_{key} = {probes[key]}" for key in SECOND_POINT]
    second.append("print " + " ".join(f"second_{key}" for key in SECOND_POINT))
    idle = [f"let idle_{key} = {probes[key]}" for key in IDLE_POINT]
    idle.append("print " + " ".join(f"idle_{key}" for key in IDLE_POINT))

    def columns(ports, prefix):
        lines = []
        for port in ports:
            lines += [f"alter vp_{other} acmag={int(other == port)}" for other in (*JOINS, *SERIES)]
            lines += ["ac dec 10 1k 100meg",
                      f"wrdata {prefix}_{port}.dat " + " ".join(f"i(vp_{other})" for other in JOINS)
                      + f" i(vm_vss_pass) {fb}"]
        return lines

    deck = fill("blocks.sp", {
        "HEADER": paths["header"], "NETLIST": paths["netlist"], "CORE": str(paths["folder"] / "core_probe.spice"),
        "FRAME": "\n".join(lines), "PORTS": "\n".join(ports), "OPERATING_POINT": "\n".join(operating),
        "RAIL": "vrail", "COLUMNS": "\n".join(columns((*JOINS, *SERIES), "col")), "LOAD": "iload", "SWEEP": LOAD_SWEEP,
        "SWEEP_VECTORS": "v(p_vin) v(p_gate) v(p_vout) i(lj_vout_pass) i(vm_vss_pass)", "ILOAD": iload,
        "SECOND_LOAD": second_load(iload), "SECOND_POINT": "\n".join(second),
        "SECOND_COLUMNS": "\n".join(columns(SECOND_PORTS, "second")),
        "LINE": sweep_range(min(vdd, LINE["top"]), LINE["bottom"], LINE["step"]),
        "FLOOR": sweep_range(vdd, FLOOR["bottom"], FLOOR["step"]),
        "LINE_VECTORS": f"v(p_vin) v(p_gate) v(p_vout) v(p_out) {fb} v({pins['VREF']}) i(lj_vout_pass) i(vm_vss_pass)",
        "REFERENCE": "vref", "DROPOUT_VREF": f"{vdd / 2 + 0.1:.4g}",
        "IDLE_POINT": "\n".join(idle), "IDLE_COLUMNS": "\n".join(columns(IDLE_PORTS, "idle")),
        "MINIMUM": MINIMUM_SWEEP,
    })
    return deck, list(probes)


def frame_deck(bench, paths, defined, model):
    """The bench's circuit around the model or the transistors, and its pins."""
    lines, index, _, pins = frame(bench, defined)
    includes = [f'.include "{paths["header"]}"']
    if model:
        lines[index] = model_instance(pins)
        includes.append(f'.include "{paths["card"]}"')
    else:
        includes += [f'.include "{paths["netlist"]}"', f'.include "{CORE}"']
    fields = {"INCLUDES": "\n".join(includes), "FRAME": "\n".join(lines),
              "LOAD_MODEL": f"pre_osdi {paths['osdi']}" if model else ""}
    return lines, pins, fields


def psrr_deck(paths, defined, model, output, load=None, vin=None):
    """The psrr bench's frame, at another load or with the rail lowered until
    the input pin reads vin."""
    lines, pins, fields = frame_deck(PSRR_BENCH, paths, defined, model)
    rail = element(lines, "Vrail")
    setup = []
    if load is not None:
        element(lines, "Iload")
        setup.append(f"alter iload dc={load}")
    if vin is not None:
        # The input current drops a little over the source resistance, so the
        # rail is raised by the pin's shortfall twice.
        setup += [f"alter vrail dc={vin:.4f}"]
        for _ in range(2):
            setup += ["op", f"let rail_next = v({rail[1]}) + {vin:.4f} - v({pins['VIN']})", "alter vrail dc=rail_next"]
    fields["FRAME"] = "\n".join(follow_rail(lines, "Vrail"))
    return fill("psrr.sp", {**fields, "VIN": pins["VIN"], "VOUT": pins["VOUT"], "RAIL": rail[1],
                            "SETUP": "\n".join(setup), "OUTPUT": output})


def loop_deck(paths, defined, model):
    lines, _, fields = frame_deck(LOOP_BENCH, paths, defined, model)
    vi, ii = element(lines, "Vi"), element(lines, "Ii")
    return fill("loop.sp", {**fields, "X": vi[1], "Y": vi[2], "VI": vi[0].lower(), "II": ii[0].lower()})


def read_blocks(folder, log, probes):
    names = ([f"op_{key}" for key in probes] + [f"second_{key}" for key in SECOND_POINT]
             + [f"idle_{key}" for key in IDLE_POINT])
    values = read_values(log, names)
    op = {key: values[f"op_{key}"] for key in probes}
    second = {"op": {key: values[f"second_{key}"] for key in SECOND_POINT}, "y": {}}
    idle = {"op": {key: values[f"idle_{key}"] for key in IDLE_POINT}, "y": {}}

    y, fb, freq = {}, {}, None
    for prefix, ports, target in (("col", (*PORTS, *LOAD_PORTS), y), ("second", SECOND_PORTS, second["y"]),
                                  ("idle", IDLE_PORTS, idle["y"])):
        for column in ports:
            scale, vectors = read_wrdata(folder / f"{prefix}_{column}.dat")
            if freq is not None and (scale.shape != freq.shape or not np.allclose(scale, freq)):
                raise ModelError(f"{prefix}_{column}.dat has other frequencies")
            freq = scale
            for row in PORTS:
                target[row, column] = -vectors[f"i(vp_{row})"]
            target["sink", column] = vectors["i(vm_vss_pass)"]
            if prefix == "col":
                fb[column] = next(value for name, value in vectors.items() if name.endswith(".fb)"))

    # pass block currents out of its output and its ground pin
    sweeps = {}
    for name, path in (("load", "sweep.dat"), ("minimum", "minimum.dat")):
        _, table = read_table(folder / path)
        sweeps[name] = {"vin": table["v(p_vin)"], "gate": table["v(p_gate)"], "vout": table["v(p_vout)"],
                        "pass": table["i(lj_vout_pass)"], "sink": table["i(vm_vss_pass)"]}
    for name in ("line", "floor"):
        _, table = read_table(folder / f"{name}.dat")
        fb_name = next(key for key in table if key.endswith(".fb)"))
        ref_name = next(key for key in table if key.startswith("v(") and key not in
                        ("v(p_vin)", "v(p_gate)", "v(p_vout)", "v(p_out)", fb_name))
        sweeps[name] = {"vin": table["v(p_vin)"], "gate": table["v(p_gate)"], "vout": table["v(p_vout)"],
                        "amp": table["v(p_out)"], "fb": table[fb_name], "ref": table[ref_name],
                        "pass": table["i(lj_vout_pass)"], "sink": table["i(vm_vss_pass)"]}
    return freq, y, fb, op, second, idle, sweeps


def read_psrr(folder, name, log, vin, vout):
    """(frequencies, PSRR in dB, the pin's and the output's DC voltages) of one psrr run."""
    freq, vectors = read_wrdata(folder / name)
    point = read_values(log, ["point_vin", "point_vout"])
    return freq, psrr_db(vectors[f"v({vin})"], vectors[f"v({vout})"]), point["point_vin"], point["point_vout"]


def at_db(curve, at):
    freq, psrr = curve[:2]
    return gain_db_at(freq, 10 ** (psrr / 20), at)


def read_loop(folder, x, y, vi):
    freq, voltage = read_wrdata(folder / "loop_tv.dat")
    _, current = read_wrdata(folder / "loop_ti.dat")
    return margins(freq, tian_loop_gain(voltage[f"v({x})"], voltage[f"v({y})"], current[f"i({vi})"]))


#------------------------------------------------------------------------------
# bench
#------------------------------------------------------------------------------
def settings():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "ILOAD", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not run by signoff: SIGNOFF_{missing[0]} is not set")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    header = Path(found["header"]).read_text()
    found["defined"] = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}
    return found


def main():
    try:
        env = settings()
        folder = Path(env["dir"])
        paths = {"folder": folder, "header": env["header"], "netlist": env["netlist"],
                 "card": str(folder / "ldo_fit.model")}
        vdd, temp = float(env["vdd"]), float(env["temp"])

        # every block of the core must come from the bench's netlist
        cells = Path(env["netlist"]).read_text()
        defined = {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
        if missing := [cell for cell in core_cells(CORE.read_text()) if cell.lower() not in defined]:
            raise BenchError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list it in the bench's cell")

        paths["osdi"] = str(compile_model(folder))

        # blocks and fit
        deck, probes = blocks_deck(paths, env["defined"], env["iload"], vdd)
        log = simulate(folder, "blocks", deck)
        parameters, figures = fit_model(*read_blocks(folder, log, probes), temp)
        Path(paths["card"]).write_text(model_card("ldo_fit", parameters))

        # transistors and model in the benches' frames: at the fit, at the
        # other load and with the rail lowered into dropout
        pins = frame(PSRR_BENCH, env["defined"])[3]
        cases = {"fit": {}, "off_fit": {"load": off_fit_load(env["iload"])}}
        cases.update({f"dropout_{vin:.2f}".replace(".", "v"): {"vin": vin} for vin in DROPOUT_VIN})
        results = {}
        for kind in ("transistor", "model"):
            model = kind == "model"
            for case, options in cases.items():
                name = f"psrr_{case}_{kind}"
                log = simulate(folder, name, psrr_deck(paths, env["defined"], model, f"{name}.dat", **options))
                results[kind, case] = read_psrr(folder, f"{name}.dat", log, pins["VIN"], pins["VOUT"])

            simulate(folder, f"loop_{kind}", loop_deck(paths, env["defined"], model))
            vi = element(frame(LOOP_BENCH, env["defined"])[0], "Vi")
            results[kind, "loop"] = read_loop(folder, vi[1], vi[2], vi[0].lower())
            for name in ("loop_tv", "loop_ti"):
                (folder / f"{name}.dat").rename(folder / f"{name}_{kind}.dat")

        model_fit, transistor_fit = results["model", "fit"], results["transistor", "fit"]
        if not np.allclose(model_fit[0], transistor_fit[0]):
            raise BenchError("the model's and the transistors' PSRR sweeps have other frequencies")
        lines = [("psrr_1m_error_db", error_db(at_db(model_fit, 1e6), at_db(transistor_fit, 1e6)), 4)]
        worst, where = worst_deviation(model_fit[0], model_fit[1], transistor_fit[1], BAND)
        lines += [("psrr_1m_to_10m_error_db", worst, 4), ("psrr_1m_to_10m_worst_mhz", where / 1e6, 4)]
        for at, label in ((1e7, "10m"), (1e6, "1m"), (1e5, "100k"), (1e4, "10k")):
            lines += [(f"psrr_{label}_model_db", at_db(model_fit, at), 4),
                      (f"psrr_{label}_transistor_db", at_db(transistor_fit, at), 4)]

        model_off, transistor_off = results["model", "off_fit"], results["transistor", "off_fit"]
        lines += [("off_fit_load_ua", quantity(cases["off_fit"]["load"]) * 1e6, 4),
                  ("psrr_1m_off_fit_error_db", error_db(at_db(model_off, 1e6), at_db(transistor_off, 1e6)), 4),
                  ("psrr_1m_off_fit_model_db", at_db(model_off, 1e6), 4),
                  ("psrr_1m_off_fit_transistor_db", at_db(transistor_off, 1e6), 4)]

        for case in cases:
            if not case.startswith("dropout"):
                continue
            model_case, transistor_case = results["model", case], results["transistor", case]
            lines += [(f"{case}_vin_v", transistor_case[2], 4),
                      (f"{case}_vout_model_v", model_case[3], 5), (f"{case}_vout_transistor_v", transistor_case[3], 5),
                      (f"{case}_vout_error_mv", 1e3 * abs(model_case[3] - transistor_case[3]), 4),
                      (f"{case}_psrr_1m_model_db", at_db(model_case, 1e6), 4),
                      (f"{case}_psrr_1m_transistor_db", at_db(transistor_case, 1e6), 4)]
    except (BenchError, ModelError, WrdataError, LoopError, OSError, KeyError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value, digits in lines:
        print(f"{name} = {value:.{digits}f}")
    for kind in ("model", "transistor"):
        loop = results[kind, "loop"]
        print(f"phase_margin_{kind}_deg = {loop.phase_margin_deg:.3f}")
        print(f"crossover_{kind}_mhz = {loop.crossover_hz / 1e6:.4g}")
    for name, value in figures.items():
        print(f"fit_{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
