"""Waves that ngspice writes with wrdata, and the full-swing edges that the benches judge."""

from pathlib import Path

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


def segments(times, wave, start, stop):
    """Each piece of the wave inside the window as (left, right, value at left, value at right), the wave taken as
    straight between samples."""
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        ends = [wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - times[index - 1]) / span
                for moment in (left, right)]
        yield left, right, ends[0], ends[1]


def duty(times, wave, level, start, stop):
    """Share of the window spent above level."""
    high = 0.0
    for left, right, first, last in segments(times, wave, start, stop):
        if first > level and last > level:
            high += right - left
        elif first > level or last > level:
            cross = left + (level - first) / (last - first) * (right - left)
            high += (cross - left) if first > level else (right - cross)
    return high / (stop - start)


def average(times, wave, start, stop):
    """Mean over the window."""
    return sum((first + last) / 2 * (right - left)
               for left, right, first, last in segments(times, wave, start, stop)) / (stop - start)


def write_waves(path, times, columns):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames, for tests."""
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.10e}" for value in [moment, *(columns[name][index] for name in names)])
              for index, moment in enumerate(times)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
