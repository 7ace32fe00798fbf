#!/usr/bin/env python3
"""Judges the grid waves of benches/cml2cmos_ac.sp (rate) and benches/chain.sp (chain) in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

# as the decks' control loops write them
GRID_GHZ = [1.0 + 0.5 * point for point in range(19)]
RATE = {"prefix": "rate", "settle": 4, "judged": 8}
CHAIN = {"prefix": "chain", "settle": 10, "judged": 16}

DUTY_MIN = 0.45
DUTY_MAX = 0.55
# an edge may sit this share of an input period off its place
SLACK = 0.25


class WaveError(Exception):
    pass


def read_waves(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if len(values) != len(header):
            raise WaveError(f"{path}:{number}: {len(values)} columns, {len(header)} named")
        for name, value in zip(header, values):
            columns[name].append(value)
    # ngspice may write the last time point twice
    keep = [index for index in range(len(columns["time"]))
            if index == 0 or columns["time"][index] != columns["time"][index - 1]]
    times = [columns["time"][index] for index in keep]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not increase")
    return times, {name: [columns[name][index] for index in keep] for name in names}


def crossings(times, wave, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def full_swing_rises(times, wave, vdd, start, stop):
    """Rising 90% crossings in the window, or None unless they alternate strictly with falling 10% ones."""
    events = sorted([(time, "rise") for time in crossings(times, wave, 0.9 * vdd, True)]
                    + [(time, "fall") for time in crossings(times, wave, 0.1 * vdd, False)])
    events = [event for event in events if start <= event[0] <= stop]
    if any(first[1] == second[1] for first, second in zip(events, events[1:])):
        return None
    return [time for time, kind in events if kind == "rise"]


def divides(rises, ratio, period, judged):
    """Rising edges exactly ratio input periods apart, as many as the window holds."""
    if rises is None or len(rises) < judged // ratio - 1:
        return False
    return all(abs(later - earlier - ratio * period) < SLACK * period for earlier, later in zip(rises, rises[1:]))


def duty(times, wave, level, start, stop):
    """Share of the window spent above level, the wave taken as straight between samples."""
    high = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        ends = [wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - times[index - 1]) / span
                for moment in (left, right)]
        if ends[0] > level and ends[1] > level:
            high += right - left
        elif ends[0] > level or ends[1] > level:
            cross = left + (level - ends[0]) / (ends[1] - ends[0]) * (right - left)
            high += (cross - left) if ends[0] > level else (right - cross)
    return high / (stop - start)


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
