import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from samlux import blocks

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

MIDBAND_HZ = 100e6
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 2e9
FIT_START_HZ = 10e6
FIT_STOP_HZ = 10e9
INPUT_FIT_STOP_HZ = 5e9
INPUT_FIT_RMS = 0.1
GRID = np.logspace(6, np.log10(40e9), 1201)

TIA_POLES = 3
GAIN_STAGE_POLES = 2
TRIM_CODES = 32

# an input with no dac behind a lead, and parameter files from before the lead, hold zeros here
ZERO_ALLOWED = ("c_dac", "r_lead")


class ModelError(Exception):
    pass


@dataclass
class Tia:
    gain: float          # open-loop dc gain, in to out, loaded as in place
    poles_hz: list       # its poles
    zero_hz: float       # right-half-plane zero, from the cells' c_gd feeding forward
    r_f: float           # feedback resistor
    c_f: float           # feedback capacitor
    g_t: float           # input node to ground: lift resistor, photodiode and leakage
    c_t: float           # input node to ground: photodiode, input devices and wiring
    r_o: float           # amplifier's open-loop output resistance
    c_dac: float = 0.0   # trim dac's switches and wiring, behind the lead
    r_lead: float = 0.0  # rppd lead from the input to the trim dac


@dataclass
class GainStage:
    gain: float          # differential, dc
    poles_hz: list
    c_input: float       # a side, at dc
    c_coupling: float    # from one input to the other through the pair and its tail
    tail_pole_hz: float


@dataclass
class Buffer:
    gain: float          # open circuit, differential
    pole_hz: float
    r_out: float         # a side, at dc
    r_out_high: float    # a side, well above the output node's pole
    r_out_pole_hz: float


@dataclass
class Line:
    r: float             # totals over the 50 um
    l: float
    c: float


@dataclass
class FarEnd:
    c_coupling: float
    r_term: float        # a side, to the centre tap
    c_receiver: float


@dataclass
class Trim:
    step_current: float  # main minus replica input current, one code
    worst_step_current: float


@dataclass
class Noise:
    frequency: list
    tia_main: list       # v^2/Hz at tia_out
    tia_replica: list    # v^2/Hz at ref_out
    gain_stage: list     # v^2/Hz at its differential output, inputs held
    buffer: list         # v^2/Hz across both outputs, open, inputs held
    temperature_k: float


@dataclass
class Parameters:
    tia: Tia
    gain_stage: GainStage
    buffer: Buffer
    line: Line
    far_end: FarEnd
    trim: Trim
    noise: Noise


# block equations

def poles(s, frequencies):
    response = np.ones_like(s)
    for frequency in frequencies:
        response = response / (1 + s / (2 * math.pi * frequency))
    return response


def open_loop(tia, s):
    return -tia.gain * (1 - s / (2 * math.pi * tia.zero_hz)) * poles(s, tia.poles_hz)


def feedback_admittance(tia, s):
    return 1 / tia.r_f + s * tia.c_f


def input_admittance(tia, s):
    # the dac's side drops out above 1 / (2 pi r_lead c_dac)
    return tia.g_t + s * tia.c_t + s * tia.c_dac / (1 + s * tia.r_lead * tia.c_dac)


def tia_transimpedance(tia, s):
    # per unit current drawn out of the input, as the benches draw the photocurrent, so the
    # output rises on a '1'; kcl at the input, v_in (y_t + y_f (1 - a)) = -i with v_out = a v_in
    gain = open_loop(tia, s)
    return -gain / (input_admittance(tia, s) + feedback_admittance(tia, s) * (1 - gain))


def loop_gain(tia, s):
    feedback = feedback_admittance(tia, s)
    return -open_loop(tia, s) * feedback / (feedback + input_admittance(tia, s))


def tia_output_impedance(tia, stage, s):
    # the amplifier's own output resistance against the gain stage's input, closed by the loop
    return tia.r_o / (1 + s * tia.r_o * stage.c_input) / (1 + loop_gain(tia, s))


