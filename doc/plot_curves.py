#------------------------------------------------------------------------------
# plot_curves.py : datasheet curves from the curve benches
#------------------------------------------------------------------------------
# Made by `make curves`, which runs the benches of benches/curves.toml into
# build/curves and then this script. It writes doc/curves/psrr.png, loop.png,
# step.png, wake.png, pd_temperature.png and ground_current.png, committed
# beside it.
import argparse
import io
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from ldomeas.loop import LoopError, margins, tian_loop_gain  # noqa: E402
from ldomeas.wrdata import WrdataError, read_wrdata, read_wrdata_real  # noqa: E402

#------------------------------------------------------------------------------
# runs and picture size
#------------------------------------------------------------------------------
PSRR_CORNERS = ("typical", "sf_cold", "fs_hot")
RAILS        = ("1.6", "1.95")
LOOP_CORNERS = ("typical",)
STEP_CORNERS = ("typical", "slow_cold", "fast_hot")
WAKE_CORNER  = "typical"
PD_CORNER    = "fast_hot"
IQ_CORNERS   = ("typical", "fs_hot")
IQ_COLUMNS   = {"ground_cold_a": "-20 °C", "ground_room_a": "27 °C", "ground_hot_a": "85 °C"}
LOADS        = ("50u", "500u")

FIGURE_INCHES = (8.0, 5.0)
DPI           = 100
COLOURS       = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
                 "sf_cold": "tab:cyan", "fs_hot": "tab:orange"}
LINES         = {"50u": "--", "500u": "-"}
LOAD_LABELS   = {"50u": "50 µA", "500u": "0.5 mA"}
PALETTE       = 128
MADE_BY       = "doc/plot_curves.py (make curves)"


class CurveError(ValueError):
    pass


#------------------------------------------------------------------------------
# measures
#------------------------------------------------------------------------------
def psrr_db(vin, vout):
    """Supply rejection in dB, input pin over output."""
    vin, vout = np.asarray(vin, dtype=complex), np.asarray(vout, dtype=complex)
    if np.any(vout == 0):
        raise CurveError("the output has no response to the supply")
    return 20 * np.log10(np.abs(vin / vout))


def at_frequency(freq, values, at):
    """A curve's value at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise CurveError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def first_rise(time, values, level):
    """Time at which a record first rises through level, linearly interpolated."""
    values = np.asarray(values, dtype=float)
    above = values >= level
    if above[0]:
        raise CurveError(f"the record starts at or above {level:g}")
    if not above.any():
        raise CurveError(f"the record never reaches {level:g}")
    k = int(np.argmax(above))
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def limit_code(bit0, bit1, bit2, threshold):
    """Current-limit code from its three bit voltages."""
    bits = [np.asarray(bit, dtype=float) > threshold for bit in (bit0, bit1, bit2)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def step_excursions(vout, load):
    """Undershoot at the load's rising edge and overshoot at its falling edge, in volts.

    Each is taken from the output at the last point before its edge leaves
    the level it starts from, which must be flat to one part in a million.
    """
    vout, load = np.asarray(vout, dtype=float), np.asarray(load, dtype=float)
    low, high = load.min(), load.max()
    margin = 1e-6 * (high - low)
    if high <= low or load[0] > low + margin or load[-1] > low + margin:
        raise CurveError("the load does not step up from its start and back down")
    rise = int(np.argmax(load > low + margin)) - 1
    top = rise + int(np.argmax(load[rise:] > high - margin))
    fall = top + int(np.argmax(load[top:] < high - margin)) - 1
    undershoot = vout[rise] - vout[rise:fall].min()
    overshoot = vout[fall:].max() - vout[fall]
    return float(undershoot), float(overshoot)


#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------
def corners(config):
    """Every [[corner]] of a configuration and the files it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CurveError(f"{path}: {error}") from error
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
        include = data.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
    return found


def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def vector(vectors, name, path):
    if name not in vectors:
        raise CurveError(f"{path}: no vector {name}")
    return vectors[name]


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C)"


def load_psrr(runs, corner):
    curves = {}
    for rail in RAILS:
        for load in LOADS:
            path = run_folder(runs, "psrr_curve", corner) / f"psrr_{load}_{rail}.dat"
            freq, vectors = read_wrdata(path)
            curves[rail, load] = (freq, psrr_db(vector(vectors, "v(vin)", path), vector(vectors, "v(vout)", path)))
    return curves


def load_loop(runs, corner):
    curves = {}
    for load in LOADS:
        folder = run_folder(runs, "loop_curve", corner)
        freq, voltage_run = read_wrdata(folder / f"loop_{load}_tv.dat")
        freq_i, current_run = read_wrdata(folder / f"loop_{load}_ti.dat")
        if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
            raise CurveError(f"{folder}: the two runs at {load} have different frequency points")
        gain = tian_loop_gain(
            vector(voltage_run, "v(x)", folder),
            vector(voltage_run, "v(y)", folder),
            vector(current_run, "i(vi)", folder),
        )
        curves[load] = (freq, gain, margins(freq, gain))
    return curves


