#------------------------------------------------------------------------------
# spectra.py : long ripple spectra of the fitted model
#------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "python"))

import numpy as np  # noqa: E402

import run  # noqa: E402
from ldomeas.model import ModelError, read_table  # noqa: E402
from ldomeas.spectra import (ASK_HZ, CARRIER_HZ, SpectraError, at, full_wave, half_wave, tone,  # noqa: E402
                             worst_in_band)
from ldomeas.wrdata import WrdataError, read_wrdata  # noqa: E402

POINTS = [(corner, load) for corner in ("typical", "slow_cold", "fast_hot") for load in ("50u", "500u")]
MARKS = [1e3, 1e4, 1e5, 1e6, 1e7, CARRIER_HZ, 2 * CARRIER_HZ, 1e8]

# rail shapes: ripple peak to peak, ASK dip and ripple depth
FULL_WAVE = {"ripple": 0.1, "dip": 0.05, "depth": 0.1}
HALF_WAVE = {"ripple": 0.1}

AC = "op\nac dec 20 1k 100meg\nwrdata spectra_ac.dat v(@VIN@) v(@VOUT@)"
TRAN = "tran {step} {stop} 0 {step}\nlinearize v(@VIN@) v(@VOUT@)\nwrdata spectra_{name}.dat v(@VIN@) v(@VOUT@)"


#------------------------------------------------------------------------------
# one corner and load
#------------------------------------------------------------------------------
def deck(folder, ripple, analysis):
    defined = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", (folder / "header.spice").read_text())}
    lines, index, _, pins = run.frame(run.PSRR_BENCH, defined)
    lines[index] = run.model_instance(pins)
    rail = run.element(lines, "Vrail")
    if rail[2] != "0":
        raise run.BenchError("the rail source is not returned to ground")
    position = next(k for k, line in enumerate(lines) if line.split()[:1] == rail[:1])
    lines[position] = " ".join([rail[0], rail[1], "ripple", *rail[3:]])
    return run.fill("spectra.sp", {
        "HEADER": str(folder / "header.spice"), "CARD": str(folder / "ldo_fit.model"), "OSDI": str(folder / "ldo_model.osdi"),
        "FRAME": "\n".join(lines), "RIPPLE": ripple, "ANALYSIS": analysis, "VIN": pins["VIN"], "VOUT": pins["VOUT"],
    }), pins


def record(folder, pins, name, settle):
    time, vectors = read_table(folder / f"spectra_{name}.dat")
    keep = time >= settle
    return time[keep], vectors[f"v({pins['VIN']})"][keep], vectors[f"v({pins['VOUT']})"][keep]


def rejection(time, vin, vout, freq):
    return 20 * math.log10(tone(time, vin, freq) / tone(time, vout, freq))


def measure(folder):
    figures = {}

    # AC, with the ripple source at zero so the model sits at its fitted point
    text, pins = deck(folder, "0", AC)
    run.simulate(folder, "spectra_ac", text)
    freq, vectors = read_wrdata(folder / "spectra_ac.dat")
    psrr = 20 * np.log10(np.abs(vectors[f"v({pins['VIN']})"] / vectors[f"v({pins['VOUT']})"]))
    for mark in MARKS:
        figures[f"psrr_{mark:.4g}_db"] = at(freq, psrr, mark)
    for low, high in ((1e3, 1e5), (1e6, 1e7), (1e7, 1e8)):
        figures[f"worst_{low:.0e}_{high:.0e}_db"], figures[f"worst_{low:.0e}_{high:.0e}_hz"] = worst_in_band(freq, psrr, low, high)

    # against the transistors of the same fit run, up to its 100 MHz
    grid, transistor = read_wrdata(folder / "psrr_fit_transistor.dat")
    transistor = 20 * np.log10(np.abs(transistor[f"v({pins['VIN']})"] / transistor[f"v({pins['VOUT']})"]))
    model = np.interp(np.log10(grid), np.log10(freq), psrr)
    for low, high in ((1e3, 1e6), (1e6, 1e7), (1e7, 1e8)):
        inside = (grid >= low) & (grid <= high)
        figures[f"deviation_{low:.0e}_{high:.0e}_db"] = float(np.max(np.abs(model - transistor)[inside]))

    # full-wave carrier with its ASK envelope: six ASK periods, the first to settle
    text, _ = deck(folder, full_wave(**FULL_WAVE), TRAN.format(step="1n", stop="60u", name="full"))
    run.simulate(folder, "spectra_full", text)
    time, vin, vout = record(folder, pins, "full", 10e-6)
    figures.update(full_vin_mvpp=1e3 * np.ptp(vin), full_vout_mvpp=1e3 * np.ptp(vout),
                   full_reject_ripple_db=rejection(time, vin, vout, 2 * CARRIER_HZ),
                   full_reject_ask_db=rejection(time, vin, vout, ASK_HZ))

    # half-wave carrier
    text, _ = deck(folder, half_wave(**HALF_WAVE), TRAN.format(step="0.25n", stop="5u", name="half"))
    run.simulate(folder, "spectra_half", text)
    time, vin, vout = record(folder, pins, "half", 2e-6)
    figures.update(half_vin_mvpp=1e3 * np.ptp(vin), half_vout_mvpp=1e3 * np.ptp(vout),
                   half_reject_ripple_db=rejection(time, vin, vout, CARRIER_HZ))
    return figures, (freq, psrr, grid, transistor)


