#!/usr/bin/env python3
"""Toggle rate of a divider, or of a flip-flop with Q_N wired to D, loaded by two of its kind.

`bench CELL` is signoff's toggle bench: it runs in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
`study` runs every cell of CELLS at typ and slow on build/extracted and writes reports/toggle.md.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from waves import WaveError, divides, full_swing_rises, read_waves

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "localclockcells.limits.toml"

GRID_GHZ = [round(1.0 + 0.1 * step, 1) for step in range(91)]
DUTIES = (0.45, 0.50, 0.55)
# input periods: preset until 1.25, settling until SETTLE, then the judged window
SETTLE = 10
JUDGED = 16
EDGE = 30e-12
WIRE = "1.5f"
STEPS_PER_PERIOD = 50

# cell and the name of its figure, the library's dividers first and the kit's last
CELLS = {
    "lo_tspc_div2_1": "tspc_div2_1_ghz",
    "lo_tspc_dfsbp_1": "tspc_dfsbp_1_ghz",
    "lo_mtspc_dfsbp_1": "mtspc_dfsbp_1_ghz",
    "sg13g2_dfrbp_1": "sg13g2_dfrbp_1_ghz",
}
KIT = "sg13g2_dfrbp_1"

ERROR = re.compile(r"^\s*error\b|\berror:|\bsingular\b|timestep too small|aborted", re.IGNORECASE | re.MULTILINE)


class ToggleError(Exception):
    pass


def ports(netlist, cell):
    """Port names of the cell's subcircuit in the netlist, upper case."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word.upper() for word in words[2:]]
    raise ToggleError(f"{netlist}: no subcircuit {cell}")


def instance(cell, names, label, clock, q, q_n):
    """One divider: a flip-flop takes D from its own Q_N, and its preset or reset from pre_b."""
    nets = {"CLK": clock, "D": q_n, "PRE_B": "pre_b", "RESET_B": "pre_b", "Q": q, "Q_N": q_n,
            "VDD": "vdd", "VSS": "vss"}
    unknown = [name for name in names if name not in nets]
    if unknown:
        raise ToggleError(f"{cell}: no wiring for port {', '.join(unknown)}")
    return [f"X{label} " + " ".join(nets[name] for name in names) + f" {cell}",
            f"Cwire_{q} {q} 0 {WIRE}", f"Cwire_{q_n} {q_n} 0 {WIRE}"]


def deck(cell, names, includes, ghz, duty):
    """One grid point: Q and Q_N of the divider each clock another, from an ideal clock.

    The library's cells also write their stage-3 node c, whose swing the study reports.
    """
    period = 1e-9 / ghz
    edge = min(EDGE, period / 5)
    high = duty * period - edge
    release = 1.25 * period
    stop = (SETTLE + JUDGED) * period
    step = period / STEPS_PER_PERIOD
    return "\n".join([
        f"* {cell} toggling at {ghz:.1f} GHz, duty {duty:.2f}",
        *(f".include {path}" for path in includes),
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        f"Vclk clk 0 pulse(0 {{vdd}} {period:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
        f"Vpre pre_b 0 pwl(0 0 {release:.6g} 0 {release + edge:.6g} {{vdd}})",
        *instance(cell, names, "dut", "clk", "q", "q_n"),
        *instance(cell, names, "load_q", "q", "q1", "q1_n"),
        *instance(cell, names, "load_qn", "q_n", "q2", "q2_n"),
        "Cwire_clk clk 0 " + WIRE,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata waves.txt v(q) v(q_n) v(q1) v(q2) v(vdd)" + (" v(xdut.c)" if cell.startswith("lo_") else ""),
        ".endc",
        ".end",
    ]) + "\n"


def apart(first, second, distance):
    """No edge of one list lies within distance of an edge of the other."""
    return all(abs(one - other) >= distance for one in first for other in second)


