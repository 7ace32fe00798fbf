"""Schematic runs of lo_tspc_dfsbp_1 at one width pair: netlist, decks, ngspice pool and waveforms."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waves import crossings  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[2]
CELL = "lo_tspc_dfsbp_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
INTERNAL_NODES = ("a", "b", "c", "p1", "n1", "n2", "n3")
CORE_NMOS = tuple(f"MN{index}" for index in range(1, 7))
CORE_PMOS = tuple(f"MP{index}" for index in range(1, 7))

CORNERS = {
    "typ": {"process": "tt", "vdd": 1.2, "temp": 25},
    "slow": {"process": "ss", "vdd": 1.08, "temp": 125},
    "hot": {"process": "ff", "vdd": 1.32, "temp": 125},
}

# At most 4 ngspice processes at once, since the machine is shared
WORKERS = 4


def width_arguments(description, corners):
    """Command line of a run at one width pair."""
    import argparse
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--w-n", type=float, required=True)
    parser.add_argument("--w-p", type=float, required=True)
    parser.add_argument("--corners", default=corners)
    parser.add_argument("--out", required=True, help="run folder, under build/")
    return parser.parse_args()


def dut(clock, data, preset, load):
    """Supplies, the three input sources and the cell with its output loads, as deck lines."""
    return [
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        f"Vclk clk 0 {clock}",
        f"Vd d 0 {data}",
        f"Vpre pre_b 0 {preset}",
        "Xdut clk d pre_b q q_n vdd vss " + CELL,
        f"Cq q 0 {load}",
        f"Cqn q_n 0 {load}",
    ]


def environment():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT must point at the folder that holds ihp-sg13g2")
    return os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def spiceinit():
    return Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def on_grid(width):
    """Width in um, rounded to the 5 nm grid, as the CDL writes it."""
    return f"{round(width * 200) / 200:.3f}".rstrip("0").rstrip(".") + "u"


def cell_netlist(w_n, w_p, node_cap="1.5f", old_plan=False, changes=()):
    """The hand-written CDL with the core widths replaced and wiring capacitance on every internal node.

    The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, so the M cards become X cards here.
    old_plan drops the Q_N inverter and makes c the Q_N pin, as the first plan had it. changes are what-if
    edits of single devices, as "MP5:w=2.24u:ng=2", applied after the widths.
    """
    edits = {}
    for change in changes:
        name, *pairs = change.split(":")
        edits[name] = [pair.split("=") for pair in pairs]
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"M\w+", words[0]):
            name = words[0]
            if name in CORE_NMOS:
                line = re.sub(r"\bw=\S+", f"w={on_grid(w_n)}", line)
            elif name in CORE_PMOS:
                line = re.sub(r"\bw=\S+", f"w={on_grid(w_p)}", line)
            for key, value in edits.get(name, []):
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            if old_plan and name in ("MP8", "MN8"):
                continue
            line = "X" + line
        elif words and words[0].upper() == ".ENDS":
            if node_cap:
                lines += [f"Cwire_{node} {node} VSS {node_cap}" for node in INTERNAL_NODES]
            if old_plan:
                lines.append("Rold_qn c Q_N 1")
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(title, corner):
    setting = CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{setting['process']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        ".include cell.spice",
    ]) + "\n"


def bench_body(path):
    """A signoff bench deck without its title line and .end, to run under header()."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def write_run(folder, netlist, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "cell.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck.rstrip("\n") + "\n.end\n")
    return folder


def run_one(folder):
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment(),
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [done.returncode])[0]}")
    return log


def run_all(folders):
    """Run each folder's deck, at most WORKERS at once; returns {folder: log}."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(folders, pool.map(run_one, folders)))


def values(log):
    """The 'name = number' lines that .meas and echo print."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", log):
        found[name.lower()] = float(number)
    return found


def read_waves(path, names):
    """Columns of a wrdata file (time, value pairs for each vector) as {name: ([t], [v])}."""
    times, columns = [], [[] for _ in names]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 2 * len(names):
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            continue
        times.append(numbers[0])
        for index in range(len(names)):
            columns[index].append(numbers[2 * index + 1])
    return {name: (times, column) for name, column in zip(names, columns)}




def value_at(times, wave, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 0
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    return wave[-1]


def window(times, wave, start, stop):
    return [value for time, value in zip(times, wave) if start <= time <= stop]


def pwl(points):
    """A PWL source text from (time, level) pairs, continued over lines."""
    cards = [f"{time:.6g} {level}" for time, level in points]
    rows = [" ".join(cards[index:index + 6]) for index in range(0, len(cards), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"
