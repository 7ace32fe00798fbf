import os
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "benches"
sys.path.insert(0, str(BENCHES))
import toggle_rate  # noqa: E402
from waves import WaveError, write_waves  # noqa: E402

VDD = 1.2
EDGE = 10e-12
GHZ = 5.0
PERIOD = 1e-9 / GHZ


def square(moment, ratio, high=VDD, low=0.0, shift=0.0):
    """A wave of ratio input periods, high in the first half of its own period, with EDGE ramps."""
    own = ratio * PERIOD
    phase = ((moment - shift) / own) % 1
    up = min(max(phase * own / EDGE, 0), 1)
    down = min(max((phase - 0.5) * own / EDGE, 0), 1)
    return low + (high - low) * (up - down)




def waves(path, ratios=(2, 4, 4), high=VDD, low=0.0, stop_periods=None, late=None, q_n_shift=2,
          preset=(0.0, VDD)):
    """Q, Q1 and Q2 dividing by ratios, Q_N as Q shifted by q_n_shift half periods of Q.

    high and low are the levels of Q alone; late moves one Q edge.
    """
    periods = stop_periods or toggle_rate.SETTLE + toggle_rate.JUDGED
    times = [index * PERIOD / 100 for index in range(100 * periods + 1)]
    columns = {}
    for name, ratio in zip(("v(q)", "v(q1)", "v(q2)"), ratios):
        levels = (high, low) if name == "v(q)" else (VDD, 0.0)
        columns[name] = [square(moment, ratio, *levels) for moment in times]
    if late is not None:
        # the rise of Q at 14 input periods moves by `late` periods
        edge = 14 * PERIOD
        first, last = (edge, edge + late * PERIOD) if late > 0 else (edge + late * PERIOD, edge + EDGE)
        level = 0.0 if late > 0 else high
        columns["v(q)"] = [level if first <= moment < last else value for moment, value in zip(times, columns["v(q)"])]
    columns["v(q_n)"] = [square(moment, ratios[0], VDD, 0.0, shift=q_n_shift * PERIOD / 2) for moment in times]
    # PRE_B holds Q low until 1.25 input periods
    for index, moment in enumerate(times):
        if moment <= 1.25 * PERIOD:
            columns["v(q)"][index], columns["v(q_n)"][index] = preset
    columns["v(vdd)"] = [VDD] * len(times)
    return write_waves(path, times, columns)


# one grid point

def test_exact_half_passes(tmp_path):
    assert toggle_rate.passes(waves(tmp_path / "w.txt"), GHZ)


@pytest.mark.parametrize("ratios", [(3, 4, 4), (2, 2, 4), (2, 4, 6), (1, 4, 4)])
def test_wrong_ratio_fails(tmp_path, ratios):
    assert not toggle_rate.passes(waves(tmp_path / "w.txt", ratios), GHZ)


@pytest.mark.parametrize("high, low, verdict", [
    (0.91 * VDD, 0.0, True), (0.89 * VDD, 0.0, False),
    (VDD, 0.09 * VDD, True), (VDD, 0.11 * VDD, False),
])
def test_swing_just_inside_and_past(tmp_path, high, low, verdict):
    assert toggle_rate.passes(waves(tmp_path / "w.txt", high=high, low=low), GHZ) is verdict


@pytest.mark.parametrize("late, verdict", [(0.2, True), (0.3, False), (-0.2, True), (-0.3, False)])
def test_edge_spacing_just_inside_and_past(tmp_path, late, verdict):
    # a rising edge of Q moved by `late` input periods against the exact 2-period spacing
    assert toggle_rate.passes(waves(tmp_path / "w.txt", late=late), GHZ) is verdict


@pytest.mark.parametrize("shift, verdict", [(2, True), (0, False), (0.4, False), (1.6, True)])
def test_q_n_opposite_to_q(tmp_path, shift, verdict):
    # Q_N rising with Q, or within a quarter input period of it, fails
    assert toggle_rate.passes(waves(tmp_path / "w.txt", q_n_shift=shift), GHZ) is verdict


