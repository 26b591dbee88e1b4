import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from samlux import datasheet, longeye, model, prbs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_parameters_typ.json"

T = prbs.BIT_PERIOD
A = prbs.AMPLITUDE
E = prbs.EDGE
S = longeye.SAMPLES_PER_BIT
STEP = T / S
R = 1000.0
QUIET = 1e-30


def grid(bits):
    return longeye.frequency_grid(len(bits) * S, STEP)


def white(bits, density, band=None):
    frequency = grid(bits)
    return np.where(frequency <= (band or frequency[-1]), density, 0.0)


def one_pole(bits, corner_hz):
    return R / (1 + 1j * grid(bits) / corner_hz)


def ramp_step(time, tau):
    """one-pole response to a unit step with a linear edge of width E centred on 0"""
    u = np.asarray(time) + E / 2
    during = (u - tau * (1 - np.exp(-np.clip(u, 0, E) / tau))) / E
    after = 1 - tau / E * (1 - np.exp(-E / tau)) * np.exp(-(u - E) / tau)
    return np.where(u <= 0, 0.0, np.where(u < E, during, after))


def plant(tmp_path, corner, text):
    path = longeye.parameters_path(tmp_path, corner)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def case_data():
    return json.loads(PARAMETERS.read_text())


def report(tmp_path):
    return json.loads((tmp_path / "long_eyes.json").read_text())


# patterns

def test_prbs7_matches_the_bench_generator():
    assert list(longeye.prbs_bits(7, 400).astype(int)) == prbs.prbs7(400)


def test_prbs15_recurrence_and_seed():
    sequence = [1] * 15 + list(longeye.prbs_bits(15, 2000).astype(int))
    assert all(sequence[n] == sequence[n - 15] ^ sequence[n - 14] for n in range(15, len(sequence)))


def test_prbs15_period_and_balance():
    bits = longeye.prbs_bits(15, 2 * 32767)
    period = bits[:32767]
    assert np.array_equal(period, bits[32767:])
    assert np.count_nonzero(period) == 16384

    # every nonzero 15-bit state once, so no shorter period
    windows = sum(np.roll(period, -shift).astype(np.int64) << shift for shift in range(15))
    assert len(np.unique(windows)) == 32767
    assert 0 not in windows


@pytest.mark.parametrize("order, periods", [(7, 259), (15, 2)])
def test_patterns_are_whole_periods(order, periods):
    period = 2 ** order - 1
    bits = longeye.pattern(order)
    assert len(bits) == periods * period
    assert len(bits) >= 2 ** 15 > (periods - 1) * period
    assert np.array_equal(bits, np.tile(bits[:period], periods))


# photocurrent

