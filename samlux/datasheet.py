import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from samlux import model, plots, trim

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "doc/datasheet.in.rst"
OUTPUT = ROOT / "doc/datasheet.rst"
LIMITS = ROOT / "signoff/samlux.limits.toml"
CONFIG = ROOT / "signoff/samlux.toml"
RUN = ROOT / "build/signoff/samlux"
# each drawn leaf's own configuration, in the order of the datasheet's tables
LEAVES = ["samlux_core", "samlux_output", "bias"]
LONG_EYES = ROOT / "build/long_eyes/long_eyes.json"
COUPLING = ROOT / "build/coupling/coupling.json"
REVISION = "build/signoff/revision.txt"

PLACEHOLDER = re.compile(r"^@([a-z_]+)@$")
VALUE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

# a slicer needs this q for a bit error ratio of 1e-12
Q_1E12 = 7.034


class DatasheetError(Exception):
    pass


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff first")
    rows = {}
    with path.open() as source:
        for entry in csv.DictReader(source):
            rows.setdefault(entry["row"], []).append(entry)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def printed(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()}") from None
    return values


def number(text):
    return "" if text is None else f"{text:.4g}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def source_of(limits_row):
    # read from the typical run of the row's bench: the core's netlist there, and whether the
    # deck puts the core's schematic, or the opened tia with the drawn wiring, ahead of it
    bench = limits_row["figure"].split(".")[0]
    folders = [RUN / "spec" / bench / "typ", RUN / "spec" / bench / "typ_sample_1"]
    folder = next((folder for folder in folders if (folder / "cells.spice").is_file()), None)
    if folder is None:
        return "not run"
    cells = folder / "cells.spice"
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    if "tia_amplifier_main_wired" in deck:
        return "leaf schematics, core's drawn wiring"
    if "samlux_core_schematic" in deck:
        return "leaf schematics"
    text = cells.read_text()
    if all(f"{leaf}, extracted by Magic" in text for leaf in LEAVES):
        return "extracted leaves"
    return "schematic"


def per_corner(entries, corners, larger_is_worse):
    # a mismatch row gives its worst sample at each corner
    found = {}
    for entry in entries:
        where = entry["where"]
        match = SAMPLE.match(where)
        corner = match.group(1) if match else where
        if corner not in corners or entry["value"] == "":
            continue
        value = float(entry["value"])
        if corner not in found or (value > found[corner]) == larger_is_worse:
            found[corner] = value
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "none"


def specification_table(limits, own, values, corners):
    header = ["Row", "Limit", "Unit", *corners, "Source"]
    rows = []
    for row in limits["spec"] + own:
        entries = values.get(row["name"], [])
        larger_is_worse = "max" in row or "min" not in row
        found = per_corner(entries, corners, larger_is_worse)
        label = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (own row)" if row in own else "")
        source = source_of(row)
        if row["name"] == "model_agreement":
            source = "model against " + source
        rows.append([label, limit_text(row), row.get("unit", ""),
                     *(number(found.get(corner)) if corner in found else "n/a" for corner in corners), source])
    return table(header, rows)


def model_runs(corners):
    runs = {}
    for corner in corners:
        folder = RUN / "spec/model" / corner
        parameters = folder / "parameters.json"
        if not parameters.is_file():
            raise DatasheetError(f"{parameters} is missing; the model bench did not run at {corner}")
        runs[corner] = {
            "folder": folder,
            "parameters": model.load_parameters(parameters),
            "printed": printed(folder / "command.log"),
        }
    return runs


