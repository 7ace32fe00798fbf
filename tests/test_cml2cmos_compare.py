import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "cml2cmos_compare"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))
import cml2cmos_compare as harness  # noqa: E402
from waves import write_waves  # noqa: E402

VDD = 1.2
EDGE = 10e-12
GRID = harness.GRID_GHZ
PERIODS = harness.CHAIN["settle"] + harness.CHAIN["judged"]
PORTS = " ".join(harness.PORTS)

# stage 1 with both loads, and an output inverter
BODY = """* MN9 in a comment is no device
XR1 VDD on VSS rppd w=0.5u l=4u b=0 m=2
XR2 VDD op VSS rppd w=0.5u l=4u b=0 m=2
MN1 on INP tail VSS sg13_lv_nmos m=2 w=3u l=0.5u ng=3
MN2 op INN tail VSS sg13_lv_nmos m=2 w=3u l=0.5u ng=3
MP1 Y op VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw_on on VSS 10f
"""
# 2*0.5*4 twice, 2*3*0.5 twice, 1*0.13; fingers 2*3 twice and 1; width 2*3 twice and 1
BODY_AREA = (14.13, 13, 13.0)


def clamp(share):
    return min(max(share, 0.0), 1.0)


def point_waves(path, ghz, rise=20e-12, fall=20e-12, high=VDD, low=0.0, inverted=False, ratios=(2, 4, 4),
                periods=PERIODS, leave_out=()):
    """One grid point as point_deck writes it. Y rises `rise` after each rising zero crossing of INP - INN and
    falls `fall` after each falling one, with EDGE ramps, so its duty is 0.5 + (fall - rise) / period; Q, Q1 and
    Q2 divide by ratios."""
    period = 1e-9 / ghz
    steps = harness.STEPS_PER_PERIOD
    times = [index * period / steps for index in range(steps * periods + 1)]
    columns = {name: [] for name in ("v(y)", "v(inp)", "v(inn)", "v(q)", "v(q1)", "v(q2)", "v(vdd)")}
    for moment in times:
        phase = (moment / period) % 1
        level = (clamp((phase - rise / period) * period / EDGE)
                 - clamp((phase - 0.5 - fall / period) * period / EDGE))
        if inverted:
            level = 1 - level
        sine = 0.1 * math.sin(2 * math.pi * moment / period)
        columns["v(y)"].append(low + (high - low) * level)
        columns["v(inp)"].append(1.0 + sine)
        columns["v(inn)"].append(1.0 - sine)
        for name, ratio in zip(("v(q)", "v(q1)", "v(q2)"), ratios):
            own = ratio * period
            share = (moment / own) % 1
            columns[name].append(VDD * (clamp((share - 0.1) * own / EDGE) - clamp((share - 0.6) * own / EDGE)))
        columns["v(vdd)"].append(VDD)
    for name in leave_out:
        del columns[name]
    return write_waves(path, times, columns)


