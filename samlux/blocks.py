import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

TIMEOUT_SECONDS = 20 * 60

FIXTURE = "benches/lib/fixture.spice"
SUPPLY = "benches/lib/supply.spice"
TOP_LEVEL = "circuits/samlux.spice"
BENCH_LIBRARIES = ("benches/lib/photodiode.spice", "benches/lib/trim_pins.spice")
OUTPUT_LOAD = ("benches/lib/line.spice", "benches/lib/far_end.spice", "benches/lib/output_load.spice")
LOAD = "xload outp outn termp termn vss output_load"
AC_SWEEP = "dec 40 1meg 40g"
NOISE_SWEEP = "dec 20 1meg 40g"
TRIM_CODES = 32
TRIM_BITS = 5

SCALAR_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "singular matrix", "no such vector")


class BlockError(Exception):
    pass


def project_file(root, name):
    # the bench libraries name the project's files by $ROOT, which only signoff expands in decks
    return (Path(root) / name).read_text().replace("$ROOT", str(Path(root).resolve()))


def prologue(title, header, netlist):
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", ""]


def control(lines):
    return ["", ".control", "set wr_singlescale", "set wr_vecnames", *lines, "quit", ".endc", ".end", ""]


def write_table(file_name, vectors):
    columns = " ".join(f"re({expression}) im({expression})" for expression in vectors.values())
    return f"wrdata {file_name} {columns}"