MODEL_ROWS = [
    ("TIA R_F (kOhm)", "tia_r_f_kohm"),
    ("TIA C_F (fF)", "tia_c_f_ff"),
    ("TIA input node C_T (fF)", "tia_c_t_ff"),
    ("TIA trim DAC side behind its lead (fF)", "tia_c_dac_ff"),
    ("TIA lead to the trim DAC (kOhm)", "tia_r_lead_kohm"),
    ("TIA open-loop gain", "tia_open_loop_gain"),
    ("gain stage gain", "gain_stage_gain"),
    ("buffer open-circuit gain", "buffer_gain"),
    ("buffer output resistance (Ohm)", "buffer_r_out_ohm"),
    ("termination a side (Ohm)", "termination_ohm"),
    ("transimpedance, model (dBOhm)", "model_tz_dbohm"),
    ("transimpedance, transistors (dBOhm)", "transistor_tz_dbohm"),
    ("bandwidth, model (GHz)", "model_bw_ghz"),
    ("bandwidth, transistors (GHz)", "transistor_bw_ghz"),
    ("TZ x BW, model against transistors (%)", "tzbw_error_pct"),
    ("input noise, model (uA)", "model_irn_ua"),
    ("input noise, transistors (uA)", "transistor_irn_ua"),
    ("trim step, model (mV)", "model_step_mv"),
    ("trim span, model (mV)", "model_span_mv"),
]


def model_table(runs, corners):
    rows = [[label, *(number(runs[corner]["printed"].get(key)) for corner in corners)] for label, key in MODEL_ROWS]
    for label, key in MODEL_ROWS:
        if any(key not in runs[corner]["printed"] for corner in corners):
            raise DatasheetError(f"the model bench printed no {key}")
    return table(["Figure", *corners], rows)


def trim_samples(corner):
    signed = []
    for log in sorted((RUN / "spec/trim").glob(f"{corner}_sample_*/command.log")):
        values = printed(log)
        if "offset_signed_before_mv" not in values or "offset_after_mv" not in values:
            raise DatasheetError(f"{log} holds no offsets")
        signed.append((values["offset_signed_before_mv"], values["offset_after_mv"]))
    if len(signed) < 2:
        raise DatasheetError(f"fewer than two trim samples at {corner}")
    return signed


def long_eye_results():
    if not LONG_EYES.is_file():
        raise DatasheetError(f"{LONG_EYES} is missing; run make long-eyes first")
    return json.loads(LONG_EYES.read_text())


def long_eye_entry(results, corner, pattern):
    for entry in results["runs"]:
        if entry["corner"] == corner and entry["pattern"] == pattern:
            return entry
    return None


def budget_table(runs, corners, eyes, values):
    rows = []

    def add(label, values):
        rows.append([label, *values])

    samples = {corner: trim_samples(corner) for corner in corners}
    add("offset before trim, mean (mV)", [number(statistics.mean(v[0] for v in samples[c])) for c in corners])
    add("offset before trim, sigma (mV)", [number(statistics.stdev(v[0] for v in samples[c])) for c in corners])
    add("offset after trim, model, no mismatch (mV)", [number(runs[c]["printed"]["model_residual_mv"]) for c in corners])
    add("offset after trim, worst sample (mV)", [number(max(v[1] for v in samples[c])) for c in corners])

    figures = {corner: model.figures(runs[corner]["parameters"]) for corner in corners}
    for name in figures[corners[0]]["irn_by_source_a"]:
        add(f"noise, {name.replace('_', ' ')} (uA)",
            [number(figures[c]["irn_by_source_a"][name] * 1e6) for c in corners])
    add("noise, all sources (uA)", [number(figures[c]["irn_a"] * 1e6) for c in corners])

    swing = {c: figures[c]["tz_ohm"] * 50e-6 * 1e3 for c in corners}
    add("ideal swing, TZ x 50 uA (mV)", [number(swing[c]) for c in corners])
    for pattern in ("prbs7", "prbs15"):
        entries = {c: long_eye_entry(eyes, c, pattern) for c in corners}
        add(f"ISI closure, {pattern} (mV)",
            [number(swing[c] - entries[c]["eye_isi_mv"]) if entries[c] and "eye_isi_mv" in entries[c] else "failed"
             for c in corners])
    transistor_eye = per_corner(values.get("eye_height", []), corners, False)
    add("eye, transistors, eye bench (mV)", [number(transistor_eye.get(c)) for c in corners])
    add("eye, model, prbs7 without noise (mV)",
        [number(long_eye_entry(eyes, c, "prbs7").get("eye_isi_mv")) if long_eye_entry(eyes, c, "prbs7") else "failed"
         for c in corners])
    sigma = {c: long_eye_entry(eyes, c, "prbs7") for c in corners}
    add("noise closure at 1e-12, 2 Q sigma (mV)",
        [number(2 * Q_1E12 * sigma[c]["sigma_mv"]) if sigma[c] and "sigma_mv" in sigma[c] else "failed"
         for c in corners])
    add("gain error against 66 dBOhm (dB)", [number(figures[c]["tz_dbohm"] - 66) for c in corners])
    add("model against transistors, TZ (dB)",
        [number(runs[c]["printed"]["model_tz_dbohm"] - runs[c]["printed"]["transistor_tz_dbohm"]) for c in corners])
    return table(["Item", *corners], rows)