def write_candidate(folder, name, body=BODY, ports=PORTS, subckt=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(f"* {name}\n.SUBCKT {subckt or name} {ports}\n{body}.ENDS\n")
    return folder


def recorded(name):
    return harness.values((CASES / name).read_text())


def walk_points(rate_to=4.0, chain_to=4.0, share=0.5, delay=(105e-12, 155e-12)):
    """A finished walk: the rate passing up to rate_to, the chain up to chain_to, Y's duty the same everywhere."""
    points = {ghz: (ghz <= rate_to, ghz <= chain_to, share) for ghz in GRID}
    points["delay"] = delay
    return points


def figures(corner="typ", points=None, dc=None, cin="recorded"):
    found = {("alpha", corner, "walk"): points or walk_points(),
             ("alpha", corner, "dc"): recorded("today_typ_dc.log") if dc is None else dc}
    if cin is not None:
        found["alpha", corner, "cin"] = recorded("today_typ_cin.log") if cin == "recorded" else cin
    return harness.figures(found, "alpha", corner)


def row(rows, start):
    found = [value for label, value in rows.items() if label.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


class Runs:
    """simulate() in place of ngspice: each grid point's waves, failing the rate or the chain where asked."""

    def __init__(self, rate_fails=(), chain_fails=(), **shape):
        self.rate_fails, self.chain_fails, self.shape = set(rate_fails), set(chain_fails), shape
        self.points = []

    def __call__(self, folder, text):
        ghz = float(folder.name)
        self.points.append(ghz)
        folder.mkdir(parents=True, exist_ok=True)
        return point_waves(folder / "waves.txt", ghz, high=0.5 * VDD if ghz in self.rate_fails else VDD,
                           ratios=(3, 4, 4) if ghz in self.chain_fails else (2, 4, 4), **self.shape)


def walked(tmp_path, monkeypatch, corner, runs):
    head = tmp_path / "header.spice"
    head.write_text(f"* {corner}\n")
    monkeypatch.setattr(harness, "simulate", runs)
    return harness.walk(tmp_path / "walk", [head], corner, "alpha")


def from_ghz(ghz):
    return [point for point in GRID if point >= ghz]


# rate walk

@pytest.mark.parametrize("corner, rate_fails, chain_fails, rate, chain, last", [
    pytest.param("typ", [3.0], from_ghz(4.0), 2.5, 3.5, 5.0, id="rate-fails-in-the-middle"),
    pytest.param("typ", from_ghz(4.5), [2.0], 4.0, 1.5, 5.0, id="chain-fails-in-the-middle"),
    pytest.param("slow", from_ghz(2.0), from_ghz(2.5), 1.5, 2.0, 3.0, id="on-to-the-duty-point"),
    pytest.param("typ", from_ghz(5.5), from_ghz(6.0), 5.0, 5.5, 6.0, id="past-the-duty-point"),
    pytest.param("typ", [], [], 10.0, 10.0, 10.0, id="whole-grid"),
])
def test_walk_rates_and_stop(tmp_path, monkeypatch, corner, rate_fails, chain_fails, rate, chain, last):
    runs = Runs(rate_fails, chain_fails)
    points = walked(tmp_path, monkeypatch, corner, runs)
    assert runs.points == [ghz for ghz in GRID if ghz <= last]
    assert harness.highest(points, 0) == rate
    assert harness.highest(points, 1) == chain
    assert points["delay"] == pytest.approx((20e-12 + EDGE / 2,) * 2, abs=0.5e-12)


def test_highest_stops_at_a_point_not_run():
    points = walk_points(rate_to=10.0, chain_to=10.0)
    del points[3.0]
    assert harness.highest(points, 0) == harness.highest(points, 1) == 2.5


def test_highest_is_zero_when_the_lowest_fails():
    points = walk_points(rate_to=10.0, chain_to=10.0)
    points[1.0] = (False, True, 0.5)
    assert harness.highest(points, 0) == 0.0
    assert harness.highest(points, 1) == 10.0


@pytest.mark.parametrize("damage", [
    pytest.param(dict(periods=PERIODS - 1), id="cut-short"),
    pytest.param(dict(leave_out=["v(q1)"]), id="no-column"),
])
def test_walk_damaged_wave_fails(tmp_path, monkeypatch, damage):
    with pytest.raises(harness.WaveError):
        walked(tmp_path, monkeypatch, "slow", Runs(**damage))


@pytest.mark.parametrize("shape", [
    pytest.param(dict(leave_out=["v(inp)", "v(inn)"]), id="no-input-columns"),
    pytest.param(dict(inverted=True), id="inverted-y"),
])
def test_walk_delay_that_cannot_be_measured_fails(tmp_path, monkeypatch, shape):
    # Y passes the rate at 1 GHz, so its delay must be measurable
    runs = Runs(from_ghz(1.5), from_ghz(1.5), **shape)
    with pytest.raises(harness.WaveError):
        walked(tmp_path, monkeypatch, "slow", runs)


@pytest.mark.parametrize("ghz", [1.0, 4.5])
def test_point_deck_writes_what_the_judges_read(ghz):
    deck = harness.point_deck([Path("header.spice")], "typ", "alpha", ghz)
    written = re.search(r"(?m)^wrdata waves\.txt (.*)$", deck)[1].split()
    assert {"v(y)", "v(inp)", "v(inn)", "v(q)", "v(q1)", "v(q2)", "v(vdd)"} <= set(written)
    step, stop = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+) 0 \S+$", deck).groups())
    assert stop == pytest.approx(PERIODS * 1e-9 / ghz, rel=1e-5)
    assert step == pytest.approx(1e-9 / ghz / harness.STEPS_PER_PERIOD, rel=1e-5)
    assert float(re.search(r"(?m)^\.param freq=(\S+)$", deck)[1]) == pytest.approx(ghz * 1e9)


# one grid point: duty, swing and chain

@pytest.mark.parametrize("duty, verdict", [(0.50, True), (0.46, True), (0.44, False), (0.54, True), (0.56, False)])
def test_judge_duty_known_and_just_past_limits(tmp_path, duty, verdict):
    ghz = 5.0
    path = point_waves(tmp_path / "w.txt", ghz, fall=20e-12 + (duty - 0.5) * 1e-9 / ghz)
    rate, chain, share = harness.judge(path, ghz)
    assert share == pytest.approx(duty, abs=1e-3)
    assert rate is verdict
    assert chain is True


@pytest.mark.parametrize("high, low, verdict", [(0.91 * VDD, 0.0, True), (0.89 * VDD, 0.0, False),
                                                 (VDD, 0.09 * VDD, True), (VDD, 0.11 * VDD, False)])
def test_judge_swing_just_inside_and_past(tmp_path, high, low, verdict):
    assert harness.judge(point_waves(tmp_path / "w.txt", 5.0, high=high, low=low), 5.0)[0] is verdict


@pytest.mark.parametrize("ratios", [(3, 4, 4), (2, 2, 4), (2, 4, 8)])
def test_judge_chain_wrong_ratio_fails_alone(tmp_path, ratios):
    rate, chain, _ = harness.judge(point_waves(tmp_path / "w.txt", 5.0, ratios=ratios), 5.0)
    assert rate is True and chain is False


def test_judge_leaves_polarity_to_the_dc_deck(tmp_path):
    rate, chain, share = harness.judge(point_waves(tmp_path / "w.txt", 5.0, inverted=True), 5.0)
    assert rate and chain and share == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("damage", [
    pytest.param(dict(periods=PERIODS - 1), id="cut-short"),
    pytest.param(dict(leave_out=["v(y)"]), id="no-y"),
    pytest.param(dict(leave_out=["v(q2)"]), id="no-q2"),
    pytest.param(dict(leave_out=["v(vdd)"]), id="no-vdd"),
])
def test_judge_damaged_wave_fails(tmp_path, damage):
    with pytest.raises(harness.WaveError):
        harness.judge(point_waves(tmp_path / "w.txt", 5.0, **damage), 5.0)


def test_judge_garbled_wave_fails(tmp_path):
    path = point_waves(tmp_path / "w.txt", 5.0)
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(harness.WaveError):
        harness.judge(path, 5.0)


# delays

@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_delays_keep_each_edge_and_the_table_the_slower(tmp_path, rise, fall):
    delays = harness.delays(point_waves(tmp_path / "w.txt", 1.0, rise=rise, fall=fall), 1.0)
    # Y crosses half vdd half an EDGE after its ramp starts
    assert delays == pytest.approx((rise + EDGE / 2, fall + EDGE / 2), abs=0.5e-12)
    rows = figures(points=walk_points(delay=delays))
    assert row(rows, "delay, slower edge") == "155"
    assert row(rows, "delay, Y rise / Y fall") == f"{1e12 * (rise + EDGE / 2):.0f} / {1e12 * (fall + EDGE / 2):.0f}"


def test_delays_of_inverted_y_fail(tmp_path):
    with pytest.raises(harness.WaveError):
        harness.delays(point_waves(tmp_path / "w.txt", 1.0, inverted=True), 1.0)


def test_no_delay_shows_as_dash():
    rows = figures(points=walk_points(delay=None))
    assert row(rows, "delay, slower edge") == row(rows, "delay, Y rise / Y fall") == "-"


# duty rows

@pytest.mark.parametrize("corner, rate_to, shown", [("typ", 5.0, "48.0"), ("typ", 4.5, "48.0 (fails)"),
                                                    ("slow", 3.0, "48.0"), ("slow", 2.5, "48.0 (fails)")])
def test_duty_row_marks_a_failing_duty_point(corner, rate_to, shown):
    rows = figures(corner, points=walk_points(rate_to=rate_to, share=0.48))
    assert row(rows, "Y duty at 5 GHz typ") == shown
    assert row(rows, "Y duty at 1 GHz") == "48.0"


def test_duty_row_label_names_the_hot_frequency():
    rows = figures("hot", cin=None)
    assert any(label.startswith("Y duty at") and f"{harness.DUTY_GHZ['hot']:g} GHz hot" in label for label in rows)


# static figures: hysteresis, idle state, power, polarity

def test_recorded_run_gives_its_table():
    rows = figures()
    assert row(rows, "hysteresis") == "8.5"
    assert row(rows, "trip points") == "4.2 / -4.2"
    assert row(rows, "idle") == "yes (1.20 / 0.00 V)"
    assert row(rows, "static power") == "970 / 970"
    assert row(rows, "polarity") == "1, 1.000"
    assert row(rows, "stage-1 load current") == "200.8"
    assert row(rows, "input capacitance of INP, CML") == "28.7"
    assert row(rows, "input capacitance of INP, +-10") == "34.6"


@pytest.mark.parametrize("up, down", [(6.0, -2.0), (2.0, -6.0), (-1.5, 1.5)])
def test_trip_points_keep_their_direction(up, down):
    dc = recorded("today_typ_dc.log") | {"trip_up_mv": up, "trip_down_mv": down, "hyst_mv": up - down}
    rows = figures(dc=dc)
    assert row(rows, "trip points") == f"{up:.1f} / {down:.1f}"
    assert row(rows, "hysteresis") == f"{up - down:.1f}"


def test_dc_deck_sweeps_both_ways():
    deck = harness.dc_deck([Path("header.spice")], "typ", "alpha", BODY)
    up = re.search(r"(?m)^\s*dc vd (\S+) (\S+) (\S+)\n\s*meas dc vd_up find v\(d\) when v\(y\)=\$half rise=1$", deck)
    down = re.search(r"(?m)^\s*dc vd (\S+) (\S+) (\S+)\n\s*meas dc vd_down find v\(d\) when v\(y\)=\$half fall=1$",
                     deck)
    assert up and down
    start, stop, step = (harness.number(value) for value in up.groups())
    assert start < 0 < stop and step > 0
    start, stop, step = (harness.number(value) for value in down.groups())
    assert start > 0 > stop and step < 0
    assert "let hyst_mv = 1000*($vd_up - vd_down)" in deck


def test_wrong_polarity_has_no_trip_points():
    dc = {name: value for name, value in recorded("today_typ_dc.log").items()
          if name not in ("hyst_mv", "trip_up_mv", "trip_down_mv")} | {"polarity": 0.0}
    rows = figures(dc=dc)
    assert row(rows, "hysteresis") == row(rows, "trip points") == "-"
    assert row(rows, "polarity").startswith("0, ")


def test_missing_trip_points_with_polarity_fail():
    dc = {name: value for name, value in recorded("today_typ_dc.log").items()
          if name not in ("hyst_mv", "trip_up_mv", "trip_down_mv")}
    with pytest.raises((harness.CompareError, KeyError)):
        figures(dc=dc)


def test_idle_off_the_rails_says_no():
    dc = recorded("today_typ_dc.log") | {"idle_ok": 0.0, "idle_above_v": 0.7, "idle_below_v": 0.5}
    assert row(figures(dc=dc), "idle") == "no (0.70 / 0.50 V)"


@pytest.mark.parametrize("name", ["polarity", "tail_ua", "p_low_uw", "idle_ok", "idle_below_v"])
def test_missing_dc_figure_fails(name):
    dc = recorded("today_typ_dc.log")
    del dc[name]
    with pytest.raises(KeyError):
        figures(dc=dc)


# ngspice logs

def test_values_of_recorded_logs():
    dc = recorded("today_typ_dc.log")
    assert dc["polarity"] == 1.0
    assert dc["tail_ua"] == 200.8
    assert dc["hyst_mv"] == 8.49997
    assert dc["trip_down_mv"] == -4.24997
    assert dc["vd_down"] == -4.24997e-3
    # the measure's own value, not its at=
    assert dc["below_max"] == 2.395379e-07
    cin = recorded("today_typ_cin.log")
    assert cin["q_level_rise"] == -5.79070e-15
    assert cin["q_small_fall"] == 6.91403e-16


@pytest.mark.parametrize("line", ["hyst_mv = 8.4x9e+00", "tail_ua = 2.0.8e+02", "trip_up_mv = nan"])
def test_values_garbled_number_fails(line):
    with pytest.raises(harness.CompareError):
        harness.values(f"polarity = 1.000000e+00\n{line}\n")


# input capacitance

def pwl(deck, source):
    """The (time, level about cm) corners of a source's pwl."""
    words = re.search(rf"(?m)^{source} \w+ 0 pwl\((.*)\)$", deck)[1].split()
    return [(float(time), float(re.fullmatch(r"\{cm([-+][\d.]+)\}", level)[1]))
            for time, level in zip(words[::2], words[1::2])]


def level_at(corners, moment):
    for (before, first), (after, last) in zip(corners, corners[1:]):
        if before <= moment <= after:
            return first + (last - first) * (moment - before) / (after - before)
    return corners[-1][1]


def test_charge_windows_hold_one_whole_step_each():
    deck = harness.cin_deck([Path("header.spice")], "typ", "alpha")
    inp, inn = pwl(deck, "Vinp"), pwl(deck, "Vinn")
    assert [time for time, _ in inp] == [time for time, _ in inn]
    assert all(plus == -minus for (_, plus), (_, minus) in zip(inp, inn))
    stop = harness.number(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])
    # the steps that figures() divides the charges by
    for event, step in {"level_rise": 0.2, "level_fall": -0.2, "small_rise": 0.02, "small_fall": -0.02}.items():
        start, end = (float(value) for value in
                      re.search(rf"(?m)^meas tran q_{event} integ i\(vinp\) from=(\S+) to=(\S+)$", deck).groups())
        assert level_at(inp, end) - level_at(inp, start) == pytest.approx(step)
        assert level_at(inp, start - 1e-12) == pytest.approx(level_at(inp, start))
        assert level_at(inp, end + 1e-12) == pytest.approx(level_at(inp, end))
        assert end <= stop


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, second", [(4.0e-15, 4.4e-15), (4.4e-15, 4.0e-15)])
def test_input_capacitance_is_charge_over_step(sign, first, second):
    cin = {"q_level_rise": -sign * first, "q_level_fall": sign * second,
           "q_small_rise": -sign * first / 12.5, "q_small_fall": sign * second / 12.5}
    rows = figures(cin=cin)
    assert row(rows, "input capacitance of INP, CML") == "21.0"
    assert row(rows, "input capacitance of INP, +-10") == "16.8"


