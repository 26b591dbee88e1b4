import math
from pathlib import Path

import numpy as np
import pytest

from samlux import blocks, model

CASES = Path(__file__).parent / "cases"
FAR = 1e15
BAND = model.NOISE_STOP_HZ - model.NOISE_START_HZ


def ideal_tia(**values):
    settings = dict(gain=1e6, poles_hz=[FAR], zero_hz=1e30, r_f=2e3, c_f=20e-15, g_t=1e-9, c_t=300e-15, r_o=100.0)
    settings.update(values)
    return model.Tia(**settings)


def wide_chain(tia, main_density=0.0, replica_density=0.0):
    frequency = list(np.logspace(6, math.log10(40e9), 93))
    flat = [0.0] * len(frequency)
    return model.Parameters(
        tia=tia,
        gain_stage=model.GainStage(gain=3.0, poles_hz=[FAR, FAR], c_input=1e-18, c_coupling=1e-21, tail_pole_hz=FAR),
        buffer=model.Buffer(gain=0.8, pole_hz=FAR, r_out=40.0, r_out_high=40.0, r_out_pole_hz=FAR),
        line=model.Line(r=1e-6, l=1e-18, c=1e-21),
        far_end=model.FarEnd(c_coupling=1e-6, r_term=50.0, c_receiver=1e-21),
        trim=model.Trim(step_current=1.6e-6, worst_step_current=1.8e-6),
        noise=model.Noise(frequency=frequency, tia_main=[main_density] * len(frequency),
                          tia_replica=[replica_density] * len(frequency), gain_stage=flat, buffer=flat,
                          temperature_k=1e-9),
    )


# known closed loops

def test_single_pole_feedback_sets_the_bandwidth():
    tia = ideal_tia()
    s = 2j * math.pi * model.GRID
    response = model.tia_transimpedance(tia, s)
    assert model.midband(model.GRID, response) == pytest.approx(2e3, rel=1e-3)
    expected = 1 / (2 * math.pi * tia.r_f * tia.c_f)
    assert model.bandwidth(model.GRID, response) == pytest.approx(expected, rel=5e-3)


def test_modest_loop_gain_sets_the_dc_transimpedance_and_output_impedance():
    tia = ideal_tia(gain=7.2, r_f=2.3e3, g_t=7e-5, r_o=130.0)
    dc = np.array([0j])
    # a r_f / (1 + a + r_f g_t), and r_o / (1 + t) with t = a g_f / (g_f + g_t)
    # a current drawn out of the input raises the output, as on the benches
    assert model.tia_transimpedance(tia, dc)[0].real == pytest.approx(7.2 * 2.3e3 / (8.2 + 2.3e3 * 7e-5), rel=1e-9)
    loop = 7.2 / 2.3e3 / (1 / 2.3e3 + 7e-5)
    assert model.loop_gain(tia, dc)[0].real == pytest.approx(loop, rel=1e-9)
    stage = model.GainStage(gain=3, poles_hz=[FAR, FAR], c_input=1e-18, c_coupling=1e-21, tail_pole_hz=FAR)
    assert model.tia_output_impedance(tia, stage, dc)[0].real == pytest.approx(130.0 / (1 + loop), rel=1e-9)


def butterworth_tia(gain=1000.0, r_f=1e3, c_t=20e-15):
    # one-pole amplifier, no c_f: q^2 = x (1 + a) / (x + 1)^2 with x = w_a r_f c_t, so q = 1 / sqrt(2)
    # where x^2 - 2 a x + 1 = 0
    tau = r_f * c_t
    x = gain - math.sqrt(gain ** 2 - 1)
    pole = x / tau / (2 * math.pi)
    tia = ideal_tia(gain=gain, poles_hz=[pole], r_f=r_f, c_f=0.0, g_t=0.0, c_t=c_t)
    natural = 1 / (2 * math.pi * math.sqrt(tau / (2 * math.pi * pole * (1 + gain))))
    return tia, natural