def top_level(root):
    # the front end's own body at the top of the deck, so that tia_out and ref_out are nets
    # that a bench source can reach; its ports become nets of the same names
    text = (Path(root) / TOP_LEVEL).read_text().splitlines()
    starts = [number for number, line in enumerate(text) if line.lower().startswith(".subckt samlux ")]
    ends = [number for number, line in enumerate(text) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise BlockError(f"{TOP_LEVEL} holds no single samlux subcircuit")
    return "\n".join(text[starts[0] + 1:ends[-1]])


def bias_lines(root):
    # the bias block's start-up mirrors the bench current, which enters the core's trim
    # reference in the whole circuit
    return [f".include {Path(root).resolve() / 'circuits/trim_reference.spice'}",
            "xref ibias vss trim_reference", "xbias ibias ncgm vdd vss bias"]


def renamed_subcircuit(root, path, name, new_name):
    text = project_file(root, path)
    renamed = re.sub(rf"^\.subckt {name} ", f".subckt {new_name} ", text, flags=re.MULTILINE | re.IGNORECASE)
    renamed = re.sub(rf"^\.ends {name}\b", f".ends {new_name}", renamed, flags=re.MULTILINE | re.IGNORECASE)
    if renamed.lower().count(new_name) != 2:
        raise BlockError(f"{path} holds no single {name} subcircuit")
    return renamed


def noise_lines(output, source, file_name):
    # the spectrum is in the plot before the integrated one that noise leaves current
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot previous", f"wrdata {file_name} onoise_spectrum"]


def chain_deck(header, netlist, root):
    # the whole front end, read at the termination for the transistors' own figures and at the
    # main tia's input and output for its loop in place, loaded by the blocks after it; then
    # the replica's output impedance in place, from a unit current into ref_out
    lines = prologue("samlux model, whole chain and the tias in place", header, netlist)
    lines += [project_file(root, name) for name in (*BENCH_LIBRARIES, SUPPLY, *OUTPUT_LOAD)]
    lines += [
        top_level(root),
        "",
        "xpins trim4 trim3 trim2 trim1 trim0 vss trim_pins",
        "xpd iin vss photodiode",
        LOAD,
        "isig iin vss dc 0 ac 1",
        "iref vss ref_out dc 0 ac 0",
    ]
    lines += control([
        "op",
        "let chain_in_v = v(iin)",
        "let chain_tia_out_v = v(tia_out)",
        "let chain_ref_out_v = v(ref_out)",
        "print chain_in_v chain_tia_out_v chain_ref_out_v",
        f"ac {AC_SWEEP}",
        write_table("chain_ac.txt", {
            "in": "v(iin)",
            "tia_out": "v(tia_out)",
            "ref_out": "v(ref_out)",
            "gain_out": "v(xout.gp) - v(xout.gn)",
            "line_in": "v(outp) - v(outn)",
            "term": "v(termp) - v(termn)",
        }),
        *noise_lines("v(tia_out)", "isig", "chain_noise_main.txt"),
        *noise_lines("v(ref_out)", "isig", "chain_noise_replica.txt"),
        *noise_lines("v(termp, termn)", "isig", "chain_noise_term.txt"),
        "alter isig ac = 0",
        "alter iref ac = 1",
        f"ac {AC_SWEEP}",
        write_table("chain_replica_output.txt", {"ref_out": "v(ref_out)"}),
    ])
    return "\n".join(lines)


def feedback_deck(header, netlist, root):
    # r_f and c_f as the admittance from out into a grounded in
    lines = prologue("samlux model, tia feedback network alone", header, netlist)
    lines += [
        f".include {Path(root).resolve() / 'circuits/tia_feedback.spice'}",
        "",
        "vss vss 0 0",
        "xfeedback in out vss tia_feedback",
        "vin in vss dc 0 ac 0",
        "vout out vss dc 0 ac 1",
    ]
    lines += control([
        f"ac {AC_SWEEP}",
        write_table("feedback_out.txt", {"through": "-i(vin)"}),
    ])
    return "\n".join(lines)


def gain_stage_deck(header, netlist, root, inp_v, inn_v):
    # inputs held at the tias' output levels, outputs loaded by both buffers and the lines
    # the drawn output leaf holds both, so the stage's outputs are read inside it
    lines = prologue("samlux model, gain stage loaded by the buffers", header, netlist)
    lines += [
        project_file(root, SUPPLY),
        *bias_lines(root),
        "xout inp inn outp outn ncgm vdd vss samlux_output",
        *(project_file(root, name) for name in OUTPUT_LOAD),
        LOAD,
        f"vinp inp vss dc {inp_v:.6f} ac 0.5",
        f"vinn inn vss dc {inn_v:.6f} ac 0.5 180",
    ]
    lines += control([
        "op",
        "let gain_gp_v = v(xout.gp)",
        "let gain_gn_v = v(xout.gn)",
        "print gain_gp_v gain_gn_v",
        f"ac {AC_SWEEP}",
        write_table("gain_ac.txt", {"out": "v(xout.gp) - v(xout.gn)"}),
        *noise_lines("v(xout.gp, xout.gn)", "vinp", "gain_noise.txt"),
        "alter vinn ac = 0",
        "alter vinp ac = 1",
        f"ac {AC_SWEEP}",
        write_table("gain_inputs.txt", {"inp": "-i(vinp)", "inn": "-i(vinn)"}),
    ])
    return "\n".join(lines)


def buffer_deck(header, netlist, root, in_v):
    # both followers, driven differentially as in the chain so that their sinks' shared gate
    # stays still, with the outputs open since the lines are coupled at their far end and draw
    # no dc; gain first, then the output impedance with the inputs held
    # the followers are drawn inside the output leaf and cannot be reached alone there, so
    # these are the buffer's schematic under a name of its own
    lines = prologue("samlux model, output buffers open", header, netlist)
    lines += [
        project_file(root, SUPPLY),
        *bias_lines(root),
        renamed_subcircuit(root, "circuits/buffer.spice", "buffer", "buffer_alone"),
        "xbufp inp outp ncgm vdd vss buffer_alone",
        "xbufn inn outn ncgm vdd vss buffer_alone",
        f"vinp inp vss dc {in_v:.6f} ac 0.5",
        f"vinn inn vss dc {in_v:.6f} ac 0.5 180",
        "ioutp vss outp dc 0 ac 0",
        "ioutn vss outn dc 0 ac 0",
    ]
    lines += control([
        "op",
        "let buffer_out_v = v(outp)",
        "print buffer_out_v",
        f"ac {AC_SWEEP}",
        write_table("buffer_gain.txt", {"out": "v(outp) - v(outn)"}),
        "alter vinp ac = 0",
        "alter vinn ac = 0",
        "alter ioutp ac = 0.5",
        "alter ioutn ac = -0.5",
        f"ac {AC_SWEEP}",
        write_table("buffer_impedance.txt", {"out": "v(outp) - v(outn)"}),
        *noise_lines("v(outp, outn)", "vinp", "buffer_noise.txt"),
    ])
    return "\n".join(lines)


def far_end_deck(header, netlist, root):
    # one line alone, shorted and then open at its far end, and the far end driven
    # differentially, each from a unit ac voltage
    lines = prologue("samlux model, output line and far end", header, netlist)
    lines += [
        project_file(root, OUTPUT_LOAD[0]),
        project_file(root, OUTPUT_LOAD[1]),
        "vss vss 0 0",
        "xshorted ls vss vss line",
        "vshorted ls vss dc 0 ac 1",
        "xopen lo lofar vss line",
        "vopen lo vss dc 0 ac 1",
        "xfar inp inn termp termn vss far_end",
        "vfarp inp vss dc 0 ac 0.5",
        "vfarn inn vss dc 0 ac 0.5 180",
    ]
    lines += control([
        f"ac {AC_SWEEP}",
        write_table("far_end_ac.txt", {
            "line_shorted": "-i(vshorted)",
            "line_open": "-i(vopen)",
            "far_in": "-i(vfarp)",
            "far_term": "v(termp) - v(termn)",
        }),
    ])
    return "\n".join(lines)


def dac_deck(header, netlist, root, input_v):
    # the steering cells with both outputs held at the tia input level, read at every code
    circuits = Path(root).resolve() / "circuits"
    lines = prologue("samlux model, trim dac alone", header, netlist)
    lines += [
        f".include {circuits / 'trim_dac.spice'}",
        f".include {circuits / 'trim_unit.spice'}",
        f".include {circuits / 'trim_reference.spice'}",
        project_file(root, SUPPLY),
        "xref ibias vss trim_reference",
        "xdac main replica t4 t3 t2 t1 t0 ibias vdd vss trim_dac",
        f"vmain main vss dc {input_v:.6f}",
        f"vreplica replica vss dc {input_v:.6f}",
    ]
    lines += [f"vt{bit} t{bit} vss 0" for bit in range(TRIM_BITS)]
    lines += [".csparam trim_high = {vdd}"]
    steps = []
    for code in range(TRIM_CODES):
        for bit in range(TRIM_BITS):
            steps.append(f"alter vt{bit} dc = {'trim_high' if code >> bit & 1 else '0'}")
        steps += ["op", f"let dac_code_{code} = i(vreplica) - i(vmain)", f"print dac_code_{code}"]
    lines += control(steps)
    return "\n".join(lines)


def text_of(stream):
    if stream is None:
        return ""
    if isinstance(stream, bytes):
        return stream.decode(errors="replace")
    return stream


def ngspice(run_dir, deck, log_path, timeout=TIMEOUT_SECONDS):
    # stderr is kept apart because ngspice's unbuffered notes would otherwise split result lines
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck],
            cwd=run_dir,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        Path(log_path).write_text(text_of(expired.stdout) + text_of(expired.stderr))
        raise BlockError(f"ngspice timed out after {timeout} s") from None
    except OSError as error:
        raise BlockError(f"cannot start ngspice: {error.strerror}") from None

    log = text_of(result.stdout) + text_of(result.stderr)
    Path(log_path).write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with status {result.returncode}, see {log_path}")
    return log