def passes(path, ghz):
    """Q low and Q_N high while PRE_B is held; then Q and Q_N divide by two in opposite phase and both loads by
    four, each with full swing, over the judged window."""
    period = 1e-9 / ghz
    start, stop = SETTLE * period, (SETTLE + JUDGED) * period
    times, columns = read_waves(path, ["v(q)", "v(q_n)", "v(q1)", "v(q2)", "v(vdd)"])
    if abs(times[-1] - stop) > 1e-3 * period:
        raise WaveError(f"{path}: ends at {times[-1]:.4g} s, not at {stop:.4g} s as {ghz} GHz needs")
    vdd = columns["v(vdd)"][0]
    if not vdd > 0:
        raise WaveError(f"{path}: no supply")
    release = 1.25 * period
    held = [index for index, moment in enumerate(times) if moment <= release]
    if not held:
        raise WaveError(f"{path}: nothing written before the preset ends")
    preset = all(columns["v(q)"][index] < 0.1 * vdd and columns["v(q_n)"][index] > 0.9 * vdd for index in held)
    q, q_n = (full_swing_rises(times, columns[name], vdd, start, stop) for name in ("v(q)", "v(q_n)"))
    dut = divides(q, 2, period, JUDGED) and divides(q_n, 2, period, JUDGED) and apart(q, q_n, period / 4)
    loads = all(divides(full_swing_rises(times, columns[name], vdd, start, stop), 4, period, JUDGED)
                for name in ("v(q1)", "v(q2)"))
    return preset and dut and loads


def swing(path, ghz):
    """Lowest and highest level of c over the judged window, in V."""
    period = 1e-9 / ghz
    times, columns = read_waves(path, ["v(xdut.c)"])
    inside = [value for moment, value in zip(times, columns["v(xdut.c)"])
              if SETTLE * period <= moment <= (SETTLE + JUDGED) * period]
    if not inside:
        raise WaveError(f"{path}: nothing in the judged window")
    return min(inside), max(inside)


def environment():
    if "PDK_ROOT" not in os.environ:
        raise ToggleError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def simulate(folder, text):
    """Runs one deck in its own folder; an ngspice error or a missing wave fails."""
    env = environment()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    found = ERROR.search((folder / "run.log").read_text())
    if status != 0 or found:
        raise ToggleError(f"{folder}: ngspice {'exit ' + str(status) if status else found.group(0).strip()}")
    return folder / "waves.txt"


def highest(results):
    """The last grid point before the first failing one; 0 when the lowest fails."""
    rate = 0.0
    for ghz, passed in results:
        if not passed:
            break
        rate = ghz
    return rate


def walk(cell, names, includes, duty, folder):
    """Up the grid at one duty until a point fails; every point run, with its verdict and waves."""
    results = []
    for ghz in GRID_GHZ:
        waves = simulate(folder / f"duty{duty:.2f}" / f"{ghz:.1f}", deck(cell, names, includes, ghz, duty))
        results.append((ghz, passes(waves, ghz), waves))
        if not results[-1][1]:
            break
    return results


def rates(tasks, jobs):
    """For each (key, cell, netlist, includes, folder): the highest rate at each duty, the lowest of them in GHz,
    and for the library's cells the swing of c at that duty and rate (None where nothing passed)."""
    walks = [(key, cell, ports(netlist, cell), includes, duty, folder / cell)
             for key, cell, netlist, includes, folder in tasks for duty in DUTIES]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: walk(*task[1:]), walks))
    found, waves = {}, {}
    for (key, cell, _, _, duty, _), points in zip(walks, results):
        found.setdefault(key, {})[duty] = highest([point[:2] for point in points])
        waves[key, duty] = {ghz: path for ghz, _, path in points}
    figures = {}
    for key, cell, *_ in tasks:
        by_duty = found[key]
        duty = min(by_duty, key=by_duty.get)
        lowest = by_duty[duty]
        levels = swing(waves[key, duty][lowest], lowest) if cell.startswith("lo_") and lowest else None
        figures[key] = (by_duty, lowest, levels)
    return figures