def load_step(runs, corner):
    path = run_folder(runs, "step_curve", corner) / "step.dat"
    time, vectors = read_wrdata_real(path)
    vout, load = vector(vectors, "v(vout)", path), vector(vectors, "iload_a", path)
    return time, vout, load, step_excursions(vout, load)


def load_wake(runs, corner):
    path = run_folder(runs, "wake_curve", corner["name"]) / "wake.dat"
    time, vectors = read_wrdata_real(path)
    names = ["v(en)", "v(en_bias)", "v(en_amp)", "v(ilim0)", "v(ilim1)", "v(ilim2)", "v(ready)", "v(vout)"]
    trace = {name: vector(vectors, name, path) for name in names}
    threshold = corner["vdd"] / 2
    code = limit_code(trace["v(ilim0)"], trace["v(ilim1)"], trace["v(ilim2)"], threshold)
    enabled = first_rise(time, trace["v(en)"], threshold)
    ready = first_rise(time, trace["v(ready)"], threshold)
    return time, trace, code, (enabled, ready)


def load_pd(runs, corner):
    path = run_folder(runs, "pd_curve", corner) / "pd_temperature.dat"
    temperature, vectors = read_wrdata_real(path)
    current = vector(vectors, "input_a", path)
    if np.any(current <= 0):
        raise CurveError(f"{path}: an input current is not positive")
    return temperature, current


def load_iq(runs, corner):
    path = run_folder(runs, "iq_curve", corner) / "iq_load.dat"
    load, vectors = read_wrdata_real(path)
    columns = {name: vector(vectors, name, path) for name in IQ_COLUMNS}
    if any(np.any(values <= 0) for values in columns.values()):
        raise CurveError(f"{path}: a ground current is not positive")
    return load, columns


#------------------------------------------------------------------------------
# pictures
#------------------------------------------------------------------------------
def save(figure, out, name):
    figure.tight_layout()
    rendered = io.BytesIO()
    figure.savefig(rendered, dpi=DPI, format="png")
    plt.close(figure)

    # A palette keeps the antialiased curves well under 100 kB.
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", MADE_BY)
    image = Image.open(rendered).convert("RGB").quantize(colors=PALETTE)
    image.save(out / name, optimize=True, pnginfo=info)
    print(f"wrote {out / name}")


def plot_psrr(psrr, table, out):
    figure, panels = plt.subplots(1, len(RAILS), sharey=True, figsize=(FIGURE_INCHES[0] * 1.5, FIGURE_INCHES[1]))
    for axes, rail in zip(panels, RAILS):
        for name, curves in psrr.items():
            for load in LOADS:
                freq, values = curves[rail, load]
                axes.semilogx(freq, values, LINES[load], color=COLOURS[name],
                              label=f"{name} ({table[name]['process']}, {table[name]['temp']:g} °C), {LOAD_LABELS[load]}")
        axes.set_xlim(10, 100e6)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(f"VIN {rail} V")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("PSRR referred to VIN (dB)")
    panels[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Supply rejection, 50 pF load")
    save(figure, out, "psrr.png")


def plot_loop(loop, table, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for name, curves in loop.items():
        for load, (freq, gain, result) in curves.items():
            label = f"{corner_label(table[name])}, {LOAD_LABELS[load]}, PM {result.phase_margin_deg:.0f}°"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), LINES[load], color=COLOURS[name], label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), LINES[load], color=COLOURS[name])
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_xlim(10, 1e9)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Loop gain by Tian's method, 50 pF load")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8, loc="lower left")
    save(figure, out, "loop.png")


def plot_step(step, table, out):
    figure, (current, output) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES,
                                             gridspec_kw={"height_ratios": [1, 3]})
    for name, (time, vout, load, _) in step.items():
        output.plot(time * 1e6, vout, color=COLOURS[name], label=f"{corner_label(table[name])}")
    first = next(iter(step.values()))
    current.plot(first[0] * 1e6, first[2] * 1e3, color="black", label="load, 50 µA to 0.5 mA, 1 µs edges")
    current.set_ylabel("Load (mA)")
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("Time (µs)")
    current.set_title("Load step, 50 pF load")
    for axes in (current, output):
        axes.grid(True, alpha=0.3)
    current.legend(fontsize=8, loc="upper right")
    output.legend(fontsize=8, loc="lower right")
    save(figure, out, "step.png")


def plot_wake(wake, corner, out):
    time, trace, code, (enabled, ready) = wake
    figure, (logic, limit, output) = plt.subplots(3, 1, sharex=True, figsize=FIGURE_INCHES,
                                                  gridspec_kw={"height_ratios": [2, 1, 2]})
    microseconds = time * 1e6

    # logic levels, stacked
    signals = [("READY", "v(ready)"), ("EN_AMP", "v(en_amp)"), ("EN_BIAS", "v(en_bias)"), ("EN", "v(en)")]
    for row, (label, name) in enumerate(signals):
        logic.plot(microseconds, 1.5 * row + trace[name] / corner["vdd"], color="black", linewidth=1)
    logic.set_yticks([1.5 * row + 0.5 for row in range(len(signals))], [label for label, _ in signals])
    logic.set_ylim(-0.3, 1.5 * len(signals) - 0.2)

    limit.step(microseconds, code, where="post", color="tab:purple")
    limit.set_ylabel("ILIM code")
    limit.set_yticks([0, 7])
    limit.set_ylim(-0.5, 7.5)

    output.plot(microseconds, trace["v(vout)"], color=COLOURS[corner["name"]],
                label=f"VOUT, {corner_label(corner)}, 0.5 mA")
    output.axvline(ready * 1e6, color="grey", linestyle=":",
                   label=f"READY {(ready - enabled) * 1e6:.1f} µs after EN")
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("Time (µs)")
    logic.set_title("Wake-up sequence, 2.4 kΩ and 50 pF load")
    for axes in (logic, limit, output):
        axes.grid(True, alpha=0.3)
    output.legend(fontsize=8, loc="lower right")
    save(figure, out, "wake.png")


