import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import char.__main__ as charmain
from char import liberty, sim, specify, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "char"
CELL = "lo_tspc_dfsbp_1"
LIBRARY = ROOT / "lib" / "localclockcells_typ_1p20V_25C.lib"
RESULTS = ROOT / "build" / "char" / "typ" / f"{CELL}.json"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# grid, pins and internal nets of the recorded run
GRID = tables.Grid([0.02, 0.05, 0.1, 0.2, 0.4], [0.001, 0.004, 0.01, 0.02, 0.04], [0.02, 0.1, 0.4])
DFF = tables.Cell(CELL, ["CLK", "D", "PRE_B", "Q", "Q_N", "VDD", "VSS"], clock="CLK", preset="PRE_B",
                  outputs=["Q", "Q_N"], data="D")
DIV = tables.Cell("lo_tspc_div2_1", ["CLK", "PRE_B", "Q", "Q_N", "VDD", "VSS"], clock="CLK", preset="PRE_B",
                  outputs=["Q", "Q_N"])
NETS = ["a", "b", "c", "n1", "n2", "n3", "p1"]
SETTING = sim.corner("typ")


def recorded(name):
    return (CASES / f"{name}.log").read_text()


def edit(text, prefix, line=None):
    """text with its one line that starts with prefix replaced by line, or dropped."""
    lines = text.splitlines()
    hits = [n for n, old in enumerate(lines) if old.startswith(prefix)]
    assert len(hits) == 1, f"{prefix!r} starts {len(hits)} lines of the case"
    lines[hits[0]:hits[0] + 1] = [] if line is None else [line]
    return "\n".join(lines) + "\n"


def read(table, text, grid=GRID):
    return table.read(text, table, grid)


def search(name):
    """A search table built as the characteriser's plan builds it."""
    for found, kind in tables.searches(DFF):
        if found.name == name:
            points, places = tables.search_points(kind, GRID)
            table = tables.search_table(DFF, SETTING, NETLIST, GRID, found, points)
            table.meta |= {"places": places, "kind": kind}
            return table
    raise AssertionError(f"no search {name}")


# ---- bisections

def test_search_reads_the_printed_results():
    assert read(search("width_high_1"), recorded("width_high_1")) == pytest.approx([0.0756835, 0.146495, 0.275245])


@pytest.mark.parametrize("outcome", ["1", "0"], ids=["every_try_passes", "every_try_fails"])
def test_search_bracket_without_crossing_fails(outcome):
    text = re.sub(r"^(@try 0 \S+) [01]$", rf"\g<1> {outcome}", recorded("width_high_1"), flags=re.MULTILINE)
    with pytest.raises(sim.CharError, match="holds no crossing"):
        read(search("width_high_1"), text)


def test_search_pass_below_a_fail_fails():
    text = edit(recorded("width_high_1"), "@try 0 1.575E-10 ", "@try 0 1.575E-10 0")
    with pytest.raises(sim.CharError, match="fails later"):
        read(search("width_high_1"), text)


@pytest.mark.parametrize("line", ["@res 0 7.68359E-11", "@res 0 7.57035E-11", None],
                         ids=["a_later_pass", "20_fs_off", "no_result"])
def test_search_printed_result_other_than_least_pass_fails(line):
    text = edit(recorded("width_high_1"), "@res 0 ", line)
    with pytest.raises(sim.CharError, match="not the least pass"):
        read(search("width_high_1"), text)


@pytest.mark.parametrize("tries", [2, 1])
def test_search_point_needs_two_tries(tries):
    # point 2 has five tries, and its least pass at 2.75245E-10 stays
    text = recorded("width_high_1")
    for time in ["3.26495E-10", "2.23995E-10", "2.4962E-10", "2.62433E-10"][:5 - tries]:
        text = edit(text, f"@try 2 {time} ")
    if tries == 2:
        assert read(search("width_high_1"), text)[2] == pytest.approx(0.275245)
    else:
        with pytest.raises(sim.CharError, match="point 2 has 1 tries"):
            read(search("width_high_1"), text)


@pytest.mark.parametrize("outcome", ["2", "0.5", "-1", "yes", ""])
def test_search_try_outcome_other_than_0_or_1_fails(outcome):
    # a failing try, so that no other check sees the edit
    text = edit(recorded("width_high_1"), "@try 0 4.6875E-11 ", f"@try 0 4.6875E-11 {outcome}")
    with pytest.raises(sim.CharError):
        read(search("width_high_1"), text)