def long_eye_table(eyes):
    header = ["Corner", "Pattern", "Bits", "Seed", "Eye, no noise (mV)", "Eye, noise (mV)", "Sigma (mV)",
              "log10 BER estimate", "Errors counted", "Status"]
    rows = []
    for entry in eyes["runs"]:
        if entry.get("status") != "pass":
            rows.append([entry["corner"], entry["pattern"], "", "", "", "", "", "", "",
                         "failed: " + entry.get("reason", "no reason given")])
            continue
        rows.append([entry["corner"], entry["pattern"], entry["bits"], entry["seed"], number(entry["eye_isi_mv"]),
                     number(entry["eye_noise_mv"]), number(entry["sigma_mv"]), f"{entry['ber_log10']:.0f}",
                     entry["errors"], "pass"])
    return table(header, rows)


def corner_table(limits):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in limits["corner"]]
    return table(["Corner", "Transistors", "Supply (V)", "Temperature (C)", "Passives"], rows)


def leaf_table(corners):
    rows = []
    for leaf in LEAVES:
        config = tomllib.loads((ROOT / f"signoff/{leaf}.toml").read_text())
        values = read_values(ROOT / f"build/signoff/{leaf}/spec/values.csv")
        for row in config.get("spec", []):
            entries = values.get(row["name"], [])
            found = per_corner(entries, corners, "max" in row)
            rows.append([row["name"], limit_text(row), row.get("unit", ""),
                         *(number(found.get(corner)) if corner in found else "n/a" for corner in corners),
                         f"extracted {leaf}"])
    return table(["Row", "Limit", "Unit", *corners, "Source"], rows)


SUPPLY_STATES = ("dark", "lit")
SUPPLY_ROWS = [
    (f"{label}, {state}", key.format(state=state))
    for state in SUPPLY_STATES
    for label, key in [("10 MHz", "supply_{state}_10meg_db"), ("150 MHz", "supply_{state}_150meg_db"),
                       ("1 GHz", "supply_{state}_1g_db"), ("2 GHz", "supply_{state}_2g_db"),
                       ("worst, 10 MHz to 2 GHz", "supply_{state}_db")]
]


def supply_runs(corners):
    runs = {}
    for corner in corners:
        folder = RUN / "spec/supply" / corner
        if not (folder / "run.log").is_file():
            raise DatasheetError(f"{folder / 'run.log'} is missing; run make signoff first")
        found = printed(folder / "run.log")
        missing = [key for _, key in SUPPLY_ROWS if key not in found]
        if missing:
            raise DatasheetError(f"{folder / 'run.log'}: no {', '.join(missing)}")
        runs[corner] = {"printed": found, "curves": {state: folder / f"supply_{state}.txt" for state in SUPPLY_STATES}}
    return runs


def supply_limit():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    try:
        return rows["supply_rejection_lit"]["max"]
    except KeyError:
        raise DatasheetError(f"{CONFIG}: no supply_rejection_lit row with a max") from None


def supply_table(runs, corners):
    rows = [[label, *(f"{runs[corner]['printed'][key]:.1f}" for corner in corners)] for label, key in SUPPLY_ROWS]
    return table(["Differential output per volt on vdd (dB)", *corners], rows)


def coupling_result():
    if not COUPLING.is_file():
        raise DatasheetError(f"{COUPLING} is missing; run make coupling first")
    result = json.loads(COUPLING.read_text())
    try:
        eyes = [(entry["coupling"], float(entry["eye_height_mv"]), entry["command"]) for entry in result["eyes"]]
        corner = result["corner"]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{COUPLING}: garbled ({error})") from None
    return corner, eyes


