import argparse
import sys

import numpy as np

from samlux import prbs

MIN_POINTS = 300
CORRELATION_STEPS = 100
PHASE_STEPS = 50
DELAY_SEARCH_BITS = 4

# a dead chain still shows some millivolts of feedthrough and settling, far below any
# eye worth reading, so a smaller output span fails the run
MIN_OUTPUT_SPAN = 5e-3


class WaveformError(Exception):
    pass


def load(path, names=("vdiff", "vsrc")):
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: header does not start with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None

    table = np.array(rows).reshape(-1, len(header))
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or infinite value")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    if len(time) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(time)} points, at least {MIN_POINTS} needed")
    return (time,) + tuple(table[:, header.index(name)] for name in names)


def resample(time, values, step):
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def chain_delay(time, out, source, bit_period):
    step = bit_period / CORRELATION_STEPS
    _, out_uniform = resample(time, out, step)
    _, source_uniform = resample(time, source, step)
    out_uniform = out_uniform - out_uniform.mean()
    source_uniform = source_uniform - source_uniform.mean()

    lags = np.arange(DELAY_SEARCH_BITS * CORRELATION_STEPS + 1)
    if len(out_uniform) <= 2 * lags[-1]:
        raise WaveformError("run too short for the delay search")
    correlation = np.array([
        np.mean(out_uniform[lag:] * source_uniform[:len(source_uniform) - lag]) for lag in lags
    ])

    # signed maximum, so an inverted output is not locked on its negative peak
    peak = int(np.argmax(correlation))
    fraction = 0.0
    if 0 < peak < lags[-1]:
        left, centre, right = correlation[peak - 1:peak + 2]
        curvature = left - 2 * centre + right
        if curvature < 0:
            fraction = 0.5 * (left - right) / curvature
    return (peak + fraction) * step


def bit_centres(start, bit_period, first, count):
    return start + (np.arange(first, first + count) + 0.5) * bit_period


def source_bits(time, source, centres):
    threshold = (source.max() + source.min()) / 2
    return np.interp(centres, time, source) > threshold


def require_span(time, first, last, what):
    if first < time[0] or last > time[-1]:
        raise WaveformError(
            f"run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"{what} needs {first * 1e9:.3f} to {last * 1e9:.3f} ns"
        )


def decode(time, out, source, bit_period, start, bits, min_span=MIN_OUTPUT_SPAN):
    centres = bit_centres(start, bit_period, 0, bits)
    sent = source_bits(time, source, centres)
    if sent.all() or not sent.any():
        raise WaveformError(f"source holds one level over the {bits} decoded bits")

    delay = chain_delay(time, out, source, bit_period)
    require_span(time, start, start + bits * bit_period + delay, f"decoding {bits} bits")
    window = (time >= start + delay) & (time <= start + bits * bit_period + delay)
    if not window.any():
        raise WaveformError("no output point in the decoded window")
    span = out[window].max() - out[window].min()
    if span < min_span:
        raise WaveformError(
            f"output spans {span * 1e3:.3g} mV over the decoded bits, at least {min_span * 1e3:g} mV needed")
    threshold = (out[window].max() + out[window].min()) / 2
    received = np.interp(centres + delay, time, out) > threshold
    return int(np.count_nonzero(sent != received)), delay


def eye_height(time, out, source, bit_period, start, period_bits=prbs.PERIOD_BITS):
    delay = chain_delay(time, out, source, bit_period)
    centres = bit_centres(start, bit_period, period_bits, period_bits)
    phases = np.linspace(delay - bit_period, delay + bit_period, 2 * PHASE_STEPS + 1)
    require_span(time, centres[0] + phases[0], centres[-1] + phases[-1], "the eye of the second period")

    ones = source_bits(time, source, centres)
    if ones.all() or not ones.any():
        raise WaveformError("source holds one level over the second period")

    heights = []
    for phase in phases:
        samples = np.interp(centres + phase, time, out)
        heights.append(samples[ones].min() - samples[~ones].max())
    best = int(np.argmax(heights))
    return heights[best], phases[best]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samlux.eye")
    parser.add_argument("file")
    parser.add_argument("--bits", type=int, default=32)
    parser.add_argument("--eye", action="store_true")
    parser.add_argument("--bit-period-ps", type=float, default=prbs.BIT_PERIOD * 1e12)
    parser.add_argument("--start-ns", type=float, default=prbs.START * 1e9)
    arguments = parser.parse_args(argv)
    bit_period = arguments.bit_period_ps * 1e-12
    start = arguments.start_ns * 1e-9

    try:
        if arguments.bits < 1:
            raise WaveformError(f"--bits {arguments.bits}, at least 1 needed")
        time, out, source = load(arguments.file)
        errors, delay = decode(time, out, source, bit_period, start, arguments.bits)
        if arguments.eye:
            height, phase = eye_height(time, out, source, bit_period, start)
    except WaveformError as error:
        print(f"samlux.eye: {error}", file=sys.stderr)
        return 1

    print(f"bit_errors = {errors}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    if arguments.eye:
        print(f"eye_height_mv = {height * 1e3:.3f}")
        print(f"eye_phase_ps = {phase * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