#------------------------------------------------------------------------------
# records
#------------------------------------------------------------------------------
def refusals(fits):
    """Rows of the model bench that signoff did not find met in the fit run,
    as 'row: status at point'; a run without its table refuses everything."""
    path = fits / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        return [f"{path}: {error.strerror}"]
    header = [cell.strip().lower() for cell in lines[0].strip("|").split("|")] if lines else []
    if not {"row", "status", "where"} <= set(header):
        return [f"{path}: no Row, Where and Status columns"]
    rows = [dict(zip(header, (cell.strip() for cell in line.strip().strip("|").split("|"))))
            for line in lines[2:] if line.startswith("|")]
    if not rows:
        return [f"{path}: no rows"]
    return [f"{row['row']}: {row['status']} at {row['where']}" for row in rows if not row["status"].startswith("met")]


def write_csv(path, command, rows, columns):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "iload", "status", *columns])
        for (corner, load), (status, figures) in rows.items():
            writer.writerow([corner, load, status, *(f"{figures[name]:.4g}" if name in figures else "" for name in columns)])


def table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, row(header), rule, *map(row, body), rule, ""]


def write_rst(path, command, rows, picture):
    def cell(figures, name, digits=1):
        return f"{figures[name]:.{digits}f}" if name in figures else "-"

    done = {point: figures for point, (_, figures) in rows.items()}
    text = [f".. made by: {command}", "", "Supply ripple spectra of the regulator model", "=" * 44, "",
            "The spectra come from the Verilog-A model, fitted at each corner and load from the block simulations "
            "of the model bench, in the frame of the psrr bench: the rail behind 20 ohm with 50 pF at the input pin, "
            "a 50 pF MIM load and an ideal load current. PSRR is referred to the input pin. Every card used here "
            "met each of the model bench's rows in the same run, and a run in which any card misses one writes "
            "no spectra.", "",
            "1 Rejection against frequency", "-" * 30, "",
            "The following table gives the model's PSRR in dB at marked frequencies, and its largest distance "
            "from the transistors of the same fit run below and above 1 MHz.", ""]
    header = ["Corner", "Load", "1 kHz", "100 kHz", "1 MHz", "10 MHz", "27.12 MHz", "100 MHz", "Dev. <1 MHz", "Dev. 1-100 MHz"]
    body = [[corner, load, cell(f, "psrr_1000_db"), cell(f, "psrr_1e+05_db"), cell(f, "psrr_1e+06_db"),
             cell(f, "psrr_1e+07_db"), cell(f, "psrr_2.712e+07_db"), cell(f, "psrr_1e+08_db"),
             cell(f, "deviation_1e+03_1e+06_db", 2),
             f"{max(f['deviation_1e+06_1e+07_db'], f['deviation_1e+07_1e+08_db']):.1f}"] for (corner, load), f in done.items()]
    text += table(header, body)
    text += [f".. image:: {picture.name}", "   :width: 90%", "",
             "2 Rectifier ripple", "-" * 18, "",
             f"The full-wave shape is a rectified {CARRIER_HZ / 1e6:.2f} MHz carrier, {1e3 * FULL_WAVE['ripple']:.0f} mV "
             f"peak to peak at {2 * CARRIER_HZ / 1e6:.2f} MHz, whose rail dips by {1e3 * FULL_WAVE['dip']:.0f} mV and whose "
             f"ripple shrinks by {100 * FULL_WAVE['depth']:.0f} % in the low half of a {ASK_HZ / 1e3:.0f} kHz ASK square wave. "
             f"The half-wave shape is {1e3 * HALF_WAVE['ripple']:.0f} mV peak to peak at the carrier. "
             "The following table gives the ripple at the input pin and the output, and the rejection of each line.", ""]
    header = ["Corner", "Load", "Full in mVpp", "Full out mVpp", "27.12 MHz dB", "ASK dB",
              "Half in mVpp", "Half out mVpp", "13.56 MHz dB"]
    body = [[corner, load, cell(f, "full_vin_mvpp"), cell(f, "full_vout_mvpp", 2), cell(f, "full_reject_ripple_db"),
             cell(f, "full_reject_ask_db"), cell(f, "half_vin_mvpp"), cell(f, "half_vout_mvpp", 2),
             cell(f, "half_reject_ripple_db")] for (corner, load), f in done.items()]
    text += table(header, body)
    text += ["3 Validity", "-" * 10, "",
             "The model follows the transistors within the deviations of the first table, and the model bench "
             "holds it within 3 dB of them from 1 to 10 MHz at its own load and at 1 MHz at the other load. Above "
             "10 MHz no row holds it, and the rejection passes through notches where a small error in the OTA's "
             "supply path moves the figure by several decibels.", ""]
    path.write_text("\n".join(text))