def test_input_capacitance_only_at_typ():
    rows = figures("slow", cin=None)
    assert row(rows, "input capacitance of INP, CML") == row(rows, "input capacitance of INP, +-10") == "-"


def test_missing_charge_fails():
    cin = recorded("today_typ_cin.log")
    del cin["q_small_rise"]
    with pytest.raises(KeyError):
        figures(cin=cin)


def test_cin_run_without_charges_fails():
    with pytest.raises((harness.CompareError, KeyError)):
        figures(cin={})


# area

@pytest.mark.parametrize("text, value", [("3.62u", 3.62e-6), ("12u", 12e-6), ("0.13u", 0.13e-6), ("10f", 1e-14),
                                         ("2.5p", 2.5e-12), ("1.5k", 1500.0), ("-2m", -2e-3), ("+1n", 1e-9),
                                         ("1e-6", 1e-6), ("7", 7.0)])
def test_number(text, value):
    assert harness.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "12x", "12uu", "3.62 u", "1meg", "1.2.3u", "1e", "--1", "."])
def test_garbled_number_fails(text):
    with pytest.raises((harness.CompareError, ValueError)):
        harness.number(text)


def test_parameters_lower_case_and_skip_plain_words():
    words = "MN1 on INP tail VSS sg13_lv_nmos W=12U L=0.2u ng=10".split()
    assert harness.parameters(words) == {"w": "12u", "l": "0.2u", "ng": "10"}