def test_second_order_butterworth_loop_is_flat_to_its_natural_frequency():
    tia, natural = butterworth_tia()
    s = 2j * math.pi * model.GRID
    response = model.tia_transimpedance(tia, s)
    assert model.bandwidth(model.GRID, response) == pytest.approx(natural, rel=5e-3)
    peak = float(np.max(np.abs(response))) / model.midband(model.GRID, response)
    assert 20 * math.log10(peak) < 0.01


def test_underdamped_loop_peaks_and_is_not_taken_for_butterworth():
    tia, natural = butterworth_tia()
    tia.poles_hz = [tia.poles_hz[0] * 4]
    s = 2j * math.pi * model.GRID
    response = model.tia_transimpedance(tia, s)
    peak = float(np.max(np.abs(response))) / model.midband(model.GRID, response)
    assert 20 * math.log10(peak) > 1
    assert model.bandwidth(model.GRID, response) > 1.2 * natural


def test_response_that_never_falls_fails():
    flat = np.ones_like(model.GRID)
    with pytest.raises(model.ModelError):
        model.bandwidth(model.GRID, flat)


# noise integral

def test_white_density_integrates_to_density_times_band():
    density = np.full_like(model.GRID, 4e-24)
    assert model.integrate(model.GRID, density) == pytest.approx(4e-24 * BAND, rel=1e-9)


def test_falling_density_integrates_close_to_its_closed_form():
    frequency = np.logspace(6, 10, 161)
    density = 1e-6 / frequency ** 2
    expected = 1e-6 * (1 / model.NOISE_START_HZ - 1 / model.NOISE_STOP_HZ)
    assert model.integrate(frequency, density) == pytest.approx(expected, rel=0.01)


def test_density_short_of_the_band_fails():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(model.ModelError):
        model.integrate(frequency, np.ones_like(frequency))


def test_chain_noise_refers_both_tias_to_the_input():
    main, replica = 4e-16, 2e-16
    parameters = wide_chain(ideal_tia(), main, replica)
    result = model.figures(parameters)
    # both at the tia outputs and flat, so over the midband transimpedance
    tia = abs(model.tia_transimpedance(parameters.tia, np.array([2j * math.pi * model.MIDBAND_HZ]))[0])
    expected = math.sqrt((main + replica) * BAND) / tia
    assert result["irn_a"] == pytest.approx(expected, rel=0.01)
    assert result["irn_by_source_a"]["tia_replica"] == pytest.approx(math.sqrt(replica * BAND) / tia, rel=0.01)


# whole chain and trim

def test_chain_midband_is_the_product_of_its_blocks():
    parameters = wide_chain(ideal_tia())
    result = model.figures(parameters)
    divider = 50 / (50 + 40)
    assert result["tz_ohm"] == pytest.approx(2e3 * 3.0 * 0.8 * divider, rel=2e-3)


def test_trim_step_follows_the_dc_path_and_the_worst_step_sets_the_residual():
    parameters = wide_chain(ideal_tia())
    result = model.figures(parameters)
    path = 2e3 * 3.0 * 0.8
    assert result["step_v"] == pytest.approx(1.6e-6 * path, rel=1e-3)
    assert result["span_v"] == pytest.approx(15.5 * 1.6e-6 * path, rel=1e-3)
    assert result["residual_v"] == pytest.approx(1.8e-6 * path / 2, rel=1e-3)


# fits

def test_pole_fit_recovers_poles_and_zero():
    frequency = np.logspace(6, math.log10(40e9), 185)
    s = 2j * math.pi * frequency
    known = ideal_tia(gain=7.2, poles_hz=[2.3e9, 6e9, 9e9], zero_hz=14e9)
    fitted = model.fit_poles(frequency, model.open_loop(known, s), 3, -1, zero=True)
    assert fitted["gain"] == pytest.approx(7.2, rel=1e-3)
    assert fitted["poles_hz"] == pytest.approx([2.3e9, 6e9, 9e9], rel=0.01)
    assert fitted["zero_hz"] == pytest.approx(14e9, rel=0.01)