@pytest.mark.parametrize("tries", [[(3e-11, True), (2e-11, True), (1e-11, False)],
                                   [(2e-11, True), (3e-11, True), (1e-11, False)]])
def test_least_passing_takes_the_least_pass(tries):
    assert tables.least_passing(tries, "case") == 2e-11


def test_least_passing_pass_below_a_fail_fails():
    with pytest.raises(sim.CharError, match="fails later"):
        tables.least_passing([(1e-11, False), (2e-11, True), (3e-11, False), (4e-11, True)], "case")


def test_search_reads_a_moved_bracket():
    # point 2 passed at every try of its first bracket, down to 55.2 ps, and found 50.5 ps below it
    assert read(search("width_low_0"), recorded("width_low_0_shifted")) == pytest.approx(
        [0.0595509, 0.0801759, 0.0504719])


def test_search_moved_bracket_with_a_pass_below_a_fail_fails():
    text = edit(recorded("width_low_0_shifted"), "@try 2 3.0088E-11 ", "@try 2 3.0088E-11 1")
    with pytest.raises(sim.CharError, match="fails later"):
        read(search("width_low_0"), text)


def test_least_passing_at_the_floor_gives_the_floor():
    assert tables.least_passing([(3e-11, True), (5e-12, True)], "case", 5e-12) == 5e-12


@pytest.mark.parametrize("tries, floor", [([(3e-11, True), (5.01e-12, True)], 5e-12),
                                          ([(3e-11, True), (5e-12, True)], None),
                                          ([(3e-11, False), (5e-12, False)], 5e-12)],
                         ids=["just_above_the_floor", "no_floor", "every_try_fails"])
def test_least_passing_without_a_crossing_fails(tries, floor):
    with pytest.raises(sim.CharError, match="holds no crossing"):
        tables.least_passing(tries, "case", floor)


def test_least_passing_pass_at_the_floor_below_a_fail_fails():
    with pytest.raises(sim.CharError, match="fails later"):
        tables.least_passing([(5e-12, True), (1e-11, False), (2e-11, True)], "case", 5e-12)


# ---- a divider, which has no D

def divider_searches():
    return {found.name: found for found, _ in tables.searches(DIV)}


def test_divider_has_no_setup_or_hold():
    names = set(divider_searches())
    assert not {name for name in names if name.startswith(("setup", "hold"))}
    assert {"recovery", "removal", "width_high_0", "width_high_1", "width_low_0", "width_low_1"} <= names


@pytest.mark.parametrize("pulse", ["width_high", "width_low"])
def test_divider_stores_1_with_the_preset_released_after_the_first_edge(pulse):
    searches = divider_searches()
    assert searches[f"{pulse}_0"].sources["PRE_B"] == tables.pwl(0, [(tables.RELEASE, 1, "sfast")])
    assert searches[f"{pulse}_1"].sources["PRE_B"] == tables.pwl(0, [(tables.SIDE, 1, "sfast")])
    assert tables.RELEASE < tables.FIRST < tables.SIDE < tables.EDGE


def test_flip_flop_pulses_release_the_preset_first():
    for found, _ in tables.searches(DFF):
        if found.name.startswith(("width_high", "width_low")):
            assert found.sources["PRE_B"] == tables.pwl(0, [(tables.RELEASE, 1, "sfast")])


def test_divider_clock_toggles_only_under_the_preset():
    assert tables.pin_states(DIV, "CLK") == [{"pk": 0}]
    assert tables.pin_states(DIV, "PRE_B") == [{"ck": 0}, {"ck": 1}]
    assert len(tables.pin_states(DFF, "CLK")) == 4


def test_divider_preset_pin_table_holds_the_clock_still():
    table = tables.pin_table(DIV, SETTING, NETLIST, GRID, "PRE_B")
    clock = next(line for line in table.deck.splitlines() if line.startswith("vclk "))
    assert clock == "vclk clk 0 " + tables.pwl("ck", [])
    assert "vd " not in table.deck


def test_divider_leakage_states_are_clock_and_preset():
    assert [tables.when(DIV, state) for state in tables.leakage_states(DIV)] == [
        "!CLK&!PRE_B", "!CLK&PRE_B", "CLK&!PRE_B", "CLK&PRE_B"]


# ---- marks and figures

@pytest.mark.parametrize("text", ["1.2.3E-09", "nan", "inf", "-inf", "1e400", "", "5.1E-09x", "0x10", "1,5"])
def test_garbled_figure_fails(text):
    with pytest.raises(sim.CharError):
        sim.number(text)