def test_area_sums_mos_and_rppd(tmp_path):
    assert harness.area(BODY) == pytest.approx(BODY_AREA)
    assert harness.area(harness.candidate("alpha", write_candidate(tmp_path, "alpha"))) == pytest.approx(BODY_AREA)


@pytest.mark.parametrize("garbled", ["w=3x", "m=two", "ng=3.5"])
def test_area_garbled_value_fails(garbled):
    name = garbled.split("=")[0]
    text = re.sub(rf"(?m)^(MN1 .*?){name}=\S+", rf"\g<1>{garbled}", BODY)
    assert garbled in text
    with pytest.raises((harness.CompareError, ValueError)):
        harness.area(text)


@pytest.mark.parametrize("card", [
    pytest.param("MN1 on INP tail VSS sg13_lv_nmos m=2\n+ w=3u l=0.5u ng=3", id="continued"),
    pytest.param("MN1 on INP tail VSS sg13_lv_nmos m=2 w = 3u l = 0.5u ng = 3", id="spaced"),
    pytest.param("mn1 on INP tail VSS sg13_lv_nmos m=2 w=3u l=0.5u ng=3", id="lower-case"),
])
def test_area_reads_every_way_of_writing_a_card(card):
    text = BODY.replace("MN1 on INP tail VSS sg13_lv_nmos m=2 w=3u l=0.5u ng=3", card)
    assert text != BODY
    assert harness.area(text) == pytest.approx(BODY_AREA)