def synthetic_tia_results(tia):
    frequency = np.logspace(6, math.log10(40e9), 185)
    s = 2j * math.pi * frequency
    feedback = model.feedback_admittance(tia, s)
    gain = model.open_loop(tia, s)
    # a unit current drawn out of the input: v_in (y_t + y_f (1 - a)) = -1
    v_in = -1 / (model.input_admittance(tia, s) + feedback * (1 - gain))
    stage = model.GainStage(gain=3, poles_hz=[FAR, FAR], c_input=1e-18, c_coupling=1e-21, tail_pole_hz=FAR)
    return {
        "chain_ac": {"frequency": frequency, "in": v_in, "tia_out": gain * v_in},
        "feedback_out": {"frequency": frequency, "through": -feedback},
        "replica_output": {"frequency": frequency, "ref_out": model.tia_output_impedance(tia, stage, s)},
    }


def test_tia_parameters_come_back_from_its_own_response():
    known = ideal_tia(gain=7.2, poles_hz=[2.3e9, 6e9, 9e9], zero_hz=14e9, r_f=2.3e3, c_f=12e-15,
                      g_t=7e-5, c_t=345e-15, r_o=130.0)
    found = model.tia_parameters(synthetic_tia_results(known))
    assert found.r_f == pytest.approx(2.3e3, rel=1e-6)
    assert found.c_f == pytest.approx(12e-15, rel=1e-6)
    assert found.c_t == pytest.approx(345e-15, rel=1e-3)
    assert found.g_t == pytest.approx(7e-5, rel=1e-3)
    assert found.gain == pytest.approx(7.2, rel=1e-3)
    assert found.r_o == pytest.approx(130.0, rel=1e-3)


def test_tia_parameters_separate_the_dac_from_the_input_node():
    known = ideal_tia(gain=7.2, poles_hz=[2.3e9, 6e9, 9e9], zero_hz=14e9, r_f=2.3e3, c_f=12e-15,
                      g_t=7e-5, c_t=260e-15, c_dac=95e-15, r_lead=4.2e3, r_o=130.0)
    found = model.tia_parameters(synthetic_tia_results(known))
    assert found.c_t == pytest.approx(260e-15, rel=1e-3)
    assert found.c_dac == pytest.approx(95e-15, rel=1e-3)
    assert found.r_lead == pytest.approx(4.2e3, rel=1e-3)
    assert found.r_o == pytest.approx(130.0, rel=1e-3)


def input_node(frequency, **values):
    return model.input_admittance(ideal_tia(**values), 2j * math.pi * frequency)


def test_input_fit_recovers_the_dac_behind_its_lead():
    frequency = np.logspace(6, math.log10(40e9), 185)
    admittance = input_node(frequency, g_t=7e-5, c_t=260e-15, c_dac=95e-15, r_lead=4.2e3)
    found = model.fit_input_admittance(frequency, admittance)
    assert found["g_t"] == pytest.approx(7e-5, rel=1e-3)
    assert found["c_t"] == pytest.approx(260e-15, rel=1e-3)
    assert found["c_dac"] == pytest.approx(95e-15, rel=1e-3)
    assert found["r_lead"] == pytest.approx(4.2e3, rel=1e-3)


def test_input_without_the_dac_branch_is_a_plain_capacitor():
    frequency = np.logspace(6, math.log10(40e9), 185)
    s = 2j * math.pi * frequency
    plain = ideal_tia(g_t=7e-5, c_t=345e-15)
    assert model.input_admittance(plain, s) == pytest.approx(7e-5 + s * 345e-15, rel=1e-12)
    found = model.fit_input_admittance(frequency, model.input_admittance(plain, s))
    assert found["c_t"] == pytest.approx(345e-15, rel=1e-3)
    assert found["c_dac"] < 1e-3 * found["c_t"]