def test_q_n_without_full_swing_fails(tmp_path):
    path = waves(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(q_n)")
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{min(float(words[column]), 0.85 * VDD):.10e}"
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    assert not toggle_rate.passes(path, GHZ)


@pytest.mark.parametrize("preset, verdict", [((0.11 * VDD, VDD), False), ((0.0, 0.89 * VDD), False),
                                             ((0.09 * VDD, 0.91 * VDD), True)])
def test_outputs_held_by_preset(tmp_path, preset, verdict):
    assert toggle_rate.passes(waves(tmp_path / "w.txt", preset=preset), GHZ) is verdict


def test_short_run_fails(tmp_path):
    with pytest.raises(WaveError):
        toggle_rate.passes(waves(tmp_path / "w.txt", stop_periods=20), GHZ)


def test_missing_column_fails(tmp_path):
    path = waves(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(WaveError):
        toggle_rate.passes(path, GHZ)


def test_garbled_line_fails(tmp_path):
    path = waves(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        toggle_rate.passes(path, GHZ)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        toggle_rate.passes(tmp_path / "none.txt", GHZ)


# recorded runs of the extracted lo_tspc_div2_1 at typ and 45% duty either side of its figure, 5.0 GHz:
# at 5.1 GHz Q dips under 90% of VDD just after it rose, every other cycle

def test_recorded_last_passing_point():
    assert toggle_rate.passes(CASES / "toggle_div2_typ_45_5.0.txt", 5.0)
    assert toggle_rate.swing(CASES / "toggle_div2_typ_45_5.0.txt", 5.0) == pytest.approx((0.07, 1.10), abs=0.005)


def test_recorded_first_failing_point():
    assert not toggle_rate.passes(CASES / "toggle_div2_typ_45_5.1.txt", 5.1)


# the grid

@pytest.mark.parametrize("verdicts, rate", [
    ([True, True, True], 1.2),
    ([True, False, True], 1.0),
    ([False, True, True], 0.0),
])
def test_highest_stops_at_first_failure(verdicts, rate):
    assert toggle_rate.highest(list(zip(toggle_rate.GRID_GHZ, verdicts))) == rate


def test_walk_stops_at_first_failure(tmp_path, monkeypatch):
    failing = {1.3, 1.5}
    ran = []
    monkeypatch.setattr(toggle_rate, "simulate", lambda folder, text: folder)
    monkeypatch.setattr(toggle_rate, "passes", lambda path, ghz: ran.append(ghz) or ghz not in failing)
    points = toggle_rate.walk("cell", ["CLK"], [], 0.5, tmp_path)
    assert ran == [1.0, 1.1, 1.2, 1.3]
    assert toggle_rate.highest([point[:2] for point in points]) == 1.2


def test_grid_is_fixed():
    grid = toggle_rate.GRID_GHZ
    assert (grid[0], grid[-1], len(grid)) == (1.0, 10.0, 91)
    assert all(abs(later - earlier - 0.1) < 1e-9 for earlier, later in zip(grid, grid[1:]))


@pytest.mark.parametrize("limits", [{0.45: 5.0, 0.50: 6.0, 0.55: 6.5}, {0.45: 6.5, 0.50: 6.0, 0.55: 5.0},
                                    {0.45: 6.5, 0.50: 5.0, 0.55: 6.0}])
def test_lowest_duty_is_picked(tmp_path, monkeypatch, limits):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell CLK PRE_B Q Q_N VDD VSS\n.ends\n")
    monkeypatch.setattr(toggle_rate, "walk", lambda cell, names, includes, duty, folder:
                        [(ghz, ghz <= limits[duty], None) for ghz in toggle_rate.GRID_GHZ])
    monkeypatch.setattr(toggle_rate, "swing", lambda path, ghz: (0.15, 0.95))
    by_duty, lowest, levels = toggle_rate.rates([("key", "cell", netlist, [], tmp_path)], 3)["key"]
    assert by_duty == limits and lowest == 5.0 and levels is None


# decks

def test_flip_flop_takes_d_from_its_own_q_n():
    lines = toggle_rate.instance("ff", ["CLK", "D", "PRE_B", "Q", "Q_N", "VDD", "VSS"], "load_q", "q", "q1", "q1_n")
    assert lines[0] == "Xload_q q q1_n pre_b q1 q1_n vdd vss ff"


def test_kit_reset_is_driven_by_the_preset_net():
    lines = toggle_rate.instance("kit", ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], "dut", "clk", "q", "q_n")
    assert lines[0] == "Xdut q q_n clk q_n pre_b vdd vss kit"


def test_unknown_port_fails():
    with pytest.raises(toggle_rate.ToggleError):
        toggle_rate.instance("odd", ["CLK", "SE", "Q", "VDD", "VSS"], "dut", "clk", "q", "q_n")


@pytest.mark.parametrize("duty", toggle_rate.DUTIES)
def test_clock_duty_at_half_vdd(duty):
    # with equal ramps the wave spends pw + edge above half vdd
    text = toggle_rate.deck("cell", ["CLK", "PRE_B", "Q", "Q_N", "VDD", "VSS"], [], GHZ, duty)
    words = next(line for line in text.splitlines() if line.startswith("Vclk")).split("pulse(")[1].rstrip(")").split()
    delay, rise, fall, width, period = (float(word) for word in words[2:])
    assert rise == fall
    assert (width + rise) / period == pytest.approx(duty)
    assert period == pytest.approx(PERIOD)


def test_deck_runs_one_thread():
    text = toggle_rate.deck("cell", ["CLK", "PRE_B", "Q", "Q_N", "VDD", "VSS"], [], GHZ, 0.5)
    assert "set num_threads=1" in text


def test_ports_of_missing_cell_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(toggle_rate.ToggleError):
        toggle_rate.ports(netlist, "cell")


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, log, status=0, waves_text=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    body = f"cat <<'EOF'\n{log}\nEOF\n"
    if waves_text is not None:
        body += f"cat > waves.txt <<'EOF'\n{waves_text}\nEOF\n"
    script.write_text("#!/bin/sh\n" + body + f"exit {status}\n")
    script.chmod(0o755)
    pdk = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    pdk.mkdir(parents=True)
    (pdk / ".spiceinit").write_text("")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_clean_run_returns_its_waves(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Total analysis time (seconds) = 1", waves_text="time v(q)\n0 0\n")
    assert toggle_rate.simulate(tmp_path / "run", "* deck\n").name == "waves.txt"


@pytest.mark.parametrize("log, status", [
    ("Error: unknown subckt: xdut", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("", 1),
])
def test_ngspice_failure_fails(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status, waves_text="time v(q)\n0 0\n")
    with pytest.raises(toggle_rate.ToggleError):
        toggle_rate.simulate(tmp_path / "run", "* deck\n")


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert toggle_rate.main(["bench", "lo_tspc_div2_1"]) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_of_unknown_cell_fails(capsys):
    assert toggle_rate.main(["bench", "nokit_dff_1"]) == 1


def test_bench_prints_the_lowest_duty(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))
    limits = {0.45: 6.2, 0.50: 6.5, 0.55: 6.4}
    monkeypatch.setattr(toggle_rate, "walk", lambda cell, names, includes, duty, folder:
                        [(ghz, ghz <= limits[duty], None) for ghz in toggle_rate.GRID_GHZ])
    monkeypatch.setattr(toggle_rate, "swing", lambda path, ghz: (0.15, 0.95))
    assert toggle_rate.main(["bench", "lo_tspc_div2_1"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "tspc_div2_1_ghz = 6.2" in out
    assert "c swings 0.15 to 0.95 V at 6.2 GHz" in out


# the study's report

def test_report_gives_ratio_to_the_kit():
    figures = {corner: {"lo_tspc_div2_1": ({0.45: rate, 0.5: rate, 0.55: rate}, rate, (0.15, 0.95)),
                        toggle_rate.KIT: ({0.45: kit, 0.5: kit, 0.55: kit}, kit, None)}
               for corner, rate, kit in (("typ", 6.4, 3.2), ("slow", 3.9, 2.6))}
    text = toggle_rate.report(figures, "make study")
    assert "| lo_tspc_div2_1 | divider | 6.4 | 2.00 | 3.9 | 1.50 |" in text
    assert "| lo_tspc_div2_1 | typ | 6.4 | 6.4 | 6.4 | 0.15 | 0.95 |" in text


@pytest.mark.parametrize("first, second", [(0.1, 1.1), (1.1, 0.1)])
def test_swing_of_c_takes_both_ends(tmp_path, first, second):
    times = [index * PERIOD / 10 for index in range(10 * 26 + 1)]
    level = [first if (moment // PERIOD) % 2 else second for moment in times]
    level[5] = -0.5
    path = write_waves(tmp_path / "w.txt", times, {"v(xdut.c)": level})
    assert toggle_rate.swing(path, GHZ) == (0.1, 1.1)


def test_netlist_for_more_than_one_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS\n.ends\n")
    assert toggle_rate.main(["study", "--netlist", str(netlist), "--out", str(tmp_path)]) == 1
    assert "one cell" in capsys.readouterr().err
