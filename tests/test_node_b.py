import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "benches"
sys.path.insert(0, str(BENCHES))
import waves  # noqa: E402
from waves import write_waves  # noqa: E402
import node_b  # noqa: E402

VDD = 1.2
HALF = VDD / 2
PERIOD = 1e-9
EDGE = 30e-12
RELEASE = 3.2e-9
STEP = 10e-12
STOP_TIME = 104e-9
# PRE_B and CLK cross half vdd in the middle of their ramps
START = RELEASE + EDGE / 2
STOP = START + node_b.CYCLES * PERIOD
TSPC_IDD = 5e-6
MTSPC_IDD = 3e-9
CLOCK_PEAK = 100e-6


def ramp(moment, begin, width=EDGE):
    return min(max((moment - begin) / width, 0.0), 1.0)


def clock(moment):
    """The deck's CLK: rises 0.5 ns into each period and falls half a period later."""
    if moment < 0.5 * PERIOD:
        return 0.0
    phase = (moment - 0.5 * PERIOD) % PERIOD
    return VDD * (ramp(phase, 0.0) - ramp(phase, 0.5 * PERIOD))


def toggling(moment):
    """b of a TSPC stage: low while CLK is high, 20 ps behind it."""
    return VDD - clock(moment - 20e-12)


def flat(moment):
    return 0.0


def clock_current(moment, peak):
    """The clock source's current: it feeds peak while CLK rises and takes it back while CLK falls."""
    if moment < 0.5 * PERIOD:
        return 0.0
    phase = (moment - 0.5 * PERIOD) % PERIOD
    if phase < EDGE:
        return -peak
    if 0.5 * PERIOD <= phase < 0.5 * PERIOD + EDGE:
        return peak
    return 0.0


def run_folder(folder, tspc_b=toggling, mtspc_b=flat, tspc_idd=TSPC_IDD, mtspc_idd=MTSPC_IDD,
               stop_time=STOP_TIME, release=RELEASE, clock_peaks=(CLOCK_PEAK, 2 * CLOCK_PEAK)):
    """A run folder as signoff leaves it: the deck's waves on a 10 ps grid and its log."""
    times = [index * STEP for index in range(round(stop_time / STEP) + 1)]
    columns = {
        "v(clk)": [clock(moment) for moment in times],
        "v(pre_b)": [VDD * ramp(moment, release) for moment in times],
        "v(xtspc.b)": [tspc_b(moment) for moment in times],
        "v(xmtspc.b)": [mtspc_b(moment) for moment in times],
        "v(vdd_tspc)": [VDD] * len(times),
        "v(vdd_mtspc)": [VDD] * len(times),
        "i(vtspc)": [-tspc_idd] * len(times),
        "i(vmtspc)": [-mtspc_idd] * len(times),
        "i(vclk)": [clock_current(moment, clock_peaks[0]) for moment in times],
        "i(vclkm)": [clock_current(moment, clock_peaks[1]) for moment in times],
    }
    write_waves(folder / node_b.WAVES, times, columns)
    (folder / node_b.LOG).write_text("Note: Simulation executed from .control section\n")
    return folder




def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def judged(folder, capsys):
    assert node_b.main(["--dir", str(folder)]) == 0
    return {name: float(value) for name, value in figures(capsys.readouterr().out).items()}


def step_at(moment_of_crossing, high=VDD):
    """b rising from 0 to high once, through half vdd at the given moment."""
    return lambda moment: high * ramp(moment, moment_of_crossing - EDGE / 2)


def bump(peak, centre=50e-9):
    """b rising from 0 to peak and back, 100 ps each way."""
    return lambda moment: peak * (ramp(moment, centre - 100e-12, 100e-12) - ramp(moment, centre, 100e-12))


# the clock and the window of the stand-in run

