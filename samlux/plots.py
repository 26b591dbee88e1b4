import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from samlux import eye, prbs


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

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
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