def test_area_device_without_size_fails():
    with pytest.raises(harness.CompareError):
        harness.area(BODY.replace(" w=1u l=0.13u", ""))


def test_area_counts_no_capacitor_as_mos():
    assert harness.area(BODY + "XC1 on VSS cmim w=5u l=5u\n")[1:] == pytest.approx(BODY_AREA[1:])


# candidates

def test_candidate_mos_cards_become_x_cards(tmp_path):
    text = harness.candidate("alpha", write_candidate(tmp_path, "alpha"))
    lines = text.splitlines()
    assert "XMN1 on INP tail VSS sg13_lv_nmos m=2 w=3u l=0.5u ng=3" in lines
    assert "XMP1 Y op VDD VDD sg13_lv_pmos w=1u l=0.13u" in lines
    assert not any(line.startswith("M") for line in lines)
    assert "* MN9 in a comment is no device" in lines
    assert f".SUBCKT alpha {PORTS}" in lines
    assert "XR1 VDD on VSS rppd w=0.5u l=4u b=0 m=2" in lines


def test_candidate_in_lower_case_loads(tmp_path):
    folder = tmp_path / "candidates"
    folder.mkdir()
    (folder / "alpha.cdl").write_text(f".subckt alpha {PORTS.lower()}\n{BODY}.ends\n")
    assert "XMN1 on INP" in harness.candidate("alpha", folder)