def test_parameters_written_before_the_dac_branch_still_load():
    parameters = model.load_parameters(CASES / "model_parameters_typ.json")
    assert parameters.tia.c_dac == 0
    s = np.array([2j * math.pi * 1e9])
    expected = parameters.tia.g_t + s * parameters.tia.c_t
    assert model.input_admittance(parameters.tia, s) == pytest.approx(expected, rel=1e-12)


def scrambled(admittance):
    values = admittance.copy()
    values[::2] = values[::2] * 3
    return values


@pytest.mark.parametrize("garble", [
    scrambled,
    lambda admittance: admittance.real - 1j * admittance.imag,
    lambda admittance: np.where(np.arange(len(admittance)) == 90, np.nan, admittance),
    lambda admittance: admittance[0].real + 0 * admittance,
])
def test_input_fit_that_cannot_match_fails(garble):
    frequency = np.logspace(6, math.log10(40e9), 185)
    admittance = input_node(frequency, g_t=7e-5, c_t=260e-15, c_dac=95e-15, r_lead=4.2e3)
    with pytest.raises(model.ModelError):
        model.fit_input_admittance(frequency, garble(admittance))


def test_input_fit_needs_points_in_its_band():
    frequency = np.logspace(6, 7.1, 40)
    with pytest.raises(model.ModelError):
        model.fit_input_admittance(frequency, input_node(frequency))


# worst corner

@pytest.mark.parametrize("order", [["slow_hot", "fast_cold"], ["fast_cold", "slow_hot"]])
def test_worst_corner_in_either_order(order):
    bandwidths = {"slow_hot": 1.69, "fast_cold": 2.04}
    errors = {"slow_hot": 3.2, "fast_cold": 5.4}
    assert model.worst({name: bandwidths[name] for name in order}, larger_is_worse=False) == ("slow_hot", 1.69)
    assert model.worst({name: errors[name] for name in order}) == ("fast_cold", 5.4)


@pytest.mark.parametrize("figures", [{}, {"typ": float("nan")}, {"typ": 1.0, "slow_hot": None}])
def test_worst_corner_refuses_missing_figures(figures):
    with pytest.raises(model.ModelError):
        model.worst(figures)


# block simulations that are missing or garbled

def test_table_reads_complex_columns():
    table = blocks.read_table(CASES / "model_table.txt", ("a",))
    assert table["frequency"][2] == 1e8
    assert table["a"][1] == pytest.approx(0.99 - 0.1j)


@pytest.mark.parametrize("name", [
    "model_table_text_in_number.txt",
    "model_table_short_row.txt",
    "model_table_nan.txt",
    "model_table_backwards.txt",
    "model_table_header_only.txt",
    "model_table_not_written.txt",
])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(CASES / name, ("a",))


def test_table_with_another_column_count_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_table(CASES / "model_table.txt", ("a", "b"))


def test_density_reads_and_refuses_a_negative_value():
    density = blocks.read_density(CASES / "model_density.txt")
    assert density["density"][1] == 9e-9
    with pytest.raises(blocks.BlockError):
        blocks.read_density(CASES / "model_density_negative.txt")


def test_simulator_error_in_a_block_log_fails():
    with pytest.raises(blocks.BlockError, match="singular matrix"):
        blocks.check_log("far_end", (CASES / "model_block_error.log").read_text())


def test_operating_point_values():
    values = blocks.scalars("gain", (CASES / "model_block_values.log").read_text(), ("gain_gp_v", "gain_gn_v"))
    assert values == {"gain_gp_v": 0.95866948146, "gain_gn_v": 0.95410905767}


@pytest.mark.parametrize("name", ["model_block_values_missing.log", "model_block_values_garbled.log"])
def test_missing_or_garbled_operating_point_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.scalars("gain", (CASES / name).read_text(), ("gain_gp_v", "gain_gn_v"))


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_parameter_that_is_not_positive_fails():
    results = synthetic_tia_results(ideal_tia(gain=7.2, poles_hz=[2.3e9, 6e9, 9e9], zero_hz=14e9))
    results["feedback_out"]["through"] = -results["feedback_out"]["through"]
    with pytest.raises(model.ModelError):
        model.tia_parameters(results)