def study_header(corner, folder):
    """The kit's corner models, temperature and vdd, as signoff's benches have them."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in table:
        raise ToggleError(f"no corner {corner!r}; the limits list {', '.join(table)}")
    setting = table[corner]
    models = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{setting.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{setting.get('cap', 'typ')}",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    return folder / "header.spice"


def report(figures, command):
    """reports/toggle.md: each cell's rate at each corner, its ratio to the kit's divider and the swing of c."""
    corners = list(figures)
    cells = list(figures[corners[0]])
    lines = [
        "<!-- written by benches/toggle_rate.py study; do not edit -->",
        "# Toggle rate against the kit's divider",
        "",
        f"Made by `{command}`, every cell in the same run, on the netlists that `signoff extract` writes",
        "unless the command names another.",
        f"Grid {GRID_GHZ[0]:.1f} to {GRID_GHZ[-1]:.1f} GHz in 0.1 GHz steps; the rate is the lowest over "
        f"{', '.join(f'{duty:.0%}' for duty in DUTIES)} clock duty, with every lower point passing.",
        "",
        "| cell | wiring | " + " | ".join(f"{corner} GHz | {corner} / kit" for corner in corners) + " |",
        "|---|---|" + "---|---|" * len(corners),
    ]
    for cell in cells:
        row = [cell, "divider" if "div2" in cell else "Q_N to D"]
        for corner in corners:
            rate = figures[corner][cell][1]
            kit = figures[corner][KIT][1] if KIT in figures[corner] else 0
            row += [f"{rate:.1f}", f"{rate / kit:.2f}" if kit else "-"]
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "Each duty on its own, and the swing of `c` at the rate (GHz, V):", "",
              "| cell | corner | " + " | ".join(f"{duty:.0%}" for duty in DUTIES) + " | c low | c high |",
              "|---|---|" + "---|" * (len(DUTIES) + 2)]
    for cell in cells:
        for corner in corners:
            by_duty, _, levels = figures[corner][cell]
            low, high = (f"{level:.2f}" for level in levels) if levels else ("-", "-")
            lines.append(f"| {cell} | {corner} | " + " | ".join(f"{by_duty[duty]:.1f}" for duty in DUTIES)
                         + f" | {low} | {high} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["bench", "study"])
    parser.add_argument("cell", nargs="?", help="bench: the cell that signoff extracted")
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"])
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="study: cells to run")
    parser.add_argument("--out", default="build/study/toggle", help="study: run folder")
    parser.add_argument("--netlist", help="study: this netlist in place of build/extracted, for one cell")
    parser.add_argument("--report", default="reports/toggle.md")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    options = parser.parse_args(arguments)

    try:
        if options.mode == "bench":
            if options.cell not in CELLS:
                raise ToggleError(f"give one of {', '.join(CELLS)}")
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
            if missing:
                raise ToggleError(f"not set: {', '.join(missing)}")
            netlist = os.environ["SIGNOFF_NETLIST"]
            task = (options.cell, options.cell, netlist, [os.environ["SIGNOFF_HEADER"], netlist],
                    Path(os.environ["SIGNOFF_DIR"]))
            by_duty, lowest, levels = rates([task], options.jobs)[options.cell]
            print(" ".join(f"duty {duty:.2f}: {rate:.1f} GHz" for duty, rate in by_duty.items()))
            if levels:
                print(f"c swings {levels[0]:.2f} to {levels[1]:.2f} V at {lowest:.1f} GHz")
            print(f"{CELLS[options.cell]} = {lowest:.1f}")
            return 0

        if options.netlist and len(options.cells) != 1:
            raise ToggleError("--netlist stands for one cell's netlist; give that cell with --cells")
        tasks = []
        for corner in options.corners:
            folder = Path(options.out).resolve() / corner
            header = study_header(corner, folder)
            for cell in options.cells:
                netlist = Path(options.netlist).resolve() if options.netlist else ROOT / "build" / "extracted" / f"{cell}.spice"
                if not netlist.exists():
                    raise ToggleError(f"{netlist} is missing: run signoff extract first")
                tasks.append(((corner, cell), cell, netlist, [header, netlist], folder))
        found = rates(tasks, options.jobs)
        figures = {corner: {cell: found[corner, cell] for cell in options.cells} for corner in options.corners}
        command = " ".join(["python3 benches/toggle_rate.py", *(sys.argv[1:] if arguments is None else arguments)])
        Path(options.report).parent.mkdir(parents=True, exist_ok=True)
        Path(options.report).write_text(report(figures, command))
        print(options.report)
        return 0
    except (ToggleError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
