import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from samlux import blocks, eye, model, prbs

SIZE = (5, 3.2)
DPI = 100


def eye_diagram(source_file, png, title):
    time, out, source = eye.load(source_file)
    bit_period = prbs.BIT_PERIOD
    delay = eye.chain_delay(time, out, source, bit_period)
    height, phase = eye.eye_height(time, out, source, bit_period, prbs.START)

    # the second pattern period, folded over two bits with the best phase in the middle
    first = prbs.START + prbs.PERIOD_BITS * bit_period + phase - 0.5 * bit_period
    last = first + prbs.PERIOD_BITS * bit_period
    window = (time >= first) & (time < last)
    folded = np.mod(time[window] - first, 2 * bit_period)
    breaks = np.flatnonzero(np.diff(folded) < 0) + 1

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for piece_time, piece_out in zip(np.split(folded, breaks), np.split(out[window], breaks)):
        axes.plot(piece_time * 1e12, piece_out * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(bit_period * 1e12, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time in two bit periods (ps)")
    axes.set_ylabel("termination voltage (mV)")
    axes.set_title(f"{title}: eye {height * 1e3:.1f} mV, delay {delay * 1e12:.0f} ps", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def finish(figure, axes, png):
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def transimpedance_curves(runs, png):
    # transistors from the model bench's own chain run, the model dashed over them
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, (corner, run) in enumerate(runs.items()):
        chain = blocks.read_table(run["folder"] / "chain_ac.txt",
                                  ("in", "tia_out", "ref_out", "gain_out", "line_in", "term"))
        colour = f"C{index}"
        axes.semilogx(chain["frequency"], 20 * np.log10(np.abs(chain["term"])), color=colour, label=corner)
        response = model.chain_transimpedance(run["parameters"], 2j * np.pi * model.GRID)
        axes.semilogx(model.GRID, 20 * np.log10(np.abs(response)), color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlim(1e7, 2e10)
    axes.set_ylim(40, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("at the termination, extracted core (solid) and model (dashed)", fontsize=9)
    finish(figure, axes, png)


def noise_curves(files, png):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, path in files.items():
        table = blocks.read_density_columns(path, ("inoise_spectrum", "onoise_spectrum"))
        axes.semilogx(table["frequency"], table["inoise_spectrum"] * 1e12, label=corner)
    axes.set_xlim(1e6, 2e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/rtHz)")
    axes.set_title("input-referred, both TIAs counted", fontsize=9)
    finish(figure, axes, png)


def trim_curves(offsets, png):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, by_code in offsets.items():
        codes = sorted(by_code)
        axes.plot(codes, [by_code[code] for code in codes], marker=".", linewidth=0.8, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output offset (mV)")
    axes.set_title("dc offset between outp and outn, no mismatch", fontsize=9)
    finish(figure, axes, png)


def db_curves(files, png, column, ylabel, title, limit=None):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, path in files.items():
        table = blocks.read_density_columns(path, (column,), signed=True)
        axes.semilogx(table["frequency"], table[column], label=corner)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    finish(figure, axes, png)


def s22_curves(files, png):
    db_curves(files, png, "s22_mag_db", "S22 (dB)", "differential, against 50 ohm a side", limit=-10)


def supply_curves(files, png, limit=None):
    db_curves(files, png, "supply_gain", "differential output per volt (dB)",
              "supply rejection, dark and with 50 uA drawn, mid-scale code", limit=limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samlux.plots")
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--title", default="PRBS7 at 4 Gb/s")
    arguments = parser.parse_args(argv)
    try:
        eye_diagram(arguments.waveform, arguments.png, arguments.title)
    except eye.WaveformError as error:
        print(f"samlux.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