def replica_pull(tia, stage, s):
    # the pair's tail drags the replica's output after the main one, as far as the replica's
    # closed loop lets it, so the pair sees v_tia (1 - k)
    coupling = s * stage.c_coupling / (1 + s / (2 * math.pi * stage.tail_pole_hz))
    return tia_output_impedance(tia, stage, s) * coupling


def gain_stage_gain(stage, s):
    return stage.gain * poles(s, stage.poles_hz)


def buffer_gain(buffer, s):
    return buffer.gain * poles(s, [buffer.pole_hz])


def buffer_output_impedance(buffer, s):
    falling = (buffer.r_out - buffer.r_out_high) / (1 + s / (2 * math.pi * buffer.r_out_pole_hz))
    return buffer.r_out_high + falling


def line_abcd(line, s):
    # the 50 um line as a distributed rlc, one side
    series = line.r + s * line.l
    shunt = s * line.c
    length = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    return np.cosh(length), impedance * np.sinh(length), np.sinh(length) / impedance, np.cosh(length)


def termination(far_end, s):
    return far_end.r_term / (1 + s * far_end.r_term * far_end.c_receiver)


def far_end_impedance(far_end, s):
    return 1 / (s * far_end.c_coupling) + termination(far_end, s)


def output_network(parameters, s):
    # from an open-circuit voltage at the buffer to the voltage across the termination
    a, b, c, d = line_abcd(parameters.line, s)
    load = far_end_impedance(parameters.far_end, s)
    line_input = (a * load + b) / (c * load + d)
    source = buffer_output_impedance(parameters.buffer, s)
    near = line_input / (line_input + source)
    far = near / (a + b / load)
    return far * termination(parameters.far_end, s) / load


def chain_transimpedance(parameters, s):
    tia = tia_transimpedance(parameters.tia, s)
    pull = replica_pull(parameters.tia, parameters.gain_stage, s)
    stage = gain_stage_gain(parameters.gain_stage, s)
    return tia * (1 - pull) * stage * buffer_gain(parameters.buffer, s) * output_network(parameters, s)


def termination_noise(parameters, s):
    # each 50 ohm a side, against what the line and buffer show at the far end
    far_end = parameters.far_end
    a, b, c, d = line_abcd(parameters.line, s)
    source = buffer_output_impedance(parameters.buffer, s)
    back = 1 / (s * far_end.c_coupling) + (d * source + b) / (c * source + a)
    shunt = 1 / (1 / back + s * far_end.c_receiver)
    thermal = 4 * BOLTZMANN * parameters.noise.temperature_k * far_end.r_term
    return 2 * thermal * np.abs(shunt / (far_end.r_term + shunt)) ** 2


def noise_densities(parameters, frequency):
    # output noise across the termination by source, v^2/Hz
    s = 2j * math.pi * frequency
    noise = parameters.noise

    def measured(name):
        return np.interp(np.log(frequency), np.log(noise.frequency), getattr(noise, name))

    after_tia = np.abs(gain_stage_gain(parameters.gain_stage, s) * buffer_gain(parameters.buffer, s)
                       * output_network(parameters, s)) ** 2
    after_stage = np.abs(buffer_gain(parameters.buffer, s) * output_network(parameters, s)) ** 2
    after_buffer = np.abs(output_network(parameters, s)) ** 2

    thermal = 4 * BOLTZMANN * noise.temperature_k
    tia = np.abs(tia_transimpedance(parameters.tia, s)) ** 2
    resistor_f = thermal / parameters.tia.r_f * tia
    # g_t and the lead, from the real part of the input admittance
    input_conductance = thermal * input_admittance(parameters.tia, s).real * tia
    main = measured("tia_main")
    return {
        "tia_main_rf": resistor_f * after_tia,
        "tia_main_input_conductance": input_conductance * after_tia,
        "tia_main_amplifier": np.maximum(main - resistor_f - input_conductance, 0) * after_tia,
        "tia_replica": measured("tia_replica") * after_tia,
        "gain_stage": measured("gain_stage") * after_stage,
        "buffers": measured("buffer") * after_buffer,
        "termination": termination_noise(parameters, s),
    }