def test_stand_in_clock_and_window(tmp_path):
    run_folder(tmp_path)
    times, columns = waves.read_waves(tmp_path / node_b.WAVES, ["v(clk)"])
    rises = waves.crossings(times, columns["v(clk)"], HALF, True)
    assert rises[:2] == pytest.approx([0.5e-9 + EDGE / 2, 1.5e-9 + EDGE / 2])
    start, stop, _, _ = node_b.figures(tmp_path)
    assert (start, stop) == pytest.approx((START, STOP))


# clock currents

def test_clock_current_is_the_charge_fed_a_cycle(tmp_path, capsys):
    # 100 uA for 30 ps a 1 ns cycle is 3 uA; the charge taken back on the fall costs nothing
    found = judged(run_folder(tmp_path), capsys)
    assert found["tspc_clk_ua"] == pytest.approx(1e6 * CLOCK_PEAK * EDGE / PERIOD, rel=0.02)
    assert found["mtspc_clk_ua"] == pytest.approx(2e6 * CLOCK_PEAK * EDGE / PERIOD, rel=0.02)


@pytest.mark.parametrize("peaks", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_clock_currents_keep_their_cell(tmp_path, capsys, peaks):
    found = judged(run_folder(tmp_path, clock_peaks=peaks), capsys)
    assert found["tspc_clk_ua"] == pytest.approx(1e6 * peaks[0] * EDGE / PERIOD, rel=0.02)
    assert found["mtspc_clk_ua"] == pytest.approx(1e6 * peaks[1] * EDGE / PERIOD, rel=0.02)


# counts

def test_two_transitions_a_cycle_and_none(tmp_path, capsys):
    found = judged(run_folder(tmp_path), capsys)
    assert found["tspc_transitions"] == 2 * node_b.CYCLES
    assert found["mtspc_transitions"] == 0


@pytest.mark.parametrize("tspc, mtspc", [("toggling", "flat"), ("flat", "toggling")])
def test_counts_keep_their_cell(tmp_path, capsys, tspc, mtspc):
    waves = {"toggling": toggling, "flat": flat}
    found = judged(run_folder(tmp_path, tspc_b=waves[tspc], mtspc_b=waves[mtspc]), capsys)
    assert found["tspc_transitions"] == (2 * node_b.CYCLES if tspc == "toggling" else 0)
    assert found["mtspc_transitions"] == (2 * node_b.CYCLES if mtspc == "toggling" else 0)


@pytest.mark.parametrize("peak, count", [(HALF + 1e-3, 2), (HALF - 1e-3, 0)])
def test_crossing_just_inside_and_past(tmp_path, capsys, peak, count):
    assert judged(run_folder(tmp_path, mtspc_b=bump(peak)), capsys)["mtspc_transitions"] == count


def test_touch_from_below_is_none(tmp_path, capsys):
    # the bump's top sample sits exactly on half vdd
    assert judged(run_folder(tmp_path, mtspc_b=bump(HALF)), capsys)["mtspc_transitions"] == 0


def test_touch_from_above_is_none(tmp_path, capsys):
    assert judged(run_folder(tmp_path, mtspc_b=lambda moment: VDD - bump(HALF)(moment)),
                  capsys)["mtspc_transitions"] == 0


def test_pause_on_half_vdd_is_one(tmp_path, capsys):
    # up to half vdd, 200 ps on it, then on up: one transition
    def wave(moment):
        return HALF * ramp(moment, 50e-9, 100e-12) + HALF * ramp(moment, 50.3e-9, 100e-12)
    assert judged(run_folder(tmp_path, mtspc_b=wave), capsys)["mtspc_transitions"] == 1


def test_transitions_time_the_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert node_b.transitions(times, [0.0, 0.0, 1.0, 1.0, 0.0], 0.25, 0, 10) == pytest.approx([1.25, 3.75])
    # a sample on the level is where the wave reached it
    assert node_b.transitions(times, [0.0, 0.5, 0.5, 1.0, 1.0], 0.5, 0, 10) == pytest.approx([1.0])


# window boundaries

@pytest.mark.parametrize("moment, count", [
    (START - 2e-12, 0), (START + 2e-12, 1), (STOP - 2e-12, 1), (STOP + 2e-12, 0)])
def test_edge_at_window_ends(tmp_path, capsys, moment, count):
    assert judged(run_folder(tmp_path, mtspc_b=step_at(moment)), capsys)["mtspc_transitions"] == count


def test_later_release_moves_the_window(tmp_path, capsys):
    # b steps 0.5 ns after the deck's window opens, but before this run's
    found = judged(run_folder(tmp_path, mtspc_b=step_at(START + 0.5e-9), release=RELEASE + 1e-9,
                              stop_time=STOP_TIME + 1e-9), capsys)
    assert found["mtspc_transitions"] == 0


def test_current_outside_the_window_is_left_out(tmp_path, capsys):
    run_folder(tmp_path)
    path = tmp_path / node_b.WAVES
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("i(vtspc)")
    for number in range(1, len(lines)):
        words = lines[number].split()
        moment = float(words[0])
        if moment < START - STEP or moment > STOP + STEP:
            words[column] = "-1.0e-3"
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert judged(tmp_path, capsys)["tspc_idd_ua"] == pytest.approx(1e6 * TSPC_IDD)


# supply currents

@pytest.mark.parametrize("tspc, mtspc", [(5e-6, 3e-9), (3e-9, 5e-6)])
def test_currents_keep_their_cell(tmp_path, capsys, tspc, mtspc):
    found = judged(run_folder(tmp_path, tspc_idd=tspc, mtspc_idd=mtspc), capsys)
    assert found["tspc_idd_ua"] == pytest.approx(1e6 * tspc, rel=1e-3)
    assert found["mtspc_idd_ua"] == pytest.approx(1e6 * mtspc, rel=1e-3)


def test_average_is_clipped_to_the_window():
    times = [0.0, 1.0, 2.0, 3.0]
    # half a unit at 0, one on a ramp from 0 to 2, half a unit at 2
    assert waves.average(times, [0.0, 0.0, 2.0, 2.0], 0.5, 2.5) == pytest.approx(1.0)


# runs that must fail

def damaged(folder, damage):
    run_folder(folder)
    damage(folder)
    return folder


def replace_in_waves(old, new, count=1):
    def damage(folder):
        path = folder / node_b.WAVES
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, count))
    return damage


