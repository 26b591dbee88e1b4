import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/samlux.toml"
CORNERS = ("fast_hot_low", "slow_cold_bcs")
BENCHES = ("function", "eye", "eye_ripple", "ac", "loop", "noise", "s22", "supply", "floors", "dac", "startup")
# each drawn leaf's own bench, under a crossings configuration that includes the leaf's
LEAF_BENCHES = (("crossings/samlux_core.toml", "core_ac"), ("crossings/samlux_output.toml", "output_ac"),
                ("crossings/bias.toml", "bias_startup"))
# every run has its own folder and ngspice keeps one thread, so runs go side by side
WORKERS = 6
RUNS = Path("build/crossings")
REPORT = Path("doc/crossings.rst")
TIMEOUT_SECONDS = 20 * 60


class CrossingError(Exception):
    pass


def table_rows(path):
    """rows of the table.md that signoff sim writes, as lists of cells"""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.strip().strip("|").split("|") for line in lines if line.startswith("|")]
    if len(rows) < 2 or rows[0][0].strip() != "Row":
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in rows[0]]
    body = [[cell.strip() for cell in row] for row in rows[2:]]
    for row in body:
        if len(row) != len(header):
            raise CrossingError(f"{path}: a row has {len(row)} cells, the header {len(header)}")
    return header, body


def run_bench(bench, corner, config=CONFIG, runs=RUNS, folder=None):
    out = runs / corner / (folder or bench)
    if out.exists():
        subprocess.run(["rm", "-rf", str(out)], check=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        return " ".join(command), None, f"timed out after {TIMEOUT_SECONDS} s"
    table = out / "spec" / "table.md"
    if not table.exists():
        last = (result.stdout + result.stderr).strip().splitlines()
        return " ".join(command), None, last[-1] if last else f"exit {result.returncode}, no table"
    return " ".join(command), table_rows(table), None


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def main():
    rows = [["Corner", "Bench", "Row", "Limit", "Figure", "Status"]]
    commands = []
    failures = 0
    jobs = [(corner, config, bench) for corner in CORNERS
            for config, bench in [*((CONFIG, bench) for bench in BENCHES), *LEAF_BENCHES]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_bench(job[2], job[0], job[1], folder=f"{Path(job[1]).stem}_{job[2]}"),
                                jobs))
    for (corner, config, bench), (command, table, error) in zip(jobs, results):
        commands.append(command)
        if error:
            rows.append([corner, bench, "", "", "", f"did not run: {error}"])
            failures += 1
            continue
        header, body = table
        for row in body:
            cells = dict(zip(header, row))
            status = cells["Status"]
            if not status.startswith("met") and "stretch" not in status:
                failures += 1
            rows.append([corner, bench, cells["Row"], cells["Limit"],
                         f"{cells['Worst']} {cells['Unit']}", status])
        print(f"{corner} {bench}: {len(body)} rows")

    text = [
        "Crossings",
        "=========",
        "",
        "Each block's short benches, each drawn leaf's own bench, and the function and eye benches of the whole chain, are run at the two crossings of the specification's ranges that",
        "no locked corner covers: fast transistors at 1.14 V and 85 C against wcs passives",
        "(fast_hot_low), and slow transistors at 1.14 V and -40 C against bcs passives",
        "(slow_cold_bcs). Every row of the sign-off configuration is judged there with its own limit.",
        f"The table is written by ``make crossings`` (samlux/crossings.py), from the runs below,",
        "failures included.",
        "",
        *rst_table(rows),
        "",
        "Runs",
        "----",
        "",
        *[f"- ``{command}``" for command in commands],
        "",
    ]
    REPORT.write_text("\n".join(text))
    print(f"{REPORT}: {len(rows) - 1} rows, {failures} not met or not run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"samlux.crossings: {error}", file=sys.stderr)
        sys.exit(1)