def plot_pd(pd, corner, out):
    temperature, current = pd
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.semilogy(temperature, current * 1e6, "o-", color=COLOURS[corner["name"]],
                  label=f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V), VOUT held at 0 V")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Input current in power-down (µA)")
    axes.set_title("Power-down input current")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, out, "pd_temperature.png")


def plot_iq(iq, table, out):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    styles = dict(zip(IQ_COLUMNS, (":", "-", "--")))
    for name, (load, columns) in iq.items():
        for column, label in IQ_COLUMNS.items():
            axes.plot(load * 1e6, columns[column] * 1e6, styles[column], marker="o", markersize=3,
                      color=COLOURS[name], label=f"{name} ({table[name]['process']}, {table[name]['vdd']:g} V), {label}")
    axes.set_xlabel("Load (µA)")
    axes.set_ylabel("Ground current, input less load (µA)")
    axes.set_title("Ground current against load and temperature")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out, "ground_current.png")


#------------------------------------------------------------------------------
# figures read off the curves
#------------------------------------------------------------------------------
def report(psrr, loop, step, wake, pd, iq):
    rows = []
    for name, curves in psrr.items():
        for (rail, load), (freq, values) in curves.items():
            rows.append((f"PSRR at 1 MHz, {name}, {load}, {rail} V", at_frequency(freq, values, 1e6), "dB"))
    for name, curves in loop.items():
        for load, (_, _, result) in curves.items():
            rows.append((f"phase margin, {name}, {load}", result.phase_margin_deg, "deg"))
            rows.append((f"crossover, {name}, {load}", result.crossover_hz / 1e6, "MHz"))
    for name, (_, _, _, (undershoot, overshoot)) in step.items():
        rows.append((f"undershoot, {name}", undershoot * 1e3, "mV"))
        rows.append((f"overshoot on release, {name}", overshoot * 1e3, "mV"))
    _, trace, _, (enabled, ready) = wake
    rows.append((f"ready after EN, {WAKE_CORNER}", (ready - enabled) * 1e6, "us"))
    rows.append((f"VOUT at the end of wake, {WAKE_CORNER}", trace["v(vout)"][-1], "V"))
    temperature, current = pd
    for k in (0, -1):
        rows.append((f"power-down input at {temperature[k]:g} C, {PD_CORNER}", current[k] * 1e6, "uA"))
    for name, (load, columns) in iq.items():
        for k in (0, -1):
            rows.append((f"ground current at {load[k] * 1e6:g} uA, 85 C, {name}", columns["ground_hot_a"][k] * 1e6, "uA"))
    width = max(len(row[0]) for row in rows)
    for label, value, unit in rows:
        print(f"{label:<{width}}  {value:10.4g} {unit}")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves from the curve benches")
    parser.add_argument("--runs", default=ROOT / "build" / "curves", type=Path, help="folder of BENCH_CORNER runs")
    parser.add_argument("--config", default=ROOT / "build" / "curves.toml", type=Path, help="configuration run")
    parser.add_argument("--out", default=ROOT / "doc" / "curves", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv[1:])

    # every curve is read before any picture is written
    try:
        table = corners(args.config)
        needed = set(PSRR_CORNERS + LOOP_CORNERS + STEP_CORNERS + IQ_CORNERS + (WAKE_CORNER, PD_CORNER))
        if missing := sorted(needed - set(table)):
            raise CurveError(f"{args.config}: no corner {', '.join(missing)}")
        psrr = {name: load_psrr(args.runs, name) for name in PSRR_CORNERS}
        loop = {name: load_loop(args.runs, name) for name in LOOP_CORNERS}
        step = {name: load_step(args.runs, name) for name in STEP_CORNERS}
        wake = load_wake(args.runs, table[WAKE_CORNER])
        pd = load_pd(args.runs, PD_CORNER)
        iq = {name: load_iq(args.runs, name) for name in IQ_CORNERS}
    except (CurveError, LoopError, WrdataError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_psrr(psrr, table, args.out)
    plot_loop(loop, table, args.out)
    plot_step(step, table, args.out)
    plot_wake(wake, table[WAKE_CORNER], args.out)
    plot_pd(pd, table[PD_CORNER], args.out)
    plot_iq(iq, table, args.out)
    report(psrr, loop, step, wake, pd, iq)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
