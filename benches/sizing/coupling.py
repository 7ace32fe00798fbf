#!/usr/bin/env python3
"""A rising aggressor coupled into Q_N with Q = 1, PRE_B high and CLK low, for Q_N = c (old plan) and the cell."""

from pathlib import Path

import common

EDGE = 30e-12
# CLK rises at 100 ps to load D = 1 (Q = 1), falls at 600 ps; the aggressor rises at 800 ps
CLOCK_RISE, CLOCK_FALL, AGGRESSOR_RISE, STOP = 100e-12, 600e-12, 800e-12, 1.1e-9


def deck(corner):
    return "\n".join([
        common.header(f"{common.CELL} coupling into Q_N", corner),
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        f"Vclk clk 0 {common.pwl([(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + EDGE, '{vdd}'), (CLOCK_FALL, '{vdd}'), (CLOCK_FALL + EDGE, 0)])}",
        "Vd d 0 {vdd}",
        "Vpre pre_b 0 {vdd}",
        f"Vagg agg 0 {common.pwl([(0, 0), (AGGRESSOR_RISE, 0), (AGGRESSOR_RISE + EDGE, '{vdd}')])}",
        "Xdut clk d pre_b q q_n vdd vss " + common.CELL,
        "Cq q 0 5f",
        "Cqn q_n 0 5f",
        "Ccouple agg q_n 5f",
        f".tran 1p {STOP:.6g} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata waves.txt v(q) v(q_n) v(xdut.c)",
        ".endc",
    ])


def main():
    arguments = common.width_arguments(__doc__, "typ,slow")

    # c floats while CLK is low, so in the old plan nothing restores Q_N until the next rising edge
    runs = []
    for corner in arguments.corners.split(","):
        for plan in ("old", "new"):
            netlist = common.cell_netlist(arguments.w_n, arguments.w_p, old_plan=plan == "old")
            runs.append((corner, plan, common.write_run(Path(arguments.out) / f"{plan}_{corner}", netlist, deck(corner))))
    common.run_all([run[-1] for run in runs])

    print("corner  plan  Q_N before  Q_N peak  Q_N at 100 ps  Q_N at end  Q at end   (V)")
    for corner, plan, folder in runs:
        waves = common.read_waves(folder / "waves.txt", ["q", "q_n", "c"])
        times, q_n = waves["q_n"]
        before = common.value_at(times, q_n, AGGRESSOR_RISE - 10e-12)
        peak = max(common.window(times, q_n, AGGRESSOR_RISE, STOP))
        later = common.value_at(times, q_n, AGGRESSOR_RISE + EDGE + 100e-12)
        end = q_n[-1]
        print(f"{corner:6}  {plan:4}  {before:10.3f}  {peak:8.3f}  {later:13.3f}  {end:10.3f}  {waves['q'][1][-1]:8.3f}")


if __name__ == "__main__":
    main()