def plot(path, command, curves):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.2), dpi=100)
    for (corner, load), (freq, psrr, grid, transistor) in curves.items():
        line, = axes.semilogx(freq, psrr, label=f"{corner} {load}A", linewidth=1.2)
        axes.semilogx(grid, transistor, linestyle=":", color=line.get_color(), linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_xlim(1e3, 1e8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, title="model, transistors dotted", title_fontsize=7)
    figure.text(0.01, 0.01, f"made by: {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Description": f"made by: {command}"})


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="long ripple spectra of the fitted model")
    parser.add_argument("fits", type=Path, help="--out folder of the model bench's signoff run")
    parser.add_argument("records", type=Path, help="folder for spectra.csv, spectra.rst and spectra.png")
    parser.add_argument("--command", default="make spectra", help="the command named in the records")
    args = parser.parse_args(argv[1:])

    # signoff's own start-up file: one thread, the kit's compatibility mode
    startup = args.fits.resolve() / "spice"
    if not (startup / ".spiceinit").exists():
        print(f"spectra: {startup}/.spiceinit is missing; run the model bench under signoff first", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(startup)

    # A card whose fit or agreement failed gives no spectra, and then
    # nothing is written at all.
    refused = refusals(args.fits.resolve())
    rows, curves = {}, {}
    for corner, load in POINTS if not refused else ():
        folder = args.fits.resolve() / "spec" / "model" / f"{corner}_iload_{load}"
        if not (folder / "ldo_fit.model").exists():
            refused.append(f"{corner} {load}: the fit wrote no card")
            continue
        try:
            figures, curves[corner, load] = measure(folder)
            rows[corner, load] = ("ok", figures)
        except (run.BenchError, ModelError, SpectraError, WrdataError, OSError, KeyError) as error:
            refused.append(f"{corner} {load}: {error}")
    if refused:
        for line in refused:
            print(f"spectra refused: {line}", file=sys.stderr)
        return 1

    # the picture first, so a missing plotter also leaves the records alone
    drawn = args.fits.resolve() / "spectra.png"
    try:
        plot(drawn, args.command, curves)
    except ImportError as error:
        print(f"spectra refused: no plot ({error})", file=sys.stderr)
        return 1

    columns = sorted({name for _, figures in rows.values() for name in figures})
    args.records.mkdir(parents=True, exist_ok=True)
    write_csv(args.records / "spectra.csv", args.command, rows, columns)
    picture = args.records / "spectra.png"
    shutil.copyfile(drawn, picture)
    write_rst(args.records / "spectra.rst", args.command, rows, picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