def test_photocurrent_levels_edges_and_wrap():
    bits = np.array([0, 1, 1, 1, 0, 1], dtype=bool)
    current = longeye.photocurrent(bits)
    assert current[S // 2::S] == pytest.approx(A * bits, abs=1e-15)

    # rising edge at the start of bit 1, falling one at the record's start from the last bit
    for boundary, sense in ((S, 1), (4 * S, -1), (5 * S, 1), (0, -1)):
        lower, upper = (0.0, A) if sense > 0 else (A, 0.0)
        assert current[boundary] == pytest.approx(A / 2)
        assert current[boundary + 1] == pytest.approx(lower + (upper - lower) * (0.5 + STEP / E))
        assert current[boundary + 2] == pytest.approx(upper)
        assert current[boundary - 2] == pytest.approx(lower)

    assert current.mean() == pytest.approx(A * bits.mean())


# noise-free eye

def test_flat_response_gives_the_full_swing():
    bits = longeye.pattern(7)
    result = longeye.measure(bits, np.full(len(grid(bits)), R), white(bits, QUIET), R * A, seed=1)
    assert result["eye_isi_mv"] == pytest.approx(R * A * 1e3, rel=1e-9)
    assert result["isi_closure_mv"] == pytest.approx(0, abs=1e-9)
    assert result["threshold_mv"] == pytest.approx(R * A * 64 / 127 * 1e3, rel=1e-9)


def test_inverted_response_fails():
    bits = longeye.pattern(7, 8 * 127)
    with pytest.raises(longeye.LongEyeError, match="inverted"):
        longeye.measure(bits, np.full(len(grid(bits)), -R), white(bits, QUIET), R * A, seed=1)


def test_delay_keeps_the_eye_and_moves_the_phase():
    bits = longeye.pattern(7, 8 * 127)
    delay = 40 * STEP
    response = R * np.exp(-2j * math.pi * grid(bits) * delay)
    result = longeye.measure(bits, response, white(bits, QUIET), R * A, seed=1)
    assert result["eye_isi_mv"] == pytest.approx(R * A * 1e3, rel=1e-9)
    assert abs(result["phase_ps"] * 1e-12 - delay) <= (T - E) / 2


@pytest.mark.parametrize("corner_hz", [1.2e9, 2e9, 4e9])
def test_one_pole_eye_is_the_isolated_bit_peak(corner_hz):
    # each level only adds a positive pulse, so the lowest '1' is a lone one after a run of zeros
    # and the highest '0' its mirror, giving an eye of 2 p - 1 at the pulse's peak p
    bits = longeye.pattern(7)
    tau = 1 / (2 * math.pi * corner_hz)
    time = STEP * np.arange(3 * S)
    peak = np.max(ramp_step(time, tau) - ramp_step(time - T, tau))
    expected = R * A * (2 * peak - 1)

    # the edges fall on a few samples only, which the record's band limit rounds off a little
    result = longeye.measure(bits, one_pole(bits, corner_hz), white(bits, QUIET), R * A, seed=1)
    assert result["eye_isi_mv"] == pytest.approx(expected * 1e3, abs=2e-3 * R * A * 1e3)
    assert result["isi_closure_mv"] == pytest.approx((R * A - expected) * 1e3, abs=2e-3 * R * A * 1e3)


def test_noise_free_eye_needs_one_period_only():
    parameters = longeye.load(PARAMETERS)
    heights = []
    for bits in (longeye.pattern(7, 8 * 127), longeye.pattern(7)):
        frequency = grid(bits)
        result = longeye.measure(bits, longeye.chain_response(parameters, frequency), white(bits, QUIET),
                                 longeye.ideal_swing(parameters), seed=1)
        heights.append(result["eye_isi_mv"])
    assert heights[0] == pytest.approx(heights[1], rel=1e-9)


def test_lowpass_closes_the_eye():
    bits = longeye.pattern(7, 8 * 127)
    result = longeye.measure(bits, one_pole(bits, 150e6), white(bits, QUIET), R * A, seed=1)
    assert result["eye_isi_mv"] <= 0
    assert "the noise-free eye is closed" in longeye.failures(result)


# noise

@pytest.mark.parametrize("band", [2e9, 10e9, 40e9])
def test_white_noise_variance_is_density_times_band(band):
    bits = longeye.pattern(7)
    density = 3e-18
    record = longeye.noise_record(white(bits, density, band), len(bits) * S, STEP, np.random.default_rng(5))
    assert np.mean(record ** 2) == pytest.approx(density * band, rel=0.02)
    assert longeye.band_power(white(bits, density, band), len(bits) * S, STEP) == pytest.approx(density * band,
                                                                                               rel=1e-4)


def test_model_noise_variance_matches_its_density_integral():
    parameters = longeye.load(PARAMETERS)
    bits = longeye.pattern(7)
    density = longeye.chain_density(parameters, grid(bits))
    record = longeye.noise_record(density, len(bits) * S, STEP, np.random.default_rng(11))
    power = longeye.band_power(density, len(bits) * S, STEP)
    assert np.mean(record ** 2) == pytest.approx(power, rel=0.02)
    assert np.mean(record) == pytest.approx(0, abs=1e-9)

    # the same integral by the model's own trapezium rule over the block .noise span
    span = parameters.noise.frequency
    total = model.integrate(model.GRID, sum(model.noise_densities(parameters, model.GRID).values()),
                            start=span[0], stop=span[-1])
    assert power == pytest.approx(total, rel=0.01)


def test_density_is_zero_outside_the_noise_runs():
    parameters = longeye.load(PARAMETERS)
    frequency = np.array([0.0, 0.5e6, 2e6, 1e9, 39e9, 45e9, 60e9])
    density = longeye.chain_density(parameters, frequency)
    assert list(density[[0, 1, 5, 6]]) == [0, 0, 0, 0]
    assert np.all(density[2:5] > 0)


def test_noise_is_seeded():
    density = np.full(1001, 1e-18)
    first, again, other = (longeye.noise_record(density, 2000, STEP, np.random.default_rng(seed))
                           for seed in (3, 3, 4))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_every_corner_and_pattern_has_its_own_seed():
    assert set(longeye.SEEDS) == {(corner, name) for corner in longeye.CORNERS for name in longeye.PATTERNS}
    assert len(set(longeye.SEEDS.values())) == len(longeye.SEEDS)


# slicer

def test_q_function():
    assert longeye.q_function(0) == pytest.approx(0.5)
    assert longeye.q_function(3) == pytest.approx(1.349898e-3, rel=1e-6)
    assert longeye.q_function(7) == pytest.approx(1.279813e-12, rel=1e-6)


def test_ber_estimate_is_the_mean_of_q():
    ones = np.array([True, True, False, False, True])
    levels = np.array([0.030, 0.012, -0.025, 0.004, 0.020])
    sigma = 0.005
    distance = np.array([0.030, 0.012, 0.025, -0.004, 0.020])
    expected = np.mean(stats.norm.sf(distance / sigma))
    assert longeye.ber_estimate(levels, ones, 0.0, sigma) == pytest.approx(expected, rel=1e-9)
    assert longeye.ber_log10(levels, ones, 0.0, sigma) == pytest.approx(math.log10(expected), rel=1e-9)

    # a symmetric eye is plain q
    assert longeye.ber_estimate(np.array([0.01, -0.01]), np.array([True, False]), 0.0, 0.004) == \
        pytest.approx(stats.norm.sf(2.5), rel=1e-9)


def test_ber_log10_survives_underflow():
    levels = np.array([0.2, -0.2])
    ones = np.array([True, False])
    assert longeye.ber_estimate(levels, ones, 0.0, 0.001) == 0.0
    assert longeye.ber_log10(levels, ones, 0.0, 0.001) == pytest.approx(stats.norm.logsf(200) / math.log(10),
                                                                        rel=1e-9)


def test_counted_errors_follow_the_estimate():
    # flat response and white noise, with the slicer at the record's mean above the mid-point
    bits = longeye.pattern(7)
    density = (R * A / 2 / 2.0) ** 2 / 30e9
    result = longeye.measure(bits, np.full(len(grid(bits)), R), white(bits, density, 30e9), R * A, seed=9)
    sigma = result["sigma_mv"] * 1e-3
    assert sigma == pytest.approx(R * A / 4, rel=0.02)

    ones = 64 / 127
    expected = ones * stats.norm.sf(R * A * (1 - ones) / sigma) + (1 - ones) * stats.norm.sf(R * A * ones / sigma)
    assert result["ber_estimate"] == pytest.approx(expected, rel=1e-9)
    assert result["errors"] == pytest.approx(expected * len(bits), rel=0.15)
    assert "bits decoded wrongly with noise" in ", ".join(longeye.failures(result))


# model chain

def test_chain_response_puts_ones_high():
    parameters = longeye.load(PARAMETERS)
    frequency = np.array([0.0, model.MIDBAND_HZ])
    response = longeye.chain_response(parameters, frequency)
    assert response[0] == 0
    assert response[1] == model.chain_transimpedance(parameters, np.array([2j * math.pi * model.MIDBAND_HZ]))[0]
    assert response[1].real > 0
    assert abs(response[1]) * A == pytest.approx(longeye.ideal_swing(parameters), rel=1e-3)


def test_turned_chain_is_caught():
    parameters = longeye.load(PARAMETERS)
    bits = longeye.pattern(7, 8 * 127)
    frequency = grid(bits)
    with pytest.raises(longeye.LongEyeError, match="inverted"):
        longeye.measure(bits, -longeye.chain_response(parameters, frequency),
                        longeye.chain_density(parameters, frequency), longeye.ideal_swing(parameters), seed=1)


def test_cli_records_a_corner(tmp_path):
    plant(tmp_path, "typ", PARAMETERS.read_text())
    run = subprocess.run([sys.executable, "-m", "samlux.longeye", str(tmp_path), "typ"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    lines = run.stdout.splitlines()
    assert len(lines) == 2
    for line, name in zip(lines, ("prbs7", "prbs15")):
        pairs = dict(pair.split(" = ") for pair in line.split(", "))
        assert pairs["corner"] == "typ" and pairs["pattern"] == name and pairs["status"] == "pass"
        assert float(pairs["eye_isi_mv"]) > float(pairs["eye_noise_mv"]) > 0

    results = report(tmp_path)["runs"]
    assert [(entry["corner"], entry["pattern"]) for entry in results] == [("typ", "prbs7"), ("typ", "prbs15")]
    for entry in results:
        assert entry["status"] == "pass" and entry["reason"] is None
        assert entry["seed"] == longeye.SEEDS["typ", entry["pattern"]]
        assert entry["bits"] >= 2 ** 15 and entry["errors"] == 0
        assert abs(entry["threshold_mv"]) < 1e-6
        assert entry["sigma_mv"] == pytest.approx(entry["sigma_density_mv"], rel=0.02)
        assert entry["isi_closure_mv"] == pytest.approx(entry["ideal_swing_mv"] - entry["eye_isi_mv"])

    assert datasheet.long_eye_table(report(tmp_path)).count(" pass") == 2


# failures

def failed_entries(tmp_path, corners):
    assert longeye.main([str(tmp_path), *corners]) == 1
    return report(tmp_path)["runs"]


def assert_no_figures(entry):
    assert entry["status"] == "fail"
    assert not set(longeye.FIGURES) & set(entry)


def test_missing_parameters_fail(tmp_path):
    results = failed_entries(tmp_path, ["typ"])
    assert len(results) == 2
    for entry in results:
        assert_no_figures(entry)
        assert "parameters.json: cannot read" in entry["reason"]
    assert datasheet.long_eye_table(report(tmp_path)).count("failed: ") == 2


@pytest.mark.parametrize("text, message", [
    ("", "not a parameters file"),
    ('{"tia": {"gain": 7.1', "not a parameters file"),
    ("[]", "not a parameters file"),
])
def test_garbled_parameters_fail(tmp_path, text, message):
    plant(tmp_path, "typ", text)
    for entry in failed_entries(tmp_path, ["typ"]):
        assert_no_figures(entry)
        assert message in entry["reason"]


def edited(change):
    data = case_data()
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("far_end"), "far_end"),
    (lambda data: data["tia"].pop("r_f"), "r_f"),
    (lambda data: data["tia"].update(r_f=-2300.0), "r_f"),
    (lambda data: data["buffer"].update(gain=float("nan")), "gain"),
    (lambda data: data["line"].update(c="5.8f"), "not a parameters file"),
    (lambda data: data["noise"].update(tia_main=data["noise"]["tia_main"][:-1]), "differ in length"),
    (lambda data: data["noise"]["buffer"].__setitem__(3, 0.0), "buffer"),
])
def test_broken_parameters_fail(tmp_path, change, message):
    plant(tmp_path, "typ", edited(change))
    for entry in failed_entries(tmp_path, ["typ"]):
        assert_no_figures(entry)
        assert message in entry["reason"]


def test_unknown_corner_fails(tmp_path):
    plant(tmp_path, "nocorner", PARAMETERS.read_text())
    for entry in failed_entries(tmp_path, ["nocorner"]):
        assert_no_figures(entry)
        assert "no noise seed" in entry["reason"]


def test_closed_eye_fails_after_every_corner_ran(tmp_path, capsys):
    # a 100 MHz buffer pole closes the eye, and the missing corner ahead of it does not stop the run
    plant(tmp_path, "typ", edited(lambda data: data["buffer"].update(pole_hz=100e6)))
    results = failed_entries(tmp_path, ["slow_hot", "typ"])
    assert [entry["corner"] for entry in results] == ["slow_hot", "slow_hot", "typ", "typ"]
    for entry in results[2:]:
        assert entry["status"] == "fail"
        assert entry["eye_isi_mv"] <= 0
        assert "the noise-free eye is closed" in entry["reason"]
    assert len(re.findall(r"status = fail", capsys.readouterr().out)) == 4