def test_candidate_lower_case_mos_card_becomes_x_card(tmp_path):
    body = BODY.replace("MN1 on", "mn1 on")
    text = harness.candidate("alpha", write_candidate(tmp_path, "alpha", body))
    assert re.search(r"(?im)^xmn1 on INP", text)


@pytest.mark.parametrize("arguments", [
    pytest.param(dict(ports="INP INN VBN Y VDD"), id="port-missing"),
    pytest.param(dict(ports="INP INN VBN Y VDD VSS VPW"), id="port-extra"),
    pytest.param(dict(ports="INN INP VBN Y VDD VSS"), id="ports-swapped"),
    pytest.param(dict(subckt="beta"), id="other-subckt"),
    pytest.param(dict(subckt="alpha_v2"), id="longer-name"),
])
def test_candidate_wrong_subckt_fails(tmp_path, arguments):
    with pytest.raises(harness.CompareError):
        harness.candidate("alpha", write_candidate(tmp_path, "alpha", **arguments))


def test_candidate_without_subckt_fails(tmp_path):
    (tmp_path / "alpha.cdl").write_text(BODY)
    with pytest.raises(harness.CompareError):
        harness.candidate("alpha", tmp_path)


def test_missing_candidate_fails(tmp_path):
    with pytest.raises(harness.CompareError):
        harness.candidate("alpha", tmp_path)


@pytest.mark.parametrize("name", sorted(path.stem for path in harness.CANDIDATES.glob("*.cdl")))
def test_shipped_candidates_load(name):
    surface, fingers, width = harness.area(harness.candidate(name))
    assert surface > 0 and fingers > 0 and width > 0


# stage-1 load current

