#!/usr/bin/env python3
"""Counts the transitions of node b and averages each supply current over the window of benches/node_b.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from waves import WaveError, average, crossings, read_waves

WAVES = "node_b.txt"
LOG = "run.log"
CYCLES = 100
CELLS = {"tspc": ("v(xtspc.b)", "v(vdd_tspc)", "i(vtspc)", "i(vclk)"),
         "mtspc": ("v(xmtspc.b)", "v(vdd_mtspc)", "i(vmtspc)", "i(vclkm)")}
ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|aborted", re.IGNORECASE)


def transitions(times, wave, level, start, stop):
    """Moments in [start, stop) at which the wave passes level, either way. A touch of level that returns is none."""
    found = []
    side, last = None, None
    for index, value in enumerate(wave):
        if value == level:
            continue
        now = value > level
        if side is not None and now != side:
            after = last + 1
            share = (level - wave[last]) / (wave[after] - wave[last])
            moment = times[last] + share * (times[after] - times[last])
            if start <= moment < stop:
                found.append(moment)
        side, last = now, index
    return found


def window(times, columns, half, path):
    """From the release of PRE_B over CYCLES clock periods."""
    preset = columns["v(pre_b)"]
    releases = crossings(times, preset, half, True)
    if len(releases) != 1 or preset[0] >= half:
        raise WaveError(f"{path}: PRE_B rises {len(releases)} times from {preset[0]:.3g} V, not once from low")
    start = releases[0]
    edges = [moment for moment in crossings(times, columns["v(clk)"], half, True) if moment > start]
    if len(edges) < 2:
        raise WaveError(f"{path}: no clock after PRE_B")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    stop = start + CYCLES * period
    if times[-1] < stop:
        raise WaveError(f"{path}: ends at {times[-1]:.4g} s, before the window's end at {stop:.4g} s")
    counted = [moment for moment in edges if moment < stop]
    if len(counted) != CYCLES:
        raise WaveError(f"{path}: {len(counted)} rising CLK edges in the window, not {CYCLES}")
    return start, stop


def check_log(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    failed = [line.strip() for line in lines if ERROR.search(line)]
    if failed:
        raise WaveError(f"{path}: {failed[0][:200]}")


def figures(folder):
    """The window and the figures of a run folder."""
    folder = Path(folder)
    check_log(folder / LOG)
    path = folder / WAVES
    names = ["v(clk)", "v(pre_b)", *(name for probes in CELLS.values() for name in probes)]
    times, columns = read_waves(path, names)
    if not all(math.isfinite(value) for wave in columns.values() for value in wave):
        raise WaveError(f"{path}: a value that is not a finite number")
    half = columns["v(vdd_tspc)"][0] / 2
    if not half > 0:
        raise WaveError(f"{path}: no supply")
    start, stop = window(times, columns, half, path)

    counts = {f"{cell}_transitions": len(transitions(times, columns[node], columns[supply][0] / 2, start, stop))
              for cell, (node, supply, _, _) in CELLS.items()}
    currents = {f"{cell}_idd_ua": -1e6 * average(times, columns[current], start, stop)
                for cell, (_, _, current, _) in CELLS.items()}
    # a source's current is negative while it feeds the circuit; a driver's supply gives only that part
    currents |= {f"{cell}_clk_ua": 1e6 * average(times, [max(-value, 0.0) for value in columns[clock]], start, stop)
                 for cell, (_, _, _, clock) in CELLS.items()}
    return start, stop, counts, currents


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        start, stop, counts, currents = figures(options.dir)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"window: {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    for name, count in counts.items():
        print(f"{name} = {count}")
    for name, current in currents.items():
        print(f"{name} = {current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
