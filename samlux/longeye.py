import argparse
import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.special import erfc, log_ndtr, logsumexp

from samlux import eye, model, prbs

MIN_BITS = 2 ** 15
SAMPLES_PER_BIT = 32
DELAY_SLICE_BITS = 1024
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold", "slow_hot_bcs")
PATTERNS = {"prbs7": 7, "prbs15": 15}

# noise seeds, one per corner and pattern
SEEDS = {
    ("typ", "prbs7"): 7001,
    ("typ", "prbs15"): 15001,
    ("slow_hot", "prbs7"): 7002,
    ("slow_hot", "prbs15"): 15002,
    ("slow_cold", "prbs7"): 7003,
    ("slow_cold", "prbs15"): 15003,
    ("fast_cold", "prbs7"): 7004,
    ("fast_cold", "prbs15"): 15004,
    ("slow_hot_bcs", "prbs7"): 7005,
    ("slow_hot_bcs", "prbs15"): 15005,
}

FIGURES = (
    "ideal_swing_mv", "eye_isi_mv", "eye_noise_mv", "isi_closure_mv", "threshold_mv",
    "sigma_mv", "sigma_density_mv", "phase_ps", "phase_noise_ps", "q_worst", "ber_estimate", "ber_log10", "errors",
)


class LongEyeError(Exception):
    pass


# pattern and photocurrent

def prbs_bits(order, count):
    # x^order + x^(order - 1) + 1 from a seed of all ones, as samlux.prbs does for prbs7
    mask = (1 << order) - 1
    state = mask
    bits = np.empty(count, dtype=bool)
    for index in range(count):
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | feedback) & mask
        bits[index] = feedback
    return bits