def test_loads_are_xr1_and_xr2_on_rppd():
    text = BODY + "XR3 VDD x VSS rppd w=0.5u l=1u b=0 m=1\nxr1 VDD y VSS rhigh w=0.5u l=1u b=0 m=1\n"
    assert harness.loads(text) == [("XR1", "VDD", "on", "w=0.5u l=4u b=0 m=2"),
                                   ("XR2", "VDD", "op", "w=0.5u l=4u b=0 m=2")]


def test_dc_deck_replicates_each_load():
    text = BODY.replace("XR2 VDD op VSS rppd w=0.5u l=4u", "XR2 n2 VDD VSS rppd w=1u l=2u")
    lines = harness.dc_deck([Path("header.spice")], "typ", "alpha", text).splitlines()
    for line in ["Ea0 ra0 0 vdd 0 1", "XRr0 ra0 rr0 0 rppd w=0.5u l=4u b=0 m=2", "Vr0 rr0 rb0 0",
                 "Eb0 rb0 0 xconv.on 0 1",
                 "Ea1 ra1 0 xconv.n2 0 1", "XRr1 ra1 rr1 0 rppd w=1u l=2u b=0 m=2", "Vr1 rr1 rb1 0",
                 "Eb1 rb1 0 vdd 0 1",
                 "let value = 1e6*(i(vr0) + i(vr1))"]:
        assert line in lines


def test_recorded_replicas_carry_the_load_current():
    log = (CASES / "today_typ_dc.log").read_text()
    levels = {name: float(value) for name, value in
              re.findall(r"(?m)^(\S+)\s+([-+]?\d[\d.]*(?:e[-+]\d+)?)$", log)}
    assert levels["ra0"] == levels["ra1"] == levels["vdd"]
    assert levels["rb0"] == levels["xconv.on"] and levels["rb1"] == levels["xconv.op"]
    current = 1e6 * (levels["vr0#branch"] + levels["vr1#branch"])
    assert current == pytest.approx(recorded("today_typ_dc.log")["tail_ua"], abs=0.05)


def test_load_model_name_in_capitals_counts():
    assert len(harness.loads(BODY.replace("op VSS rppd", "op VSS RPPD"))) == 2


def test_one_load_alone_fails():
    with pytest.raises(harness.CompareError):
        harness.loads(BODY.replace("XR2 VDD op VSS rppd", "XR2 VDD op VSS rhigh"))


def test_no_rppd_loads_show_no_current(tmp_path):
    source = write_candidate(tmp_path, "alpha", BODY.replace(" rppd ", " rhigh "))
    found = {("alpha", "typ", "walk"): walk_points(), ("alpha", "typ", "dc"): recorded("today_typ_dc.log") | {
        "tail_ua": 0.0}, ("alpha", "typ", "cin"): recorded("today_typ_cin.log")}
    text = harness.table(["alpha"], ["typ"], found, "python3 benches/sizing/cml2cmos_compare.py alpha", 0.0, source)
    line = next(line for line in text.splitlines() if line.startswith("| stage-1 load current"))
    with pytest.raises(ValueError):
        float(cells(line)[1])


# table

def test_table_puts_each_figure_in_its_column(tmp_path):
    source = write_candidate(tmp_path, "alpha")
    write_candidate(tmp_path, "beta", BODY + "MN3 tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2\n")
    columns = [("alpha", "typ"), ("alpha", "slow"), ("beta", "typ"), ("beta", "slow")]
    dc = recorded("today_typ_dc.log")
    found = {}
    for index, (name, corner) in enumerate(columns):
        found[name, corner, "walk"] = walk_points(rate_to=4.0 - 0.5 * index, chain_to=1.5 + 0.5 * index)
        found[name, corner, "dc"] = dc | {"tail_ua": 100.0 + index}
        if corner == "typ":
            found[name, corner, "cin"] = recorded("today_typ_cin.log")
    command = "python3 benches/sizing/cml2cmos_compare.py alpha beta"
    text = harness.table(["alpha", "beta"], ["typ", "slow"], found, command, 90.0, source)

    rows = {cells(line)[0]: cells(line)[1:] for line in text.splitlines() if line.startswith("| ")}
    assert rows["figure"] == ["alpha typ", "alpha slow", "beta typ", "beta slow"]
    assert all(len(values) == 4 for values in rows.values())
    assert rows["rate, Y full swing and 45-55% duty (GHz)"] == ["4.0", "3.5", "3.0", "2.5"]
    assert rows["chain, loaded divider divides (GHz)"] == ["1.5", "2.0", "2.5", "3.0"]
    assert rows["stage-1 load current (uA)"] == ["100.0", "101.0", "102.0", "103.0"]
    assert rows["input capacitance of INP, CML step (fF)"] == ["28.7", "-", "28.7", "-"]
    area = next(values for label, values in rows.items() if label.startswith("area"))
    assert area == ["14.1, 13, 13.0"] * 2 + ["15.1, 15, 15.0"] * 2
    assert f"Made by `{command}`." in text
    assert "50uA at typ, 40uA at slow" in text
    assert "of this run 1.5 min" in text


