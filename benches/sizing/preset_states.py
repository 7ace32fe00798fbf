#!/usr/bin/env python3
"""Preset state table of lo_tspc_dfsbp_1 on the schematic: PRE_B asserted and released at each CLK, D and b."""

from pathlib import Path

import common

# 1 ns phases, so the slow corner settles within the phase in which PRE_B moves
PERIOD = 2e-9
EDGE = 30e-12
NODES = ("clk", "d", "pre_b", "q", "q_n", "xdut.a", "xdut.b", "xdut.c")
# the edge that sets b (assert) or the last edge under preset (release) is the third
SET_EDGE = 3 * PERIOD


def clock(stop):
    """Rising edges start at 1, 2, 3 ... periods with a 50% duty."""
    points, start = [(0, 0)], PERIOD
    while start + PERIOD / 2 < stop:
        points += [(start, 0), (start + EDGE, "{vdd}"), (start + PERIOD / 2, "{vdd}"), (start + PERIOD / 2 + EDGE, 0)]
        start += PERIOD
    return points


def steps(initial, changes):
    """A PWL from a list of (time, 0 or 1) level changes."""
    level = {0: 0, 1: "{vdd}"}
    points, now = [(0, level[initial])], initial
    for time, new in changes:
        if new != now:
            points += [(time, level[now]), (time + EDGE, level[new])]
            now = new
    return points


def deck(corner, name, d_points, pre_points, stop):
    return "\n".join([
        common.header(f"{common.CELL} preset states, {name}", corner),
        *common.dut(common.pwl(clock(stop)), common.pwl(d_points), common.pwl(pre_points), "5f"),
        f".tran 1p {stop:.6g} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata waves.txt " + " ".join(f"v({node})" for node in NODES),
        ".endc",
    ])


def assert_cases():
    """PRE_B falls in each reachable (CLK, D, b); with CLK low b is precharged and Q holds the last bit."""
    for clk in (1, 0):
        for captured in (1, 0):
            for d_now in (0, 1):
                # D before the set edge is the captured bit; it moves to d_now early in the high phase
                changes = [(0.5 * PERIOD, 1 - captured), (2.5 * PERIOD, captured), (SET_EDGE + 0.15 * PERIOD, d_now)]
                falls = SET_EDGE + (0.3 if clk else 0.8) * PERIOD
                name = f"assert clk{clk} d{d_now} " + (f"b{captured}" if clk else f"b1 q{captured}")
                yield name, clk, d_now, captured, steps(0, changes), steps(1, [(falls, 0)]), falls


def release_cases():
    """PRE_B low over three edges, then raised mid-phase at each CLK and D."""
    for clk in (1, 0):
        for d_now in (1, 0):
            rises = SET_EDGE + (0.25 if clk else 0.75) * PERIOD
            changes = [(0.5 * PERIOD, 1 - d_now), (SET_EDGE + 0.05 * PERIOD, d_now)]
            yield f"release clk{clk} d{d_now}", clk, d_now, steps(0, changes), steps(1, [(0.15 * PERIOD, 0), (rises, 1)]), rises


def sample(waves, moment):
    return {node: common.value_at(*waves[node], moment) for node in waves}


def logic(value, vdd):
    return "1" if value > 0.9 * vdd else "0" if value < 0.1 * vdd else f"{value:.2f}V"


def main():
    arguments = common.width_arguments(__doc__, "typ,slow,hot")
    netlist = common.cell_netlist(arguments.w_n, arguments.w_p)
    stop = SET_EDGE + 3 * PERIOD

    runs = []
    for corner in arguments.corners.split(","):
        for name, *rest in assert_cases():
            clk, d_now, captured, d_points, pre_points, moment = rest
            folder = Path(arguments.out) / corner / name.replace(" ", "_")
            runs.append((corner, "assert", name, moment, d_now, common.write_run(folder, netlist, deck(corner, name, d_points, pre_points, stop))))
        for name, *rest in release_cases():
            clk, d_now, d_points, pre_points, moment = rest
            folder = Path(arguments.out) / corner / name.replace(" ", "_")
            runs.append((corner, "release", name, moment, d_now, common.write_run(folder, netlist, deck(corner, name, d_points, pre_points, stop))))
    common.run_all([run[-1] for run in runs])

    names = ["q", "q_n", "xdut.a", "xdut.b", "xdut.c"]
    print("corner  case                    before: Q Q_N a b c    end of phase: Q Q_N a b c    verdict")
    for corner, kind, name, moment, d_now, folder in runs:
        vdd = common.CORNERS[corner]["vdd"]
        waves = common.read_waves(folder / "waves.txt", list(NODES))
        phase_end = (int(2 * moment / PERIOD) + 1) * PERIOD / 2 - 20e-12
        before, after = sample(waves, moment - 10e-12), sample(waves, phase_end)
        times, q = waves["q"]
        next_edge = (int(moment / PERIOD) + 1) * PERIOD + EDGE / 2
        if kind == "assert":
            # Q low and Q_N high from the end of that phase to the end of the run, through every later edge
            held = common.window(times, q, phase_end, stop)
            low = [time for time in common.crossings(times, q, 0.5 * vdd, False) if time > moment]
            delay = f"PRE_B to Q {(low[0] - moment - EDGE / 2) * 1e12:.0f} ps" if low else "Q was low"
            verdict = "ok" if max(held) < 0.1 * vdd and min(common.window(*waves["q_n"], phase_end, stop)) > 0.9 * vdd \
                else f"FAIL (Q up to {max(held):.2f} V)"
            verdict += f"; {delay}"
        else:
            # Q stays low until the next rising edge, then takes D at it and at the edge after
            quiet = common.window(times, q, moment, next_edge + 20e-12)
            settled = [common.value_at(times, q, next_edge + share * PERIOD) for share in (0.45, 1.45)]
            wanted = [value > 0.9 * vdd if d_now else value < 0.1 * vdd for value in settled]
            verdict = "ok" if max(quiet) < 0.1 * vdd and all(wanted) else \
                f"FAIL (Q up to {max(quiet):.2f} V before the edge, then {settled[0]:.2f} V, {settled[1]:.2f} V)"
            verdict += f"; Q before the next edge <= {max(quiet):.3f} V, after it {logic(settled[0], vdd)}"
        print(f"{corner:6}  {name:22}  " + " ".join(logic(before[node], vdd) for node in names)
              + "    " + " ".join(logic(after[node], vdd) for node in names) + f"    {verdict}")


if __name__ == "__main__":
    main()