def cut_rows(kept):
    def damage(folder):
        path = folder / node_b.WAVES
        path.write_text("\n".join(path.read_text().splitlines()[:kept]) + "\n")
    return damage


@pytest.mark.parametrize("damage", [
    pytest.param(lambda folder: (folder / node_b.WAVES).unlink(), id="no-waves"),
    pytest.param(lambda folder: (folder / node_b.LOG).unlink(), id="no-log"),
    pytest.param(lambda folder: (folder / node_b.WAVES).write_text(""), id="empty"),
    pytest.param(replace_in_waves("v(xmtspc.b)", "v(xmtspc.c)"), id="no-column"),
    pytest.param(replace_in_waves("i(vtspc)", "i(vsup)"), id="no-current"),
    pytest.param(replace_in_waves("\n5.0000000000e-08 ", "\n5.0000000000x-08 "), id="garbled"),
    pytest.param(replace_in_waves("\n5.0000000000e-08 ", "\n5.0000000000e-08 nan "), id="extra-word"),
    pytest.param(replace_in_waves(" -3.0000000000e-09 ", " nan "), id="nan"),
    pytest.param(cut_rows(9000), id="cut-short"),
    pytest.param(lambda folder: (folder / node_b.LOG).write_text("Error: no such vector xmtspc.b\n"),
                 id="ngspice-error"),
    pytest.param(lambda folder: (folder / node_b.LOG).write_text("doAnalyses: TRAN:  Timestep too small\n"),
                 id="timestep"),
])
def test_damaged_run_fails(tmp_path, capsys, damage):
    assert node_b.main(["--dir", str(damaged(tmp_path, damage))]) != 0
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("release", [-1e-9, 200e-9], ids=["high-from-start", "never"])
def test_no_release_fails(tmp_path, capsys, release):
    run_folder(tmp_path, release=release)
    assert node_b.main(["--dir", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("stop_time, verdict", [(STOP - STEP, False), (STOP + STEP, True)])
def test_run_ending_near_the_window_end(tmp_path, capsys, stop_time, verdict):
    run_folder(tmp_path, stop_time=stop_time)
    assert (node_b.main(["--dir", str(tmp_path)]) == 0) is verdict
    assert ("tspc_transitions" in figures(capsys.readouterr().out)) is verdict


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert node_b.main([]) != 0
    assert figures(capsys.readouterr().out) == {}


# the deck against the script

def test_deck_runs_past_the_window():
    text = (BENCHES / "node_b.sp").read_text()
    params = dict(re.findall(r"(\w+)=(\d+(?:\.\d+)?[np])", re.search(r"(?m)^\.param (.*)$", text).group(1)))
    seconds = {name: float(value[:-1]) * {"n": 1e-9, "p": 1e-12}[value[-1]] for name, value in params.items()}
    tstop = float(re.search(r"(?m)^tran \S+ (\d+)n", text).group(1)) * 1e-9
    assert tstop > seconds["tpre"] + seconds["tedge"] + node_b.CYCLES * seconds["tclk"]
    assert "set num_threads=1" in text
    written = re.search(rf"(?m)^wrdata {node_b.WAVES} (.*)$", text).group(1).split()
    assert {"v(clk)", "v(pre_b)", *(name for probes in node_b.CELLS.values() for name in probes)} <= set(written)


# the recorded typical run, and the hand check

RECORDED = CASES / "node_b_typ.log"
RECORDED_WAVES = CASES / "node_b_typ_waves.txt"


def recorded(name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", RECORDED.read_text())
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_recorded_excerpt_counts_per_cycle():
    # three cycles after the release of the typ run
    times, columns = waves.read_waves(RECORDED_WAVES, ["v(pre_b)", "v(xtspc.b)", "v(xmtspc.b)", "v(vdd_tspc)"])
    half = columns["v(vdd_tspc)"][0] / 2
    [start] = waves.crossings(times, columns["v(pre_b)"], half, True)
    stop = start + 3 * PERIOD
    assert len(node_b.transitions(times, columns["v(xtspc.b)"], half, start, stop)) == 6
    assert node_b.transitions(times, columns["v(xmtspc.b)"], half, start, stop) == []


def test_hand_count():
    # TSPC precharges b at CLK low and discharges it at CLK high, as a stays high with D low;
    # MTSPC's MP9 keeps b from precharging while a holds the path to ground on
    assert recorded("tspc_transitions") == pytest.approx(2 * node_b.CYCLES, abs=2)
    assert recorded("mtspc_transitions") <= 1



def liberty_clk_capacitance(cell):
    text = (CASES.parent.parent.parent / "lib" / "localclockcells_typ_1p20V_25C.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    pin = body[body.index("pin (CLK)"):]
    return float(re.search(r"\bcapacitance : ([\d.]+)", pin).group(1)) * 1e-12


@pytest.mark.parametrize("cell, name", [("lo_tspc_dfsbp_1", "tspc_clk_ua"), ("lo_mtspc_dfsbp_1", "mtspc_clk_ua")])
def test_clock_current_against_the_pin_capacitance(cell, name):
    # a driver charges the CLK pin once a cycle: C x VDD x f at 1.2 V and 1 GHz
    hand = liberty_clk_capacitance(cell) * 1.2 * 1e9 * 1e6
    assert 0.75 < recorded(name) / hand < 1.35