def test_table_description_matches_the_decks(tmp_path):
    found = {("alpha", "typ", "walk"): walk_points(), ("alpha", "typ", "dc"): recorded("today_typ_dc.log")}
    text = " ".join(harness.table(["alpha"], ["typ"], found, "command", 0.0, write_candidate(tmp_path, "alpha"))
                    .split())
    capacitors = {line.split()[1]: line.split()[3].removesuffix("f") for line in harness.PIN_WIRING}
    assert capacitors["inp"] == capacitors["inn"]
    assert f"{capacitors['vbn']} fF on VBN, {capacitors['inp']} fF on INP and INN" in text
    assert "Cw_y y 0 1.5f" in harness.DIVIDERS and "1.5 fF on its clock" in text
    assert f"{harness.CHAIN['settle']} periods to settle and {harness.CHAIN['judged']} judged" in text
    assert "Cy y 0 10f" in harness.dc_deck([Path("header.spice")], "typ", "alpha", BODY) and "10 fF on Y" in text


# reuse of finished runs

def test_run_reuses_only_the_same_deck_on_the_same_inputs(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, text):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "waves.txt").write_text(text)
        return folder / "waves.txt"

    monkeypatch.setattr(harness, "simulate", simulate)
    head = tmp_path / "header.spice"
    head.write_text("* typ\n")
    folder = tmp_path / "point"
    for deck in ["first\n", "first\n", "second\n", "second\n"]:
        assert harness.run(folder, deck, [head]) == folder / "waves.txt"
    assert decks == ["first\n", "second\n"]
    head.write_text("* slow\n")
    harness.run(folder, "second\n", [head])
    assert len(decks) == 3
    monkeypatch.setattr(harness, "REUSE", False)
    harness.run(folder, "second\n", [head])
    assert len(decks) == 4


def test_run_failed_leaves_nothing_to_reuse(tmp_path, monkeypatch):
    head = tmp_path / "header.spice"
    head.write_text("* typ\n")
    folder = tmp_path / "point"
    folder.mkdir()
    (folder / "waves.txt").write_text("")

    def simulate(folder, text):
        if text == "broken\n":
            raise harness.ToggleError("ngspice exit 1")
        return folder / "waves.txt"

    monkeypatch.setattr(harness, "simulate", simulate)
    harness.run(folder, "good\n", [head])
    assert (folder / "stamp").is_file()
    with pytest.raises(harness.ToggleError):
        harness.run(folder, "broken\n", [head])
    assert not (folder / "stamp").exists()


# the command

def no_simulation(folder, text):
    raise AssertionError("ngspice must not run")


@pytest.mark.parametrize("case", ["no-divider", "no-candidate", "no-pdk"])
def test_main_fails_without_its_inputs(tmp_path, monkeypatch, capsys, case):
    monkeypatch.setattr(harness, "simulate", no_simulation)
    divider = tmp_path / "divider.spice"
    divider.write_text("* divider\n")
    # the message names the divider relative to the work tree
    monkeypatch.setattr(harness, "DIVIDER", ROOT / "build" / "extracted" / "absent.spice" if case == "no-divider"
                        else divider)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    source = write_candidate(tmp_path / "candidates", "alpha")
    report = tmp_path / "compare.md"
    name = "beta" if case == "no-candidate" else "alpha"
    arguments = [name, "--corners", "typ", "--out", str(tmp_path / "out"), "--report", str(report),
                 "--candidates", str(source)]
    assert harness.main(arguments) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not report.exists()