@pytest.mark.parametrize("text, value", [("5.08868E-09", 5.08868e-9), ("-3.61625E-18", -3.61625e-18),
                                         (".5", 0.5), ("1.", 1.0), ("+0", 0.0)])
def test_figure_reads(text, value):
    assert sim.number(text) == value


POINT = "@point 0 0 1.09104E-09 1.11028E-09 1.13581E-09 5.13589E-09 5.12182E-09 5.10906E-09 1.2 6.90277E-08"


# the last is what ngspice echoes when b50 failed to measure
@pytest.mark.parametrize("line", [POINT.replace("5.12182E-09", "1.2.3E-09"), POINT.replace("5.12182E-09", "nan"),
                                  POINT.rsplit(" ", 1)[0], POINT.replace("5.12182E-09", "")],
                         ids=["two_points", "nan", "short", "failed_measure"])
def test_delay_point_that_does_not_parse_fails(line):
    table = tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q")
    with pytest.raises(sim.CharError):
        read(table, edit(recorded("delay_clk_q"), "@point 0 0 ", line))


def test_delay_point_with_garbled_index_fails():
    table = tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q")
    with pytest.raises(sim.CharError):
        read(table, edit(recorded("delay_clk_q"), "@point 0 0 ", POINT.replace("@point 0 0", "@point 0 O")))


ERRORS = ["Error: measure  t50  when(WHEN) : out of interval",
          " meas tran t50 when v(q)=0.6 fall=1 from=4.98333e-09 failed!",
          "Error: &t50: no such variable.",
          "doAnalyses: TRAN:  Timestep too small; time = 5.0012e-09, timestep = 1.25e-20: cause unrecorded."]


