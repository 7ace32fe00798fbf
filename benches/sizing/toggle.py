#!/usr/bin/env python3
"""Schematic toggle rate of a divider (or of a flip-flop with Q_N wired to D), loaded by two dividers."""

import argparse
import concurrent.futures
import csv
import itertools
import re
import sys
from pathlib import Path

import common
from waves import divides, full_swing_rises as full_swing_edges

NODE_CAP = "1.5f"
EDGE = 30e-12
GRID_GHZ = [2.0 + 0.25 * step for step in range(41)]
DUTIES = (0.45, 0.50, 0.55)
# cycles before the judged window, and the window
SETTLE = 8
JUDGED = 16


def device_widths(text):
    """'MN3,MN4=0.8u' or 'MN3=0.8u:ng=2' as {device: {"w": ..., ...}}."""
    names, _, rest = text.partition("=")
    width, *pairs = rest.split(":")
    if not re.fullmatch(r"\d*\.?\d+u", width):
        raise argparse.ArgumentTypeError(f"{text!r}: give DEVICE[,DEVICE]=WIDTHu[:ng=N]")
    edit = {"w": width} | dict(pair.split("=") for pair in pairs)
    return {name: edit for name in names.split(",")}


def cell_netlist(cell, widths):
    """The cell's CDL with device edits, 1.5 fF from every internal net to VSS, M cards as X cards."""
    lines, ports, nets = [], [], set()
    for line in (common.ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words and re.fullmatch(r"M\w+", words[0]):
            for key, value in widths.get(words[0], {}).items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            nets.update(words[1:5])
            line = "X" + line
        elif words and words[0].upper() == ".ENDS":
            lines += [f"Cwire_{net} {net} VSS {NODE_CAP}" for net in sorted(nets - set(ports))]
        lines.append(line)
    unknown = set(widths) - {line.split()[0][1:] for line in lines if line.startswith("XM")}
    if unknown:
        raise SystemExit(f"{cell} has no device {', '.join(sorted(unknown))}")
    return "\n".join(lines) + "\n", ports


def instance(cell, ports, name, clock, q, q_n):
    """A divider instance; a flip-flop gets its D from its own Q_N."""
    nets = {"CLK": clock, "D": q_n, "PRE_B": "pre_b", "Q": q, "Q_N": q_n, "VDD": "vdd", "VSS": "vss"}
    return [f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}",
            f"Cwire_{q} {q} 0 {NODE_CAP}", f"Cwire_{q_n} {q_n} 0 {NODE_CAP}"]


def deck(cell, ports, corner, period, duty):
    edge = min(EDGE, period / 5)
    high = duty * period - edge
    release = 1.25 * period
    stop = (2 + SETTLE + JUDGED) * period
    step = period / 100
    return "\n".join([
        common.header(f"{cell} toggle at {1e-9 / period:.2f} GHz, duty {duty:.2f}", corner),
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        f"Vclk clk 0 pulse(0 {{vdd}} {period:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
        f"Vpre pre_b 0 pwl(0 0 {release:.6g} 0 {release + edge:.6g} {{vdd}})",
        *instance(cell, ports, "dut", "clk", "q", "q_n"),
        *instance(cell, ports, "load_q", "q", "q1", "q1_n"),
        *instance(cell, ports, "load_qn", "q_n", "q2", "q2_n"),
        f".tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata waves.txt v(q) v(q1) v(q2)",
        ".endc",
    ])


def judge(folder, corner, period):
    vdd = common.CORNERS[corner]["vdd"]
    waves = common.read_waves(Path(folder) / "waves.txt", ["q", "q1", "q2"])
    start, stop = (2 + SETTLE) * period, (2 + SETTLE + JUDGED) * period
    times = waves["q"][0]
    dut = divides(full_swing_edges(times, waves["q"][1], vdd, start, stop), 2, period, JUDGED)
    loads = all(divides(full_swing_edges(times, waves[name][1], vdd, start, stop), 4, period, JUDGED)
                for name in ("q1", "q2"))
    return dut and loads


def scan(task):
    """Walk up the grid at one corner and duty; the rate is the last point before the first failing one."""
    cell, ports, netlist, corner, duty, out = task
    rate = 0.0
    for ghz in GRID_GHZ:
        period = 1e-9 / ghz
        run = common.write_run(Path(out) / corner / f"duty{duty:.2f}" / f"{ghz:.2f}", netlist,
                               deck(cell, ports, corner, period, duty))
        common.run_one(run)
        if not judge(run, corner, period):
            break
        rate = ghz
    return {"corner": corner, "duty": duty, "rate_ghz": rate}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--size", type=device_widths, action="append", default=[],
                        help="DEVICE[,DEVICE]=WIDTHu[:ng=N], repeated")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--out", required=True, help="run folder, under build/")
    arguments = parser.parse_args()

    widths = {}
    for entry in arguments.size:
        widths.update(entry)
    netlist, ports = cell_netlist(arguments.cell, widths)
    tasks = [(arguments.cell, ports, netlist, corner, duty, arguments.out)
             for corner, duty in itertools.product(arguments.corners.split(","), DUTIES)]
    with concurrent.futures.ThreadPoolExecutor(common.WORKERS) as pool:
        rows = list(pool.map(scan, tasks))

    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "cell.spice").write_text(netlist)
    with open(Path(arguments.out) / "figures.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, ["corner", "duty", "rate_ghz"])
        writer.writeheader()
        writer.writerows(rows)
    for corner in arguments.corners.split(","):
        mine = [row for row in rows if row["corner"] == corner]
        print(f"{corner:5} " + "  ".join(f"duty {row['duty']:.2f}: {row['rate_ghz']:.2f}" for row in mine)
              + f"  lowest {min(row['rate_ghz'] for row in mine):.2f} GHz")


if __name__ == "__main__":
    sys.exit(main())
