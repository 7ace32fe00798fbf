import math
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import cml_rates  # noqa: E402
from waves import write_waves  # noqa: E402

VDD = 1.2
EDGE = 10e-12


def pulses(period, cycles, rise_at, fall_at, high=VDD, low=0.0):
    """Samples of a wave that rises at rise_at and falls at fall_at (shares of a period) in every cycle."""
    steps = 200
    times, wave = [], []
    for index in range(steps * cycles + 1):
        moment = index * period / steps
        phase = (moment / period) % 1
        up = min(max((phase - rise_at) * period / EDGE, 0), 1)
        down = min(max((phase - fall_at) * period / EDGE, 0), 1)
        times.append(moment)
        wave.append(low + (high - low) * (up - down if fall_at > rise_at else up - down + 1))
    return times, wave




def rate_file(path, ghz, delay_rise=100e-12, delay_fall=100e-12, high=VDD, low=0.0, drop=None):
    """Y of a converter with the given delays from the sine crossings; drop removes one pulse."""
    period = 1e-9 / ghz
    cycles = cml_rates.RATE["settle"] + cml_rates.RATE["judged"]
    times, y = pulses(period, cycles, delay_rise / period, 0.5 + delay_fall / period, high, low)
    if drop is not None:
        y = [low if drop * period <= moment < (drop + 1) * period else value for moment, value in zip(times, y)]
    sine = [0.1 * math.sin(2 * math.pi * moment / period) for moment in times]
    return write_waves(path, times, {"v(y)": y, "v(inp)": [1.0 + value for value in sine],
                               "v(inn)": [1.0 - value for value in sine], "v(vdd)": [VDD] * len(times)})


def divided(ratio, period, moment, high):
    """A square wave of ratio input periods, high from 0.1 to 0.6 of its own period, with EDGE ramps."""
    own = ratio * period
    phase = (moment / own) % 1
    up = min(max((phase - 0.1) * own / EDGE, 0), 1)
    down = min(max((phase - 0.6) * own / EDGE, 0), 1)
    return high * (up - down)


def chain_file(path, ghz, ratios=(2, 4, 4), high=VDD):
    """Q, Q1 and Q2 dividing by ratios; high is the level of Q alone."""
    period = 1e-9 / ghz
    cycles = cml_rates.CHAIN["settle"] + cml_rates.CHAIN["judged"]
    times = [index * period / 100 for index in range(100 * cycles + 1)]
    columns = {name: [divided(ratio, period, moment, high if name == "v(q)" else VDD) for moment in times]
               for name, ratio in zip(("v(q)", "v(q1)", "v(q2)"), ratios)}
    columns["v(vdd)"] = [VDD] * len(times)
    return write_waves(path, times, columns)


# one grid point of the rate bench

def test_even_duty_passes(tmp_path):
    assert cml_rates.rate_passes(rate_file(tmp_path / "w.txt", 5.0), 5.0)


@pytest.mark.parametrize("skew, verdict", [(0.04, True), (0.06, False), (-0.04, True), (-0.06, False)])
def test_duty_just_inside_and_past(tmp_path, skew, verdict):
    # the fall moves by skew periods against the rise, so the duty is 0.5 + skew
    period = 1e-9 / 5.0
    path = rate_file(tmp_path / "w.txt", 5.0, delay_rise=50e-12, delay_fall=50e-12 + skew * period)
    assert cml_rates.rate_passes(path, 5.0) is verdict


@pytest.mark.parametrize("high, low, verdict", [(0.91 * VDD, 0.0, True), (0.89 * VDD, 0.0, False),
                                                 (VDD, 0.09 * VDD, True), (VDD, 0.11 * VDD, False)])
def test_swing_just_inside_and_past(tmp_path, high, low, verdict):
    assert cml_rates.rate_passes(rate_file(tmp_path / "w.txt", 5.0, high=high, low=low), 5.0) is verdict


def test_missing_pulse_in_window_fails(tmp_path):
    assert not cml_rates.rate_passes(rate_file(tmp_path / "w.txt", 5.0, drop=7), 5.0)


def test_missing_pulse_before_window_passes(tmp_path):
    assert cml_rates.rate_passes(rate_file(tmp_path / "w.txt", 5.0, drop=1), 5.0)