def coupling_table(result):
    corner, eyes = result
    farads = {"p": 1e-12, "n": 1e-9}
    ordered = sorted(eyes, key=lambda eye: float(eye[0][:-1]) * farads[eye[0][-1]])
    rows = [[coupling.replace("p", " pF").replace("n", " nF"), f"{height:.1f}"] for coupling, height, _ in ordered]
    return table([f"Far-end coupling a side", f"Eye at {corner} (mV)"], rows)


def run_text(report_path, label):
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    verdict = report.get("verdict", "unknown")
    return f"{label}: verdict {verdict}"


def revision():
    # written by make signoff as the run starts, so it names the tree that the run read
    path = ROOT / REVISION
    if not path.is_file():
        raise DatasheetError(f"{REVISION} is missing; run make signoff first")
    return path.read_text().strip()


def runs_text(eyes, coupling):
    lines = [
        f"- ``signoff run signoff/samlux.toml -j 8`` at revision {revision()}, "
        + run_text(RUN / "report.json", "whole circuit with the extracted leaves").split(": ", 1)[1],
        *(f"- ``signoff run signoff/{leaf}.toml -j 8`` at the same revision, "
          + run_text(ROOT / f"build/signoff/{leaf}/report.json", leaf).split(": ", 1)[1] for leaf in LEAVES),
        f"- ``make long-eyes``, {len(eyes['runs'])} records, from the model bench run again at each corner",
        f"- ``make coupling``, the eye bench at {coupling[0]} with {len(coupling[1])} far-end couplings",
    ]
    return "\n".join(lines)


def build(corners):
    limits = tomllib.loads(LIMITS.read_text())
    values = read_values(RUN / "spec/values.csv")
    runs = model_runs(corners)
    eyes = long_eye_results()
    supply = supply_runs(corners)
    coupling = coupling_result()
    sections = {
        "runs": runs_text(eyes, coupling),
        "corners": corner_table(limits),
        "specification": specification_table(limits, tomllib.loads(CONFIG.read_text()).get("spec", []), values,
                                             corners),
        "leaves": leaf_table(corners),
        "model": model_table(runs, corners),
        "budget": budget_table(runs, corners, eyes, values),
        "long_eyes": long_eye_table(eyes),
        "supply": supply_table(supply, corners),
        "coupling": coupling_table(coupling),
    }

    plots.transimpedance_curves({c: runs[c] for c in corners}, ROOT / "doc/datasheet_transimpedance.png")
    plots.noise_curves({c: RUN / "spec/noise" / c / "noise_density.txt" for c in corners},
                       ROOT / "doc/datasheet_noise.png")
    plots.trim_curves({c: trim.parse_session((RUN / "spec/dac" / c / "trim.log").read_text()) for c in corners},
                      ROOT / "doc/datasheet_trim.png")
    plots.s22_curves({c: RUN / "spec/s22" / c / "s22.txt" for c in corners}, ROOT / "doc/datasheet_s22.png")
    plots.supply_curves({f"{c}, {state}": supply[c]["curves"][state] for c in corners for state in SUPPLY_STATES},
                        ROOT / "doc/datasheet_supply.png", limit=supply_limit())
    plots.eye_diagram(RUN / "spec/eye/slow_cold/eye.txt", ROOT / "doc/datasheet_eye.png",
                      "slow_cold, the worst corner of the eye row")

    lines = [".. generated by python3 -m samlux.datasheet from doc/datasheet.in.rst and the runs that it names;",
             "   edit the template or the generator, not this file", ""]
    for line in TEMPLATE.read_text().splitlines():
        match = PLACEHOLDER.match(line.strip())
        if match:
            if match.group(1) not in sections:
                raise DatasheetError(f"template asks for an unknown section {match.group(1)}")
            lines.append(sections.pop(match.group(1)))
        else:
            lines.append(line)
    if sections:
        raise DatasheetError(f"template holds no place for {', '.join(sections)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samlux.datasheet")
    parser.parse_args(argv)
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    try:
        text = build(corners)
    except (DatasheetError, model.ModelError, trim.TrimError, OSError, KeyError) as error:
        print(f"samlux.datasheet: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
