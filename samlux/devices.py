import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN_FOLDER = ROOT / "build" / "devices"
TABLE = ROOT / "doc" / "devices.csv"
FIGURE = ROOT / "doc" / "devices.png"
TIMEOUT_SECONDS = 120

CORNERS = {
    "typ": ("mos_tt", 27),
    "slow_hot": ("mos_ss", 85),
    "slow_cold": ("mos_ss", -40),
    "fast_cold": ("mos_ff", -40),
}
DEVICES = ("nmos", "pmos")
WIDTH = 10e-6
LENGTHS = (0.13e-6, 0.5e-6, 1e-6)
DRAIN_VOLTAGE = 0.6
GATE_STOP = 1.2
GATE_STEP = 2e-3
POINTS = round(GATE_STOP / GATE_STEP) + 1

# threshold by the constant-current method, 100 nA * W/L at |VDS| = 0.6 V,
# so it includes DIBL at the bias the circuits use
THRESHOLD_CURRENT = 100e-9
GM_ID_TARGETS = (5, 10, 15)

FAILURE = re.compile(r"error|aborted|singular matrix|timestep too small", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SweepError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise SweepError(f"PDK_ROOT={root} holds no ihp-sg13g2/libs.tech/ngspice")
    return kit


def column(device, length):
    return f"{device}_{round(length * 1e9)}"


def columns():
    return [column(device, length) for device in DEVICES for length in LENGTHS]


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {kit / 'osdi' / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def deck(kit, corner, output):
    section, temperature = CORNERS[corner]
    lines = [
        f"sg13_lv transfer sweep, corner {corner}",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} {section}",
        f".temp {temperature}",
        "vgate gate 0 0",
        "egate gate_p 0 gate 0 -1",
    ]
    for device in DEVICES:
        sign, gate = (1, "gate") if device == "nmos" else (-1, "gate_p")
        for length in LENGTHS:
            name = column(device, length)
            lines.append(f"vd_{name} drain_{name} 0 {sign * DRAIN_VOLTAGE:g}")
            lines.append(f"x{name} drain_{name} {gate} 0 0 sg13_lv_{device} "
                         f"w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng=1")
    lines += [".control", f"dc vgate 0 {GATE_STOP:g} {GATE_STEP:g}"]

    # ngspice counts source current from the plus node through the source, so
    # the nmos drain current reads negative and is flipped
    for device in DEVICES:
        sign = "-" if device == "nmos" else ""
        for length in LENGTHS:
            name = column(device, length)
            lines.append(f"let {name} = {sign}i(vd_{name})")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {output} {' '.join(columns())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(text, names=None, points=POINTS):
    names = columns() if names is None else names
    rows = [line for line in text.splitlines() if line.strip()]
    if not rows:
        raise SweepError("sweep output is empty")
    header = rows[0].split()
    if header != ["v-sweep", *names]:
        raise SweepError(f"unexpected sweep header {rows[0]!r}")
    data = []
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not all(NUMBER.fullmatch(field) for field in fields):
            raise SweepError(f"unparsed sweep line {number}: {line!r}")
        data.append([float(field) for field in fields])
    if len(data) != points:
        raise SweepError(f"sweep has {len(data)} points, {points} expected")
    table = np.array(data)
    gate = table[:, 0]
    if not np.allclose(gate, np.linspace(0, GATE_STOP, points), atol=1e-9):
        raise SweepError("sweep gate voltages are not the requested grid")
    return gate, {name: table[:, index + 1] for index, name in enumerate(names)}


def run_corner(kit, corner):
    folder = RUN_FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sweep.txt"
    if output.exists():
        output.unlink()
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "sweep.sp").write_text(deck(kit, corner, output.name))

    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT_SECONDS)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed for {corner} (exit {result.returncode}), see {folder}/sweep.log")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SweepError(f"ngspice reported {line.strip()!r} for {corner}")
    if not output.exists():
        raise SweepError(f"ngspice wrote no {output}")
    return parse_sweep(output.read_text())


def threshold(gate, current, length):
    target = THRESHOLD_CURRENT * WIDTH / length
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SweepError(f"threshold current {target:.3g} A is outside the sweep")
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    return gate[index - 1] + (np.log(target) - low) / (high - low) * (gate[index] - gate[index - 1])


def gm_over_id(gate, current):
    if np.any(current <= 0):
        raise SweepError("drain current is not positive over the whole sweep")
    return np.gradient(current, gate) / current


def density_at(efficiency, density, target):
    # walk down from the top of the sweep, where gm/Id rises as the current falls
    for index in range(len(efficiency) - 1, 0, -1):
        if efficiency[index] < target <= efficiency[index - 1]:
            fraction = (target - efficiency[index]) / (efficiency[index - 1] - efficiency[index])
            low, high = np.log(density[index]), np.log(density[index - 1])
            return float(np.exp(low + fraction * (high - low)))
        if efficiency[index] >= target:
            break
    raise SweepError(f"gm/Id = {target} is not crossed on the strong-inversion side")


def summarize(sweeps):
    rows = []
    for corner, (gate, currents) in sweeps.items():
        for device in DEVICES:
            for length in LENGTHS:
                current = currents[column(device, length)]
                efficiency = gm_over_id(gate, current)
                density = current / (WIDTH * 1e6) * 1e6
                vth = threshold(gate, current, length)
                rows.append({
                    "corner": corner,
                    "device": f"sg13_lv_{device}",
                    "l_um": f"{length * 1e6:g}",
                    "vth_v": f"{vth if device == 'nmos' else -vth:.3f}",
                    **{f"id_per_w_ua_um_at_gm_id_{target}":
                       f"{density_at(efficiency, density, target):.3g}" for target in GM_ID_TARGETS},
                })
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def plot(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"typ": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue",
               "fast_cold": "tab:green"}
    styles = {LENGTHS[0]: "-", LENGTHS[1]: "--", LENGTHS[2]: ":"}
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, device in zip(axes, DEVICES):
        for corner, (gate, currents) in sweeps.items():
            for length in LENGTHS:
                if length != LENGTHS[0] and corner != "typ":
                    continue
                current = currents[column(device, length)]
                density = current / (WIDTH * 1e6) * 1e6
                shown = density >= 1e-4
                axis.semilogx(density[shown], gm_over_id(gate, current)[shown],
                              color=colours[corner], linestyle=styles[length], linewidth=1.2,
                              label=f"{corner}, L = {length * 1e6:g} um")
        axis.set_title(f"sg13_lv_{device}, W = {WIDTH * 1e6:g} um, |VDS| = {DRAIN_VOLTAGE:g} V")
        axis.set_xlabel("Id/W (uA/um)")
        axis.set_xlim(1e-4, 1e3)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gm/Id (1/V)")
    axes[0].set_ylim(0, 45)
    axes[1].legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if argv:
        print("usage: python3 -m samlux.devices", file=sys.stderr)
        return 2
    try:
        kit = pdk_root()
        sweeps = {corner: run_corner(kit, corner) for corner in CORNERS}
        rows = summarize(sweeps)
    except SweepError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    write_table(rows, TABLE)
    plot(sweeps, FIGURE)
    names = list(rows[0])
    print(" ".join(f"{name:>12}" for name in names))
    for row in rows:
        print(" ".join(f"{row[name]:>12}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