# figures

def midband(frequency, response):
    return float(np.interp(math.log(MIDBAND_HZ), np.log(frequency), np.abs(response)))


def bandwidth(frequency, response):
    # last fall through 3 db under the midband, as the ac bench measures it
    magnitude = np.abs(response)
    lower = midband(frequency, response) / math.sqrt(2)
    above = np.nonzero(magnitude >= lower)[0]
    if len(above) == 0 or above[-1] + 1 >= len(frequency):
        raise ModelError("the response never falls 3 db under its midband")
    index = above[-1]
    fraction = (magnitude[index] - lower) / (magnitude[index] - magnitude[index + 1])
    return float(math.exp(math.log(frequency[index])
                          + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index]))))


def integrate(frequency, density, start=NOISE_START_HZ, stop=NOISE_STOP_HZ):
    # density sampled on a log grid, integrated by the trapezium rule between start and stop
    if frequency[0] > start or frequency[-1] < stop:
        raise ModelError(f"density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {start:.3g} to {stop:.3g}")
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate([[start], frequency[inside], [stop]])
    values = np.interp(np.log(points), np.log(frequency), density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def figures(parameters, frequency=GRID):
    s = 2j * math.pi * frequency
    chain = chain_transimpedance(parameters, s)
    tia = tia_transimpedance(parameters.tia, s)
    tz = midband(frequency, chain)
    sources = noise_densities(parameters, frequency)
    noise_by_source = {name: math.sqrt(integrate(frequency, density)) / tz for name, density in sources.items()}
    total = math.sqrt(integrate(frequency, sum(sources.values()))) / tz

    dc = abs(tia_transimpedance(parameters.tia, np.array([0j]))[0])
    dc_path = dc * parameters.gain_stage.gain * parameters.buffer.gain
    step = parameters.trim.step_current * dc_path
    return {
        "tz_ohm": tz,
        "tz_dbohm": 20 * math.log10(tz),
        "bw_hz": bandwidth(frequency, chain),
        "tia_tz_ohm": midband(frequency, tia),
        "tia_bw_hz": bandwidth(frequency, tia),
        "tia_peaking_db": 20 * math.log10(float(np.max(np.abs(tia))) / midband(frequency, tia)),
        "irn_a": total,
        "irn_by_source_a": noise_by_source,
        "step_v": step,
        "span_v": (TRIM_CODES // 2 - 0.5) * step,
        "residual_v": parameters.trim.worst_step_current * dc_path / 2,
    }


def worst(by_corner, larger_is_worse=True):
    # the corner whose figure is worst, ties to the first named
    if not by_corner:
        raise ModelError("no corners to choose from")
    for corner, value in by_corner.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{corner}: figure is {value}")
    pick = max if larger_is_worse else min
    corner = pick(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


# parameters from the block simulations

def fit_poles(frequency, response, count, sign, zero=False):
    # least squares on the log of the response, so gain and phase weigh alike
    band = (frequency >= FIT_START_HZ) & (frequency <= FIT_STOP_HZ)
    if np.count_nonzero(band) < 2 * (count + 2):
        raise ModelError("too few points in the fitting band")
    s = 2j * math.pi * frequency[band]
    measured = response[band]
    start = [float(abs(response[0]))] + [1e9 * 2 ** index for index in range(count)]
    if zero:
        start.append(20e9)

    def shape(values):
        found = values[1:1 + count]
        response = sign * values[0] * poles(s, found)
        if zero:
            response = response * (1 - s / (2 * math.pi * values[-1]))
        return response

    def residuals(values):
        error = np.log(shape(values) / measured)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residuals, start, x_scale=start, bounds=(0, np.inf))
    if not solution.success:
        raise ModelError(f"pole fit failed: {solution.message}")
    values = [float(value) for value in solution.x]
    fitted = {"gain": values[0], "poles_hz": sorted(values[1:1 + count])}
    if zero:
        fitted["zero_hz"] = values[-1]
    return fitted


def fit_input_admittance(frequency, admittance):
    # g_t from the lowest point, then c_t and the dac's branch by least squares on the relative
    # error, real and imaginary parts alike
    g_t = float(admittance[0].real)
    band = (frequency >= FIT_START_HZ) & (frequency <= INPUT_FIT_STOP_HZ)
    if np.count_nonzero(band) < 8:
        raise ModelError("too few points in the input admittance's fitting band")
    omega = 2 * math.pi * frequency[band]
    measured = admittance[band] - g_t
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ModelError("the input admittance is not finite and nonzero over its fitting band")

    # start from the capacitance at either end of the band, the dac's share changing over near
    # the band's geometric middle
    low = float(measured[0].imag / omega[0])
    high = float(measured[-1].imag / omega[-1])
    middle = math.sqrt(omega[0] * omega[-1])
    share = max(low - high, 0.1 * abs(low))
    start = np.array([abs(high), share, 1 / (middle * share)])

    def residuals(scale):
        c_t, c_dac, r_lead = scale * start
        shape = 1j * omega * c_t + 1j * omega * c_dac / (1 + 1j * omega * r_lead * c_dac)
        error = (shape - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residuals, np.ones(3), bounds=(0, np.inf))
    if not solution.success:
        raise ModelError(f"input admittance fit failed: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > INPUT_FIT_RMS:
        raise ModelError(f"input admittance fit is off by {100 * rms:.1f}% rms")
    c_t, c_dac, r_lead = (float(value) for value in solution.x * start)
    return {"g_t": g_t, "c_t": c_t, "c_dac": c_dac, "r_lead": r_lead}


def at(frequency, values, hertz):
    return values[int(np.argmin(np.abs(np.log(frequency / hertz))))]


def tia_parameters(results):
    chain = results["chain_ac"]
    frequency = chain["frequency"]
    s = 2j * math.pi * frequency
    v_in, v_out = chain["in"], chain["tia_out"]

    # the lone feedback network: r_f, c_f
    feedback = -results["feedback_out"]["through"]
    r_f = 1 / feedback[0].real
    c_f = at(frequency, feedback.imag / (2 * math.pi * frequency), 1e9)

    # the input node in place, by kcl with a unit current drawn out of it
    admittance = (-1 - (v_in - v_out) * feedback) / v_in
    tia = Tia(**fit_poles(frequency, v_out / v_in, TIA_POLES, -1, zero=True),
              r_f=r_f, c_f=c_f, r_o=0.0, **fit_input_admittance(frequency, admittance))

    # open-loop output resistance from the replica's closed-loop one at dc
    replica = results["replica_output"]
    tia.r_o = float(replica["ref_out"][0].real * (1 + loop_gain(tia, np.array([0j]))[0].real))
    check_positive("tia", asdict(tia))
    return tia


def gain_stage_parameters(results):
    table = results["gain_ac"]
    frequency = table["frequency"]
    fitted = fit_poles(frequency, table["out"], GAIN_STAGE_POLES, 1)

    # current into the held input per volt on the other, -s c / (1 + s / w)
    inputs = results["gain_inputs"]
    coupling = -inputs["inn"]
    omega = 2 * math.pi * inputs["frequency"]
    c_input = (inputs["inp"][0] / (1j * omega[0])).real
    c_coupling = (coupling[0] / (1j * omega[0])).real
    ratio = coupling / (1j * omega * c_coupling)
    band = (inputs["frequency"] >= FIT_START_HZ) & (inputs["frequency"] <= FIT_STOP_HZ)
    # 1 / ratio = 1 + s / w_t, read by least squares on its imaginary part
    tail = np.sum(omega[band] ** 2) / np.sum(omega[band] * (1 / ratio[band]).imag)
    stage = GainStage(**fitted, c_input=c_input, c_coupling=c_coupling, tail_pole_hz=tail / (2 * math.pi))
    check_positive("gain stage", asdict(stage))
    return stage


def buffer_parameters(results):
    table = results["buffer_gain"]
    frequency = table["frequency"]
    fitted = fit_poles(frequency, table["out"], 1, 1)

    # half a unit current into each output, in opposite senses, so the difference is a side's impedance
    impedance = results["buffer_impedance"]["out"]
    r_out = impedance[0].real
    r_out_high = at(frequency, impedance.real, 40e9)
    middle = r_out_high + (r_out - r_out_high) / 2
    # where the falling part is halfway down, by its real part
    falling = np.nonzero(impedance.real <= middle)[0]
    if len(falling) == 0:
        raise ModelError("the buffer's output resistance does not fall")
    buffer = Buffer(gain=fitted["gain"], pole_hz=fitted["poles_hz"][0], r_out=r_out, r_out_high=r_out_high,
                    r_out_pole_hz=float(frequency[falling[0]]))
    check_positive("buffer", asdict(buffer))
    return buffer


def line_parameters(results):
    table = results["far_end"]
    frequency = table["frequency"]
    shorted = 1 / table["line_shorted"]
    line = Line(
        r=float(at(frequency, shorted.real, MIDBAND_HZ)),
        l=float(at(frequency, shorted.imag / (2 * math.pi * frequency), 2e9)),
        c=float(at(frequency, table["line_open"].imag / (2 * math.pi * frequency), 2e9)),
    )
    check_positive("line", asdict(line))
    return line


def far_end_parameters(results):
    table = results["far_end"]
    frequency = table["frequency"]
    omega = 2 * math.pi * frequency
    # a side of the differential drive: 0.5 V, so twice the current over the input voltage
    side = 1 / table["far_in"] / 2
    across = table["far_term"] / 2 / (table["far_in"])
    admittance = 1 / across
    far_end = FarEnd(
        c_coupling=float(at(frequency, -1 / (omega * (side - across).imag), 10e6)),
        r_term=float(1 / at(frequency, admittance.real, MIDBAND_HZ)),
        c_receiver=float(at(frequency, admittance.imag / omega, 2e9)),
    )
    check_positive("far end", asdict(far_end))
    return far_end


def trim_parameters(results):
    currents = np.asarray(results["dac_current"])
    if len(currents) != TRIM_CODES:
        raise ModelError(f"{len(currents)} dac codes where {TRIM_CODES} belong")
    steps = np.diff(currents)
    trim = Trim(step_current=float((currents[-1] - currents[0]) / (TRIM_CODES - 1)),
                worst_step_current=float(np.max(np.abs(steps))))
    check_positive("trim", asdict(trim))
    return trim


def noise_parameters(results, temperature):
    main = results["noise_main"]
    frequency = main["frequency"]
    for name in ("noise_replica", "gain_noise", "buffer_noise"):
        if not np.allclose(results[name]["frequency"], frequency, rtol=1e-6):
            raise ModelError(f"{name} is on another frequency grid")
    return Noise(
        frequency=list(frequency),
        tia_main=list(main["density"] ** 2),
        tia_replica=list(results["noise_replica"]["density"] ** 2),
        gain_stage=list(results["gain_noise"]["density"] ** 2),
        buffer=list(results["buffer_noise"]["density"] ** 2),
        temperature_k=temperature + KELVIN,
    )


def check_positive(block, values):
    for name, value in values.items():
        numbers = value if isinstance(value, list) else [value]
        allowed = [number > 0 or (number == 0 and name in ZERO_ALLOWED) for number in numbers]
        if not numbers or not all(math.isfinite(number) for number in numbers) or not all(allowed):
            raise ModelError(f"{block}: {name} is {value}")


def parameters_from(results, temperature):
    return Parameters(
        tia=tia_parameters(results),
        gain_stage=gain_stage_parameters(results),
        buffer=buffer_parameters(results),
        line=line_parameters(results),
        far_end=far_end_parameters(results),
        trim=trim_parameters(results),
        noise=noise_parameters(results, temperature),
    )


def transistor_figures(results):
    chain = results["chain_ac"]
    frequency = chain["frequency"]
    tz = midband(frequency, chain["term"])
    term = results["noise_term"]
    return {
        "tz_ohm": tz,
        "bw_hz": bandwidth(frequency, chain["term"]),
        "irn_a": math.sqrt(integrate(term["frequency"], term["density"] ** 2)) / tz,
    }


def load_parameters(path):
    data = json.loads(Path(path).read_text())
    return Parameters(
        tia=Tia(**data["tia"]),
        gain_stage=GainStage(**data["gain_stage"]),
        buffer=Buffer(**data["buffer"]),
        line=Line(**data["line"]),
        far_end=FarEnd(**data["far_end"]),
        trim=Trim(**data["trim"]),
        noise=Noise(**data["noise"]),
    )


def report(parameters, model, transistors):
    product_model = model["tz_ohm"] * model["bw_hz"]
    product_transistors = transistors["tz_ohm"] * transistors["bw_hz"]
    lines = {
        "tzbw_error_pct": 100 * abs(product_model / product_transistors - 1),
        "model_tz_dbohm": model["tz_dbohm"],
        "model_bw_ghz": model["bw_hz"] / 1e9,
        "model_irn_ua": model["irn_a"] * 1e6,
        "model_step_mv": model["step_v"] * 1e3,
        "model_span_mv": model["span_v"] * 1e3,
        "model_residual_mv": model["residual_v"] * 1e3,
        "model_tia_bw_ghz": model["tia_bw_hz"] / 1e9,
        "model_tia_peaking_db": model["tia_peaking_db"],
        "transistor_tz_dbohm": 20 * math.log10(transistors["tz_ohm"]),
        "transistor_bw_ghz": transistors["bw_hz"] / 1e9,
        "transistor_irn_ua": transistors["irn_a"] * 1e6,
        "model_irn_error_pct": 100 * (model["irn_a"] / transistors["irn_a"] - 1),
        "tia_r_f_kohm": parameters.tia.r_f / 1e3,
        "tia_c_f_ff": parameters.tia.c_f * 1e15,
        "tia_c_t_ff": parameters.tia.c_t * 1e15,
        "tia_c_dac_ff": parameters.tia.c_dac * 1e15,
        "tia_r_lead_kohm": parameters.tia.r_lead / 1e3,
        "tia_open_loop_gain": parameters.tia.gain,
        "gain_stage_gain": parameters.gain_stage.gain,
        "buffer_gain": parameters.buffer.gain,
        "buffer_r_out_ohm": parameters.buffer.r_out,
        "termination_ohm": parameters.far_end.r_term,
    }
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        print(f"samlux.model: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1

    try:
        header = blocks.environment("SIGNOFF_HEADER")
        netlist = blocks.environment("SIGNOFF_NETLIST")
        run_dir = Path(blocks.environment("SIGNOFF_DIR"))
        temperature = float(blocks.environment("SIGNOFF_TEMP"))
        results = blocks.simulate(run_dir, header, netlist, Path.cwd())
        parameters = parameters_from(results, temperature)
        model = figures(parameters)
        transistors = transistor_figures(results)
    except (blocks.BlockError, ModelError, OSError, ValueError) as error:
        print(f"samlux.model: {error}", file=sys.stderr)
        return 1

    (run_dir / "parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")
    for name, value in report(parameters, model, transistors).items():
        print(f"{name} = {value:.4f}")
    for name, value in model["irn_by_source_a"].items():
        print(f"noise_{name}_ua = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
