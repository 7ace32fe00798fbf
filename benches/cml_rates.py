#!/usr/bin/env python3
"""Judges the grid waves of benches/cml2cmos_ac.sp (rate) and benches/chain.sp (chain) in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

from waves import WaveError, crossings, divides, duty, full_swing_rises, read_waves

# as the decks' control loops write them
GRID_GHZ = [1.0 + 0.5 * point for point in range(19)]
RATE = {"prefix": "rate", "settle": 4, "judged": 8}
CHAIN = {"prefix": "chain", "settle": 10, "judged": 16}

DUTY_MIN = 0.45
DUTY_MAX = 0.55


def window(times, ghz, setting, path):
    period = 1e-9 / ghz
    start, stop = setting["settle"] * period, (setting["settle"] + setting["judged"]) * period
    if abs(times[-1] - stop) > 1e-3 * period:
        raise WaveError(f"{path}: ends at {times[-1]:.4g} s, not at {stop:.4g} s as {ghz} GHz needs")
    return period, start, stop


def rail(columns, path):
    vdd = columns["v(vdd)"][0]
    if not vdd > 0:
        raise WaveError(f"{path}: no supply")
    return vdd


def rate_passes(path, ghz):
    times, columns = read_waves(path, ["v(y)", "v(vdd)"])
    period, start, stop = window(times, ghz, RATE, path)
    vdd = rail(columns, path)
    y = columns["v(y)"]
    rises = full_swing_rises(times, y, vdd, start, stop)
    return (divides(rises, 1, period, RATE["judged"])
            and DUTY_MIN <= duty(times, y, vdd / 2, start, stop) <= DUTY_MAX)


def chain_passes(path, ghz):
    times, columns = read_waves(path, ["v(q)", "v(q1)", "v(q2)", "v(vdd)"])
    period, start, stop = window(times, ghz, CHAIN, path)
    vdd = rail(columns, path)
    judged = CHAIN["judged"]
    first = divides(full_swing_rises(times, columns["v(q)"], vdd, start, stop), 2, period, judged)
    loads = all(divides(full_swing_rises(times, columns[name], vdd, start, stop), 4, period, judged)
                for name in ("v(q1)", "v(q2)"))
    return first and loads


def highest_rate(passes):
    """The last grid point before the first failing one; 0 when the lowest fails."""
    rate = 0.0
    for ghz, passed in zip(GRID_GHZ, passes):
        if not passed:
            break
        rate = ghz
    return rate


def edge_delays(times, y, difference, vdd, period, start, stop, rising):
    """From each input crossing in the window to the next Y crossing of half vdd in the same sense."""
    outputs = crossings(times, y, vdd / 2, rising)
    delays = []
    for moment in crossings(times, difference, 0.0, rising):
        if not start <= moment <= stop - period / 2:
            continue
        following = [time for time in outputs if moment <= time < moment + period / 2]
        if not following:
            raise WaveError(f"no {'rising' if rising else 'falling'} Y within half a period of {moment:.4g} s")
        delays.append(following[0] - moment)
    if not delays:
        raise WaveError("no input crossing in the window")
    return sum(delays) / len(delays)


def slower_delay(path, ghz):
    """Mean delay of the rising and of the falling Y edges over the window, the larger one, in s."""
    times, columns = read_waves(path, ["v(y)", "v(inp)", "v(inn)", "v(vdd)"])
    period, start, stop = window(times, ghz, RATE, path)
    vdd = rail(columns, path)
    difference = [plus - minus for plus, minus in zip(columns["v(inp)"], columns["v(inn)"])]
    return max(edge_delays(times, columns["v(y)"], difference, vdd, period, start, stop, rising)
               for rising in (True, False))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["rate", "chain"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(options.dir)
    setting, judge = (RATE, rate_passes) if options.bench == "rate" else (CHAIN, chain_passes)

    try:
        passes = [judge(folder / f"{setting['prefix']}_{point}.txt", ghz) for point, ghz in enumerate(GRID_GHZ)]
        figures = {"max_rate_ghz" if options.bench == "rate" else "tspc_div2_1_ghz": highest_rate(passes)}
        if options.bench == "rate":
            # at the first grid point, 1 GHz
            figures["delay_ps"] = 1e12 * slower_delay(folder / "rate_0.txt", GRID_GHZ[0])
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("passed at GHz: " + " ".join(f"{ghz:g}" for ghz, passed in zip(GRID_GHZ, passes) if passed))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