def run_deck(run_dir, name, text):
    run_dir = Path(run_dir)
    (run_dir / f"{name}.sp").write_text(text)
    try:
        log = ngspice(run_dir, f"{name}.sp", run_dir / f"{name}.log")
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None
    check_log(name, log)
    return log


def check_log(name, log):
    for number, line in enumerate(log.splitlines(), start=1):
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(mark in lowered for mark in FAILURE_MARKS):
            raise BlockError(f"{name}: ngspice failed, line {number}: {line.strip()}")


def scalars(name, log, expected):
    found = {}
    for line in log.splitlines():
        match = SCALAR_LINE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        key = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name}: {key} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name}: {key} is {match.group(2)}")
        found[key] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise BlockError(f"{name}: no value for {', '.join(missing)}")
    return found


def read_rows(path, width, signed=True):
    # wrdata with one scale column, the frequency, which must rise
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} was not written")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise BlockError(f"{path.name} holds fewer than two points")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != width:
            raise BlockError(f"{path.name}, line {number}: {len(fields)} columns where {width} belong")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BlockError(f"{path.name}, line {number}: not a number in {row.strip()}") from None
        if not all(map(math.isfinite, numbers)) or (not signed and min(numbers[1:]) < 0):
            raise BlockError(f"{path.name}, line {number}: {row.strip()}")
        values.append(numbers)
    data = np.array(values)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path.name}: frequencies do not rise")
    return data