def pattern(order, min_bits=MIN_BITS):
    # whole periods only, so the record is periodic: circular convolution then gives the exact
    # steady state, and the far end's slow coupling tail needs no lead-in
    period = 2 ** order - 1
    return prbs_bits(order, -(-min_bits // period) * period)


def photocurrent(bits, samples_per_bit=SAMPLES_PER_BIT, edge=prbs.EDGE):
    # nrz with linear edges centred on the bit boundaries, the record wrapping round at its end
    position = np.arange(len(bits) * samples_per_bit) / samples_per_bit
    boundary = np.rint(position).astype(int)
    rise = np.clip((position - boundary) * prbs.BIT_PERIOD / edge + 0.5, 0, 1)
    before = bits[(boundary - 1) % len(bits)].astype(float)
    after = bits[boundary % len(bits)].astype(float)
    return prbs.AMPLITUDE * (before + (after - before) * rise)


# records in the frequency domain

def frequency_grid(count, step):
    return np.fft.rfftfreq(count, step)


def filtered(record, response):
    return np.fft.irfft(np.fft.rfft(record) * response, n=len(record))


def noise_bins(density, count):
    # no noise at dc, which the coupling blocks, nor in the nyquist bin, which irfft takes as real
    carried = np.array(density, dtype=float)
    carried[0] = 0
    if count % 2 == 0:
        carried[-1] = 0
    return carried


def band_power(density, count, step):
    return float(np.sum(noise_bins(density, count)) / (count * step))


def noise_record(density, count, step, rng):
    # each bin's complex amplitude adds density x bin width to the record's variance
    carried = noise_bins(density, count)
    scale = count * np.sqrt(carried / (count * step)) / 2
    spectrum = scale * (rng.standard_normal(len(carried)) + 1j * rng.standard_normal(len(carried)))
    return np.fft.irfft(spectrum, n=count)


# the model's chain

def chain_response(parameters, frequency):
    # per current drawn out of the input, so '1' bits sit high as on the benches; none at dc,
    # which the far end's coupling blocks
    response = np.zeros(len(frequency), dtype=complex)
    response[1:] = model.chain_transimpedance(parameters, 2j * math.pi * frequency[1:])
    return response


def chain_density(parameters, frequency):
    # zero outside the block .noise runs, where model.noise_densities would hold the end values
    measured = parameters.noise.frequency
    inside = (frequency >= measured[0]) & (frequency <= measured[-1])
    density = np.zeros(len(frequency))
    density[inside] = sum(model.noise_densities(parameters, frequency[inside]).values())
    return density


def ideal_swing(parameters):
    chain = model.chain_transimpedance(parameters, 2j * math.pi * model.GRID)
    return model.midband(model.GRID, chain) * prbs.AMPLITUDE


def load(path):
    try:
        parameters = model.load_parameters(path)
        for block, values in asdict(parameters).items():
            model.check_positive(block, values)
        if len(set(map(len, (parameters.noise.frequency, parameters.noise.tia_main, parameters.noise.tia_replica,
                                  parameters.noise.gain_stage, parameters.noise.buffer)))) != 1:
            raise model.ModelError("noise: densities and frequencies differ in length")
    except OSError as error:
        raise LongEyeError(f"{path}: cannot read ({error.strerror})") from None
    except (model.ModelError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise LongEyeError(f"{path}: not a parameters file ({type(error).__name__}: {error})") from None
    return parameters


# eye and slicer

def sampled(record, samples_per_bit, offset):
    centres = samples_per_bit * np.arange(len(record) // samples_per_bit) + samples_per_bit // 2
    return record[(centres + offset) % len(record)]


def opening(levels, ones):
    return float(levels[ones].min() - levels[~ones].max())


def best_phase(record, ones, samples_per_bit, centre):
    offsets = centre + np.arange(-(samples_per_bit // 2), samples_per_bit // 2 + 1)
    heights = [opening(sampled(record, samples_per_bit, offset), ones) for offset in offsets]
    best = int(np.argmax(heights))
    return heights[best], int(offsets[best])


def polarity(current, response):
    # sign of the strongest circular correlation between photocurrent and output, checked ahead of
    # the delay search because that one takes the signed maximum and wanders on an inverted record
    power = np.abs(np.fft.rfft(current - current.mean())) ** 2
    correlation = np.fft.irfft(power * response, n=len(current))
    return float(np.sign(correlation[np.argmax(np.abs(correlation))]))


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def ber_estimate(levels, ones, threshold, sigma):
    distance = np.where(ones, levels - threshold, threshold - levels)
    return float(np.mean(q_function(distance / sigma)))


def ber_log10(levels, ones, threshold, sigma):
    # by logarithms, because an open eye's estimate underflows to 0 in floating point
    distance = np.where(ones, levels - threshold, threshold - levels)
    return float((logsumexp(log_ndtr(-distance / sigma)) - math.log(len(distance))) / math.log(10))


def measure(bits, response, density, swing, seed, samples_per_bit=SAMPLES_PER_BIT):
    step = prbs.BIT_PERIOD / samples_per_bit
    current = photocurrent(bits, samples_per_bit)
    clean = filtered(current, response)
    noise = noise_record(density, len(current), step, np.random.default_rng(seed))
    noisy = clean + noise
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(noise)) and math.isfinite(swing)):
        raise LongEyeError("NaN or infinite value in the output record")
    sigma = float(np.sqrt(np.mean(noise ** 2)))
    if not sigma > 0:
        raise LongEyeError("the noise record is empty")
    if polarity(current, response) < 0:
        raise LongEyeError("'1' bits sit under '0' bits, the output is inverted")

    # the chain's delay from a slice, which is already steady state because the record is periodic
    slice_count = min(len(bits), DELAY_SLICE_BITS) * samples_per_bit
    time = step * np.arange(slice_count)
    delay = eye.chain_delay(time, clean[:slice_count], current[:slice_count], prbs.BIT_PERIOD)
    centre = int(round(delay / step))

    height, offset = best_phase(clean, bits, samples_per_bit, centre)
    noise_height, noise_offset = best_phase(noisy, bits, samples_per_bit, centre)
    levels = sampled(clean, samples_per_bit, offset)

    # slicer at the record's mean, which the far end's coupling holds at 0 V
    threshold = float(np.mean(clean))
    distance = np.where(bits, levels - threshold, threshold - levels)
    received = sampled(noisy, samples_per_bit, offset) > threshold

    return {
        "bits": len(bits),
        "ideal_swing_mv": swing * 1e3,
        "eye_isi_mv": height * 1e3,
        "eye_noise_mv": noise_height * 1e3,
        "isi_closure_mv": (swing - height) * 1e3,
        "threshold_mv": threshold * 1e3,
        "sigma_mv": sigma * 1e3,
        "sigma_density_mv": math.sqrt(band_power(density, len(current), step)) * 1e3,
        "phase_ps": offset * step * 1e12,
        "phase_noise_ps": noise_offset * step * 1e12,
        "q_worst": float(distance.min() / sigma),
        "ber_estimate": ber_estimate(levels, bits, threshold, sigma),
        "ber_log10": ber_log10(levels, bits, threshold, sigma),
        "errors": int(np.count_nonzero(received != bits)),
    }


def failures(result):
    reasons = []
    if result["eye_isi_mv"] <= 0:
        reasons.append("the noise-free eye is closed")
    if result["eye_noise_mv"] <= 0:
        reasons.append("the eye with noise is closed")
    if result["errors"] > 0:
        reasons.append(f"{result['errors']} bits decoded wrongly with noise")
    return reasons


# corners

def parameters_path(run_dir, corner):
    return Path(run_dir) / corner / "spec" / "model" / corner / "parameters.json"


def corner_eyes(run_dir, corner):
    # a pattern that cannot run keeps its reason and no figures at all
    entries = []
    try:
        parameters, problem = load(parameters_path(run_dir, corner)), None
    except LongEyeError as error:
        parameters, problem = None, str(error)

    for name, order in PATTERNS.items():
        entry = {"corner": corner, "pattern": name, "status": "fail", "reason": None,
                 "seed": SEEDS.get((corner, name))}
        entries.append(entry)
        if parameters is None:
            entry["reason"] = problem
            continue
        if entry["seed"] is None:
            entry["reason"] = f"no noise seed is set for corner {corner}"
            continue

        try:
            bits = pattern(order)
            frequency = frequency_grid(len(bits) * SAMPLES_PER_BIT, prbs.BIT_PERIOD / SAMPLES_PER_BIT)
            result = measure(bits, chain_response(parameters, frequency), chain_density(parameters, frequency),
                             ideal_swing(parameters), entry["seed"])
        except (LongEyeError, model.ModelError, eye.WaveformError, ValueError) as error:
            entry["reason"] = str(error)
            continue

        entry["periods"] = len(bits) // (2 ** order - 1)
        entry.update(result)
        reasons = failures(result)
        entry["status"] = "fail" if reasons else "pass"
        entry["reason"] = ", ".join(reasons) or None
    return entries


def line(entry):
    names = ["corner", "pattern", "status", "bits", "seed"] + list(FIGURES)
    pairs = []
    for name in names:
        value = entry.get(name)
        if value is None:
            continue
        if name == "ber_estimate":
            value = f"{value:.3e}"
        elif isinstance(value, float):
            value = f"{value:.4f}".replace("-0.0000", "0.0000")
        pairs.append(f"{name} = {value}")
    if entry["reason"]:
        pairs.append(f"reason = {entry['reason']}")
    return ", ".join(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samlux.longeye")
    parser.add_argument("output_dir")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args(argv)

    entries = []
    for corner in arguments.corners:
        for entry in corner_eyes(arguments.output_dir, corner):
            print(line(entry), flush=True)
            entries.append(entry)

    report = {
        "bit_period_ps": prbs.BIT_PERIOD * 1e12,
        "amplitude_ua": prbs.AMPLITUDE * 1e6,
        "edge_ps": prbs.EDGE * 1e12,
        "samples_per_bit": SAMPLES_PER_BIT,
        "min_bits": MIN_BITS,
        "threshold": "mean of the noise-free record",
        "runs": entries,
    }
    output = Path(arguments.output_dir)
    output.mkdir(parents=True, exist_ok=True)
    (output / "long_eyes.json").write_text(json.dumps(report, indent=1) + "\n")
    return 0 if all(entry["status"] == "pass" for entry in entries) else 1


if __name__ == "__main__":
    sys.exit(main())