@pytest.mark.parametrize("passes, rate", [
    ([True] * 19, 10.0),
    ([True] * 9 + [False] + [True] * 9, 5.0),
    ([True] * 8 + [False] + [True] + [False] * 9, 4.5),
    ([False] + [True] * 18, 0.0),
])
def test_highest_rate_stops_at_first_failure(passes, rate):
    assert cml_rates.highest_rate(passes) == rate


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_delay_takes_slower_edge(tmp_path, rise, fall):
    path = rate_file(tmp_path / "w.txt", 1.0, delay_rise=rise, delay_fall=fall)
    # the edges cross half vdd half an EDGE after they start
    assert cml_rates.slower_delay(path, 1.0) == pytest.approx(150e-12 + EDGE / 2, abs=0.5e-12)


def test_delay_without_output_edge_fails(tmp_path):
    path = rate_file(tmp_path / "w.txt", 1.0, high=0.4 * VDD)
    with pytest.raises(cml_rates.WaveError):
        cml_rates.slower_delay(path, 1.0)


# one grid point of the chain

def test_chain_divides(tmp_path):
    assert cml_rates.chain_passes(chain_file(tmp_path / "w.txt", 5.0), 5.0)


@pytest.mark.parametrize("ratios", [(3, 4, 4), (2, 2, 4), (2, 4, 2), (2, 8, 4), (2, 4, 8)])
def test_chain_wrong_ratio_fails(tmp_path, ratios):
    assert not cml_rates.chain_passes(chain_file(tmp_path / "w.txt", 5.0, ratios), 5.0)


@pytest.mark.parametrize("high, verdict", [(0.91 * VDD, True), (0.89 * VDD, False)])
def test_chain_swing_just_inside_and_past(tmp_path, high, verdict):
    assert cml_rates.chain_passes(chain_file(tmp_path / "w.txt", 5.0, high=high), 5.0) is verdict


# whole runs, missing and garbled waves

def full_run(folder, failing_from=None):
    for point, ghz in enumerate(cml_rates.GRID_GHZ):
        broken = failing_from is not None and ghz >= failing_from
        rate_file(folder / f"rate_{point}.txt", ghz, delay_rise=10e-12, delay_fall=10e-12,
                  high=0.5 * VDD if broken else VDD)


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def test_run_prints_both_figures(tmp_path, capsys):
    full_run(tmp_path, failing_from=5.5)
    assert cml_rates.main(["rate", "--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["max_rate_ghz"]) == 5.0
    assert float(found["delay_ps"]) == pytest.approx(15, abs=0.5)


@pytest.mark.parametrize("damage", [
    pytest.param(lambda path: path.unlink(), id="missing"),
    pytest.param(lambda path: path.write_text(""), id="empty"),
    pytest.param(lambda path: path.write_text(path.read_text().replace("e-", "x-", 5)), id="garbled"),
    pytest.param(lambda path: path.write_text(path.read_text().replace("v(y)", "v(z)")), id="no-column"),
    pytest.param(lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-200]) + "\n"),
                 id="cut-short"),
    pytest.param(lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1])
                                              + "\n1.0e-9 1.0 1.0\n"), id="short-row"),
])
@pytest.mark.parametrize("point", [0, 12])
def test_damaged_wave_fails(tmp_path, capsys, damage, point):
    full_run(tmp_path)
    damage(tmp_path / f"rate_{point}.txt")
    assert cml_rates.main(["rate", "--dir", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_chain_missing_point_fails(tmp_path, capsys):
    for point, ghz in enumerate(cml_rates.GRID_GHZ[:-1]):
        chain_file(tmp_path / f"chain_{point}.txt", ghz)
    assert cml_rates.main(["chain", "--dir", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cml_rates.main(["rate"]) != 0
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("deck, setting", [("cml2cmos_ac.sp", cml_rates.RATE), ("chain.sp", cml_rates.CHAIN)])
def test_decks_write_the_judged_grid(deck, setting):
    text = (BENCHES / deck).read_text()
    count = int(re.search(r"while point < (\d+)", text).group(1))
    first, step = (float(value) for value in re.search(r"let hz = (\S+) \+ (\S+)\*point", text).groups())
    assert [first / 1e9 + step / 1e9 * point for point in range(count)] == pytest.approx(cml_rates.GRID_GHZ)
    cycles = int(re.search(r"let tstop = (\d+)/hz", text).group(1))
    assert cycles == setting["settle"] + setting["judged"]
    assert f"wrdata {setting['prefix']}_{{$&point}}.txt" in text