def read_table(path, columns):
    # a real and an imaginary column for each vector
    data = read_rows(path, 1 + 2 * len(columns))
    table = {"frequency": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def read_density_columns(path, columns, signed=False):
    data = read_rows(path, 1 + len(columns), signed)
    table = {"frequency": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 1 + index]
    return table


def read_density(path):
    table = read_density_columns(path, ("density",))
    return {"frequency": table["frequency"], "density": table["density"]}


def simulate(run_dir, header, netlist, root):
    run_dir = Path(run_dir)
    results = {}

    log = run_deck(run_dir, "chain", chain_deck(header, netlist, root))
    results["chain_op"] = scalars("chain", log, (
        "chain_in_v", "chain_tia_out_v", "chain_ref_out_v"))
    results["chain_ac"] = read_table(
        run_dir / "chain_ac.txt", ("in", "tia_out", "ref_out", "gain_out", "line_in", "term"))
    results["noise_main"] = read_density(run_dir / "chain_noise_main.txt")
    results["noise_replica"] = read_density(run_dir / "chain_noise_replica.txt")
    results["noise_term"] = read_density(run_dir / "chain_noise_term.txt")
    results["replica_output"] = read_table(run_dir / "chain_replica_output.txt", ("ref_out",))

    run_deck(run_dir, "feedback", feedback_deck(header, netlist, root))
    results["feedback_out"] = read_table(run_dir / "feedback_out.txt", ("through",))

    operating = results["chain_op"]
    log = run_deck(run_dir, "gain", gain_stage_deck(
        header, netlist, root, operating["chain_tia_out_v"], operating["chain_ref_out_v"]))
    results["gain_op"] = scalars("gain", log, ("gain_gp_v", "gain_gn_v"))
    results["gain_ac"] = read_table(run_dir / "gain_ac.txt", ("out",))
    results["gain_noise"] = read_density(run_dir / "gain_noise.txt")
    results["gain_inputs"] = read_table(run_dir / "gain_inputs.txt", ("inp", "inn"))

    level = (results["gain_op"]["gain_gp_v"] + results["gain_op"]["gain_gn_v"]) / 2
    log = run_deck(run_dir, "buffer", buffer_deck(header, netlist, root, level))
    results["buffer_op"] = scalars("buffer", log, ("buffer_out_v",))
    results["buffer_gain"] = read_table(run_dir / "buffer_gain.txt", ("out",))
    results["buffer_impedance"] = read_table(run_dir / "buffer_impedance.txt", ("out",))
    results["buffer_noise"] = read_density(run_dir / "buffer_noise.txt")

    run_deck(run_dir, "far_end", far_end_deck(header, netlist, root))
    results["far_end"] = read_table(run_dir / "far_end_ac.txt", (
        "line_shorted", "line_open", "far_in", "far_term"))

    log = run_deck(run_dir, "dac", dac_deck(header, netlist, root, operating["chain_in_v"]))
    codes = [f"dac_code_{code}" for code in range(TRIM_CODES)]
    found = scalars("dac", log, codes)
    results["dac_current"] = np.array([found[name] for name in codes])
    return results


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set")
    return value
