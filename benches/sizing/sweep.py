#!/usr/bin/env python3
"""Schematic sizing sweep of lo_tspc_dfsbp_1 over the core widths w_n and w_p."""

import argparse
import concurrent.futures
import csv
import itertools
import sys
from pathlib import Path

import common

# 32 bits with isolated ones and zeros and runs of three and four; bits 0 and 1 set the state
PATTERN = "01011001110001101010011110110001"
SETTLE_BITS = 2
LOAD = "5f"
EDGE = 30e-12
GRID_GHZ = [1.0 + 0.25 * step for step in range(61)]


def edge_for(period):
    """Clock and data edges (0 to 100%) of 30 ps, or a fifth of the period where that is shorter."""
    return min(EDGE, period / 5)


def pattern_deck(corner, period):
    vdd = common.CORNERS[corner]["vdd"]
    edge = edge_for(period)
    starts = [period * (1 + index) for index in range(len(PATTERN))]

    # D moves with the falling clock edge before the rising edge that samples it
    points, level = [(0, 0)], 0
    for start, bit in zip(starts, PATTERN):
        new = vdd if bit == "1" else 0
        if new != level:
            points += [(start - period / 2, level), (start - period / 2 + edge, new)]
            level = new
    stop = starts[-1] + 1.5 * period
    # no more than 10 ps a step; equal short steps let the time grid drift off the edge times
    step = min(10e-12, period / 50)
    return "\n".join([
        common.header(f"{common.CELL} D pattern at {1e-9 / period:.2f} GHz", corner),
        *common.dut(f"pulse(0 {{vdd}} {period:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
                    common.pwl(points), f"pwl(0 0 {period / 4:.6g} 0 {period / 4 + edge:.6g} {{vdd}})", LOAD),
        f".tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata waves.txt v(clk) v(q) v(q_n)",
        ".endc",
    ])


def judge_pattern(folder, corner, period):
    """Whether Q follows D at every bit with a full swing, and the CLK-to-Q delays in ps."""
    vdd = common.CORNERS[corner]["vdd"]
    edge = edge_for(period)
    waves = common.read_waves(Path(folder) / "waves.txt", ["clk", "q", "q_n"])
    times, q = waves["q"]
    clock_mid = [period * (1 + index) + edge / 2 for index in range(len(PATTERN) + 1)]
    follows = True
    rise, fall = [], []
    for index in range(SETTLE_BITS, len(PATTERN)):
        start, stop = clock_mid[index], clock_mid[index + 1]
        seen = common.window(times, q, start, stop)
        late = common.value_at(times, q, stop)
        if PATTERN[index] == "1":
            follows &= max(seen) >= 0.9 * vdd and late > vdd / 2
        else:
            follows &= min(seen) <= 0.1 * vdd and late < vdd / 2
        if PATTERN[index] != PATTERN[index - 1]:
            found = common.crossings(times, q, vdd / 2, PATTERN[index] == "1")
            after = [time for time in found if start < time < stop]
            if after:
                (rise if PATTERN[index] == "1" else fall).append((after[0] - start) * 1e12)
    delays = (sum(rise) / len(rise) if rise else float("nan"), sum(fall) / len(fall) if fall else float("nan"))
    return follows, delays


def rate_scan(folder, netlist, corner):
    """Walk up the grid from 1 GHz; the rate is the last point before the first failing one."""
    result = {"rate_ghz": 0.0}
    for ghz in GRID_GHZ:
        period = 1e-9 / ghz
        run = common.write_run(Path(folder) / f"pattern_{ghz:.2f}", netlist, pattern_deck(corner, period))
        common.run_one(run)
        follows, delays = judge_pattern(run, corner, period)
        if ghz == GRID_GHZ[0]:
            result["tcq_rise_ps"], result["tcq_fall_ps"] = delays
        if not follows:
            break
        result["rate_ghz"] = ghz
    return result


def bench_run(folder, netlist, corner, deck):
    run = common.write_run(folder, netlist,
                           common.header(f"{common.CELL} {Path(deck).stem}", corner) + common.bench_body(deck))
    return common.values(common.run_one(run))


def candidate(task):
    out, w_n, w_p, corner, changes = task
    netlist = common.cell_netlist(w_n, w_p, changes=changes)
    folder = Path(out) / f"wn{w_n:.3f}_wp{w_p:.3f}" / corner
    row = {"w_n": w_n, "w_p": w_p, "corner": corner}
    row |= rate_scan(folder, netlist, corner)
    gating = bench_run(folder / "gating", netlist, corner, common.ROOT / "benches" / "gating.sp")
    row |= {key: gating[key] for key in ("dev_frac_light", "dev_frac_full")}
    preset = bench_run(folder / "preset", netlist, corner, common.ROOT / "benches" / "preset_idd.sp")
    row |= {key: value for key, value in preset.items() if key.startswith("idd_")}
    return row


def widths(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--w-n", type=widths, required=True, help="w_n values in um, comma separated")
    parser.add_argument("--w-p", type=widths, required=True, help="w_p values in um, comma separated")
    parser.add_argument("--corners", default="typ,slow", help="from typ, slow, hot")
    parser.add_argument("--out", required=True, help="run folder, under build/")
    parser.add_argument("--change", action="append", default=[],
                        help="what-if edit of one device after the widths, as MP5:w=2.24u:ng=2")
    arguments = parser.parse_args()

    for name, values, top in (("w_n", arguments.w_n, 0.74), ("w_p", arguments.w_p, 1.12)):
        for width in values:
            if not 0.30 <= width <= top or abs(width * 200 - round(width * 200)) > 1e-6:
                sys.exit(f"{name} = {width} um is off the 5 nm grid or outside 0.30 to {top} um")

    # one scan a thread, each running one ngspice at a time
    tasks = [(arguments.out, w_n, w_p, corner, arguments.change)
             for w_n, w_p, corner in itertools.product(arguments.w_n, arguments.w_p, arguments.corners.split(","))]
    with concurrent.futures.ThreadPoolExecutor(common.WORKERS) as pool:
        rows = list(pool.map(candidate, tasks))

    names = list(dict.fromkeys(key for row in rows for key in row))
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    with open(Path(arguments.out) / "figures.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, names)
        writer.writeheader()
        writer.writerows(rows)
    print(" ".join(f"{name:>14}" for name in names))
    for row in rows:
        print(" ".join(f"{row.get(name, ''):>14.4g}" if isinstance(row.get(name), float) else f"{row.get(name, ''):>14}"
                       for name in names))


if __name__ == "__main__":
    main()