@pytest.mark.parametrize("line", ERRORS)
@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_ngspice_error_anywhere_fails(line, where):
    lines = recorded("delay_clk_q").splitlines()
    lines.insert({"first": 0, "middle": len(lines) // 2, "last": len(lines)}[where], line)
    with pytest.raises(sim.CharError, match="ngspice"):
        sim.marks("\n".join(lines))


@pytest.mark.parametrize("text", ["", recorded("delay_clk_q").split("@point")[0]], ids=["empty", "no_marks"])
def test_log_without_results_fails(text):
    with pytest.raises(sim.CharError, match="printed no result"):
        sim.marks(text)


# ---- delays from the clock

def test_delay_table_reads():
    result = read(tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q"), recorded("delay_clk_q"))
    assert sorted(result) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for values in result.values():
        assert len(values) == 5 and all(len(line) == 5 and None not in line for line in values)
    assert result["cell_rise"][0][0] == pytest.approx(1.11028 - 1)
    assert result["rise_transition"][0][0] == pytest.approx(1.13581 - 1.09104)
    assert result["cell_fall"][0][0] == pytest.approx(5.12182 - 5)
    assert result["fall_transition"][0][0] == pytest.approx(5.13589 - 5.10906)


@pytest.mark.parametrize("prefix", ["@point 4 4 ", "@point 2 3 "])
def test_delay_missing_point_fails(prefix):
    with pytest.raises(sim.CharError, match="no result at points"):
        read(tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q"), edit(recorded("delay_clk_q"), prefix))


# figures of point 0 0: a20 a50 a80 (Q rises after 1 ns), b20 b50 b80 (Q falls after 5 ns), Q after each
@pytest.mark.parametrize("place, figure, delay", [
    (1, "1E-09", None), (1, "9.9999E-10", None), (1, "1.00001E-09", 1e-5),
    (4, "5E-09", None), (4, "4.99999E-09", None), (4, "5.00001E-09", 1e-5),
    (2, "1.09104E-09", None),
], ids=["rise_at_zero", "rise_below_zero", "rise_above_zero", "fall_at_zero", "fall_below_zero",
        "fall_above_zero", "rise_slew_zero"])
def test_delay_just_past_zero(place, figure, delay):
    words = POINT.split()
    words[3 + place] = figure
    text = edit(recorded("delay_clk_q"), "@point 0 0 ", " ".join(words))
    table = tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q")
    if delay is None:
        with pytest.raises(sim.CharError, match="has a delay of"):
            read(table, text)
    else:
        assert read(table, text)["cell_rise" if place == 1 else "cell_fall"][0][0] == pytest.approx(delay)


# vdd is 1.2 V at typ, so Q must stand above 1.08 V after its rise and below 0.12 V after its fall
@pytest.mark.parametrize("place, figure, works", [
    (6, "1.0801", True), (6, "1.0799", False), (7, "0.1199", True), (7, "0.1201", False),
], ids=["risen_just_past_90", "risen_short_of_90", "fallen_just_past_10", "fallen_short_of_10"])
def test_delay_output_must_hold_its_new_level(place, figure, works):
    words = POINT.split()
    words[3 + place] = figure
    text = edit(recorded("delay_clk_q"), "@point 0 0 ", " ".join(words))
    table = tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q")
    if works:
        read(table, text)
    else:
        with pytest.raises(sim.CharError, match="does not work there"):
            read(table, text)


def test_delay_of_q_n_holds_the_other_way():
    # Q_N falls first and rises at 5 ns: the Q figures of the recorded case read as a failure there
    table = tables.delay_table(DFF, SETTING, NETLIST, GRID, "Q_N")
    with pytest.raises(sim.CharError, match="leaves Q_N at 1.2 V after its fall"):
        read(table, recorded("delay_clk_q"))


def test_divider_at_hot_with_a_slow_clock_does_not_work():
    table = tables.delay_table(DIV, sim.corner("hot"), NETLIST, GRID, "Q")
    with pytest.raises(sim.CharError, match="point 4 4 leaves Q at 1.18 V after its rise"):
        read(table, recorded("delay_clk_q_div2_hot"))


def test_divider_grid_stops_short_of_the_failing_slew():
    grid = charmain.grid_of("lo_tspc_div2_1")
    assert max(grid.slews) <= 0.2 and max(grid.constraint_slews) <= max(grid.slews)
    assert charmain.grid_of("lo_tspc_dfsbp_1").slews == charmain.SLEWS


@pytest.mark.parametrize("text", ["slews = [0.02, 0.05, 0.1, 0.2]", "slews = [0.02, 0.05, 0.2, 0.1, 0.3]",
                                  "slews = [0.0, 0.05, 0.1, 0.15, 0.2]", "slews = [0.02, 0.05, 0.1, 0.1, 0.2]",
                                  'slews = ["a", 0.05, 0.1, 0.15, 0.2]',
                                  "slews = [0.02, 0.05, 0.1, 0.15, 0.2]\nconstraint_slews = [0.02, 0.1, 0.3]"],
                         ids=["four", "not_rising", "zero", "twice", "text", "constraint_past_slews"])
def test_bad_cell_grid_fails(text, tmp_path, monkeypatch):
    cell = tmp_path / "cells" / "lo_case"
    cell.mkdir(parents=True)
    (cell / "char.toml").write_text('clock = "CLK"\npreset = "PRE_B"\noutputs = ["Q", "Q_N"]\n' + text + "\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.CharError, match="char.toml"):
        charmain.grid_of("lo_case")


# ---- delays from the preset

# the preset case is trimmed to two slews and two loads
CORNER_GRID = tables.Grid(GRID.slews[:2], GRID.loads[:2], GRID.constraint_slews)


def preset():
    return tables.preset_table(DFF, SETTING, NETLIST, GRID, "Q")


def test_preset_table_reads():
    result = read(preset(), recorded("delay_pre_b_q"), CORNER_GRID)
    assert sorted(result) == ["cell_fall", "fall_transition", "state"]
    for values in result.values():
        assert len(values) == 2 and all(len(line) == 2 and None not in line for line in values)
    # CLK=1 D=0 is the slowest of the four side states at slew 0, load 0
    assert result["cell_fall"][0][0] == pytest.approx(5.088 - 5)
    assert result["fall_transition"][0][0] == pytest.approx(5.10087 - 5.07455)
    assert result["state"][0][0] == "CLK=1 D=0"


def test_preset_missing_state_fails():
    with pytest.raises(sim.CharError, match="has 3 of 4 side states"):
        read(preset(), edit(recorded("delay_pre_b_q"), "@point 1 1 3 "), CORNER_GRID)


@pytest.mark.parametrize("t50, passes", [("5E-09", False), ("4.99999E-09", False), ("5.00001E-09", True)],
                         ids=["at_zero", "below_zero", "above_zero"])
def test_preset_delay_just_past_zero(t50, passes):
    text = edit(recorded("delay_pre_b_q"), "@point 0 0 0 ", f"@point 0 0 0 5.08868E-09 {t50} 5.06219E-09")
    if passes:
        assert read(preset(), text, CORNER_GRID)["cell_fall"][0][0] == pytest.approx(5.088 - 5)
    else:
        with pytest.raises(sim.CharError, match="has a delay of"):
            read(preset(), text, CORNER_GRID)


# t20 t50 t80 of a falling Q: the slower state has the smaller slew
SLOW = "5.23E-09 5.2E-09 5.17E-09"
FAST = "5.25E-09 5.15E-09 5.05E-09"


@pytest.mark.parametrize("first, second, state", [(SLOW, FAST, "CLK=0 D=0"), (FAST, SLOW, "CLK=0 D=1")])
def test_preset_picks_the_slowest_state(first, second, state):
    text = edit(recorded("delay_pre_b_q"), "@point 1 1 0 ", f"@point 1 1 0 {first}")
    text = edit(text, "@point 1 1 1 ", f"@point 1 1 1 {second}")
    result = read(preset(), text, CORNER_GRID)
    assert result["cell_fall"][1][1] == pytest.approx(0.2)
    assert result["fall_transition"][1][1] == pytest.approx(0.06)
    assert result["state"][1][1] == state


@pytest.mark.parametrize("found, key", [({0: (0.1, 0.3), 1: (0.2, 0.1)}, 1), ({0: (0.2, 0.1), 1: (0.1, 0.3)}, 0)])
def test_slowest_is_the_largest_delay(found, key):
    assert tables.slowest(found) == key


@pytest.mark.parametrize("first, second", [([1, 5, 2], [3, 4, 2]), ([3, 4, 2], [1, 5, 2])])
def test_worst_is_the_largest_of_each_place(first, second):
    assert liberty.worst(first, second) == [3, 5, 2]


def test_worst_of_unequal_tables_fails():
    with pytest.raises((sim.CharError, ValueError)):
        liberty.worst([1, 5, 2], [3, 4])


# ---- input pins, leakage and settled states

def pin():
    return tables.pin_table(DFF, SETTING, NETLIST, GRID, "CLK")


def test_pin_table_reads():
    result = read(pin(), recorded("pin_clk"))
    assert len(result["rise_power"]) == len(result["fall_power"]) == 5
    assert 0 < result["rise_capacitance"] < 0.1 and 0 < result["fall_capacitance"] < 0.1


def test_pin_capacitance_is_charge_over_vdd():
    text = "\n".join(line for line in recorded("pin_clk").splitlines() if not re.match(r"@point [1-4] ", line))
    result = read(pin(), text, tables.Grid(GRID.slews[:1], GRID.loads, GRID.constraint_slews))
    # ca and cb (C) of the four states at slew 0, over 1.2 V, in pF
    assert result["rise_capacitance"] == pytest.approx((4.74153 + 4.4238 + 4.7724 + 4.73376) / 4 / 1.2 * 1e-3)
    assert result["fall_capacitance"] == pytest.approx((4.55718 + 4.39923 + 4.56376 + 4.51607) / 4 / 1.2 * 1e-3)


def test_pin_missing_state_fails():
    with pytest.raises(sim.CharError, match="slew 2 has 3 of 4 states"):
        read(pin(), edit(recorded("pin_clk"), "@point 2 3 "))


def test_pin_state_out_of_range_fails():
    text = recorded("pin_clk")
    line = next(line for line in text.splitlines() if line.startswith("@point 2 3 "))
    with pytest.raises(sim.CharError):
        read(pin(), edit(text, "@point 2 3 ", line.replace("@point 2 3 ", "@point 2 4 ")))


def settle():
    return tables.settle_table(DFF, SETTING, NETLIST, GRID, NETS)


def test_settle_reads():
    result = read(settle(), recorded("leakage_settle"))
    assert len(result) == 8 and all(len(nets) == 9 for nets in result)
    assert result[0]["xdut.n1"] == pytest.approx(0.0457921)
    assert result[0]["q"] == pytest.approx(7.51225e-8) and result[0]["q_n"] == pytest.approx(1.2)


@pytest.mark.parametrize("line", [None, "@state 3 2.30726E-07 1.2 1.2203 1.23021E-07 0.354987 0.828552 1.2 1.2"],
                         ids=["missing_state", "missing_net"])
def test_settle_missing_state_or_net_fails(line):
    with pytest.raises(sim.CharError):
        read(settle(), edit(recorded("leakage_settle"), "@state 3 ", line))


def leakage():
    return tables.leakage_table(DFF, SETTING, NETLIST, read(settle(), recorded("leakage_settle")))


def test_leakage_reads():
    result = read(leakage(), recorded("leakage"))
    assert list(result) == [tables.when(DFF, state) for state in tables.leakage_states(DFF)]
    assert result["!CLK&!D&!PRE_B"] == pytest.approx(178.348)
    assert result["CLK&D&PRE_B"] == pytest.approx(1444.48)


@pytest.mark.parametrize("line", [None, "@leak 5 2.07739E-10 2.07739E-10", "@leak 5 2.0.7739E-10"],
                         ids=["missing", "two_figures", "garbled"])
def test_leakage_missing_or_garbled_state_fails(line):
    with pytest.raises(sim.CharError):
        read(leakage(), edit(recorded("leakage"), "@leak 5 ", line))


# ---- constraint tables

def constraint_places():
    places = tables.search_points("constraint", GRID)[1]
    assert places == [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]
    return places


def test_placed_honours_the_snake_order():
    places = constraint_places()
    values = [10 * i + j for i, j in places]
    expected = [[0, 1, 2], [10, 11, 12], [20, 21, 22]]
    assert liberty.placed(values, places, (3, 3)) == expected
    # as read back from the results file
    assert liberty.placed(values, [list(place) for place in places], (3, 3)) == expected


def test_placed_hole_fails():
    places = constraint_places()
    twice = places[:-1] + [places[0]]
    with pytest.raises(sim.CharError, match="hole"):
        liberty.placed([10 * i + j for i, j in twice], twice, (3, 3))
    with pytest.raises(sim.CharError, match="results for"):
        liberty.placed([10 * i + j for i, j in places][:-1], places, (3, 3))


def test_placed_extra_value_fails():
    places = constraint_places()
    with pytest.raises(sim.CharError):
        liberty.placed([10 * i + j for i, j in places] + [99], places, (3, 3))


# ---- the Liberty writer, read back by OpenSTA and Yosys

def cells_in(path):
    return len(re.findall(r"^\s*cell \(", path.read_text(), re.MULTILINE))


def opensta(path, folder):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr, f"cells {cells_in(path)}"


def yosys(path, folder):
    assert shutil.which("yosys"), "yosys is not on PATH"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr, f"Imported {cells_in(path)} cell types"


READERS = {"opensta": opensta, "yosys": yosys}


def written(folder):
    """The library of the recorded run, written by char.liberty."""
    assert RESULTS.is_file(), f"{RESULTS.relative_to(ROOT)} is missing; run make char first"
    data = json.loads(RESULTS.read_text())
    assert data["complete"] and data["setting"] == SETTING
    stale = [found.name for found, _ in tables.searches(DFF) if found.name not in data["results"]]
    assert not stale, f"{RESULTS.relative_to(ROOT)} has no {', '.join(stale)}; run make char again"
    lines = liberty.header("typ", SETTING, "tests/test_char.py") + liberty.cell_group(data) + ["}"]
    path = folder / "written.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("which", ["committed", "written"])
def test_library_reads_cleanly(reader, which, tmp_path):
    path = LIBRARY if which == "committed" else written(tmp_path)
    code, output, loaded = READERS[reader](path, tmp_path)
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output and "ERROR" not in output, output
    assert loaded in output and cells_in(path) > 0, output


@pytest.mark.parametrize("reader", READERS)
def test_truncated_library_fails(reader, tmp_path):
    lines = LIBRARY.read_text().splitlines(keepends=True)
    path = tmp_path / "truncated.lib"
    path.write_text("".join(lines[:len(lines) // 2]))
    code, output, _ = READERS[reader](path, tmp_path)
    assert code != 0, output


# ---- cell area

def test_lef_area_is_the_size():
    lef = (ROOT / "cells" / CELL / f"{CELL}.lef").read_text()
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef, re.MULTILINE).groups()
    assert liberty.lef_area(CELL) == pytest.approx(float(width) * float(height))


def test_lef_without_size_fails(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / "lo_case_no_size"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "no_size.lef", folder / "lo_case_no_size.lef")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.CharError, match="no SIZE"):
        liberty.lef_area("lo_case_no_size")


# ---- every dynamic cell is kept from synthesis

def dont_use(text, name):
    """Whether each cell group of Liberty text says dont_use : true, by cell name."""
    cells = specify.parse_liberty(text, name).children("cell")
    assert cells
    return {cell.name(): cell.attributes.get("dont_use") == "true" for cell in cells}


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_every_cell_is_dont_use(path):
    kept = dont_use(path.read_text(), path.name)
    assert all(kept.values()), kept


def test_cell_without_dont_use_is_seen():
    text = LIBRARY.read_text().replace("dont_use : true;", "", 1)
    assert not all(dont_use(text, LIBRARY.name).values())
