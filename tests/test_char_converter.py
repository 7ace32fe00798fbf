import re
import tomllib
from pathlib import Path

import pytest

from char import converter, liberty, sim, specify, tables

ROOT = Path(__file__).resolve().parent.parent
CELL = "lo_case_conv"
PORTS = "INP INN VBN Y VDD VSS"
DESCRIPTION = {"kind": "converter", "pair": ["INP", "INN"], "output": "Y"}
LEVELS = '{INP = ["vdd - 0.3", "vdd - 0.1"], INN = ["vdd - 0.3", "vdd - 0.1"]}'
FIXTURE = '"""\nIREF 0 VBN 50u\n\nXMBIAS VBN VBN 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=6 m=1\n"""'
SETTING = {"process": "tt", "vdd": 1.2, "temp": 25}
GRID = tables.Grid([0.02, 0.1], [0.001, 0.01], [0.02, 0.1])
FIELDS = ["a20", "a50", "a80", "b20", "b50", "b80", "va", "vb", "qa", "qb", "sa", "sb", "c0a", "c0b", "c1a", "c1b"]


def entry_text(name=CELL, levels=LEVELS, fixture=FIXTURE):
    return f'[[cell]]\nname = "{name}"\nports = "{PORTS}"\nlevels = {levels}\nfixture = {fixture}\n'


def config(tmp_path, text):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    return path


def netlist(tmp_path, ports=PORTS):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f"* case netlist\n.subckt {CELL} {ports}\n.ends\n")
    return path


def make_cell(tmp_path, levels=LEVELS, description=DESCRIPTION, ports=PORTS):
    return converter.cell_of(CELL, netlist(tmp_path, ports), description,
                             config=config(tmp_path, entry_text(levels=levels)))


@pytest.fixture
def cell(tmp_path):
    return make_cell(tmp_path)


@pytest.fixture
def delay(tmp_path, cell, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return converter.delay_table(cell, SETTING, tmp_path / f"{CELL}.spice", GRID)


@pytest.fixture
def leakage(tmp_path, cell, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return converter.leakage_table(cell, SETTING, tmp_path / f"{CELL}.spice", GRID)


# ---- levels

@pytest.mark.parametrize("text, volts", [("vdd - 0.3", 0.9), ("vdd*0.5", 0.6), ("vdd / 2", 0.6), ("-0.1", -0.1),
                                         ("(vdd - 0.2) - 0.1", 0.9), ("0.9", 0.9), (0.9, 0.9), (1, 1.0)],
                         ids=repr)
def test_level(text, volts):
    assert converter.level(text, 1.2) == pytest.approx(volts)


def test_level_follows_vdd():
    assert converter.level("vdd - 0.3", 1.08) == pytest.approx(0.78)


@pytest.mark.parametrize("text", ["vdd -", "os.system(1)", "x + 1", "vdd ** 2", "'0.9'", "", "vdd - 0.3; 1",
                                  ["vdd - 0.3"], None, True], ids=repr)
def test_garbled_level_fails(text):
    with pytest.raises(sim.CharError, match="level"):
        converter.level(text, 1.2)


# ---- the cell's entry

def test_cell_of_reads_the_entry(cell):
    assert cell.ports == PORTS.split()
    assert cell.pair == ["INP", "INN"] and cell.output == "Y"
    assert cell.levels == ["vdd - 0.3", "vdd - 0.1"]
    assert cell.fixture == ["IREF 0 VBN 50u", "XMBIAS VBN VBN 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=6 m=1"]
    assert cell.bias == ["VBN"]
    assert converter.swing(cell, SETTING) == pytest.approx((0.9, 1.1))


def test_committed_converter_entry():
    description = tomllib.loads((ROOT / "cells" / "lo_cml2cmos_1" / "char.toml").read_text())
    found = converter.cell_of("lo_cml2cmos_1", ROOT / "cells" / "lo_cml2cmos_1" / "lo_cml2cmos_1.cdl", description)
    assert found.bias == ["VBN"] and found.pair == ["INP", "INN"] and found.output == "Y"
    assert converter.swing(found, SETTING) == pytest.approx((0.9, 1.1))


def test_cell_without_fixture(tmp_path):
    path = config(tmp_path, f'[[cell]]\nname = "{CELL}"\nlevels = {LEVELS}\n')
    assert converter.cell_of(CELL, netlist(tmp_path), DESCRIPTION, config=path).fixture == []


@pytest.mark.parametrize("levels", ['{INP = ["vdd - 0.3", "vdd - 0.1"], INN = ["vdd - 0.3", "vdd - 0.15"]}',
                                    '{INP = ["vdd - 0.3", "vdd - 0.15"], INN = ["vdd - 0.3", "vdd - 0.1"]}',
                                    '{INP = ["vdd - 0.3", "vdd - 0.1"]}', '{INN = ["vdd - 0.3", "vdd - 0.1"]}'],
                         ids=["inn_other", "inp_other", "no_inn", "no_inp"])
def test_unequal_levels_fail(tmp_path, levels):
    with pytest.raises(sim.CharError, match="the same levels for INP and INN"):
        make_cell(tmp_path, levels=levels)


@pytest.mark.parametrize("levels", ['{INP = ["0.9"], INN = ["0.9"]}', '{INP = [0.9, 1.0, 1.1], INN = [0.9, 1.0, 1.1]}',
                                    '{INP = "1.1", INN = "1.1"}'], ids=["one", "three", "string"])
def test_levels_not_a_pair_fail(tmp_path, levels):
    with pytest.raises(sim.CharError, match="not \\[low, high\\]"):
        make_cell(tmp_path, levels=levels)


def test_missing_entry_fails(tmp_path):
    path = config(tmp_path, entry_text(name="lo_case_other"))
    with pytest.raises(sim.CharError, match=f"0 \\[\\[cell\\]\\] entries named {CELL}"):
        converter.cell_of(CELL, netlist(tmp_path), DESCRIPTION, config=path)


def test_two_entries_fail(tmp_path):
    path = config(tmp_path, entry_text() + entry_text())
    with pytest.raises(sim.CharError, match=f"2 \\[\\[cell\\]\\] entries named {CELL}"):
        converter.entry(CELL, config=path)


@pytest.mark.parametrize("low, high", [("1.0", "1.0"), ("vdd - 0.1", "vdd - 0.3"), ("1.0001", "1.0")],
                         ids=["equal", "falling", "just_falling"])
def test_levels_that_do_not_rise_fail(tmp_path, low, high):
    levels = f'{{INP = ["{low}", "{high}"], INN = ["{low}", "{high}"]}}'
    found = make_cell(tmp_path, levels=levels)
    with pytest.raises(sim.CharError, match="do not rise"):
        converter.swing(found, SETTING)


def test_levels_just_rising_pass(tmp_path):
    found = make_cell(tmp_path, levels='{INP = ["0.999", "1.0"], INN = ["0.999", "1.0"]}')
    assert converter.swing(found, SETTING) == pytest.approx((0.999, 1.0))


def test_garbled_level_in_the_entry_fails_at_swing(tmp_path):
    found = make_cell(tmp_path, levels='{INP = ["vdd -", "vdd"], INN = ["vdd -", "vdd"]}')
    with pytest.raises(sim.CharError, match="does not parse"):
        converter.swing(found, SETTING)


@pytest.mark.parametrize("description", [{"kind": "converter", "output": "Y"},
                                         {"kind": "converter", "pair": ["INP"], "output": "Y"},
                                         {"kind": "converter", "pair": "INP INN", "output": "Y"},
                                         {"kind": "converter", "pair": ["INP", "INN"]},
                                         {"kind": "converter", "pair": ["INP", "INN"], "output": ["Y"]}],
                         ids=["no_pair", "one_pin", "pair_as_text", "no_output", "output_as_list"])
def test_description_without_pair_or_output_fails(tmp_path, description):
    with pytest.raises(sim.CharError, match="pair = \\[INP, INN\\] and one output"):
        make_cell(tmp_path, description=description)


@pytest.mark.parametrize("ports", ["INP INN VBN VDD VSS", "INP VBN Y VDD VSS"], ids=["no_output", "no_inn"])
def test_netlist_lacking_a_pin_fails(tmp_path, ports):
    with pytest.raises(sim.CharError, match="lack"):
        make_cell(tmp_path, ports=ports)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt lo_case_other INP INN VBN Y VDD VSS\n.ends\n")
    with pytest.raises(sim.CharError, match=f"no subcircuit {CELL}"):
        converter.cell_of(CELL, path, DESCRIPTION, config=config(tmp_path, entry_text()))


# ---- sources of the pair

def test_pair_sources_text(cell):
    sources = converter.pair_sources(cell, SETTING, [(1e-9, "rise", "tin"), (3e-9, "fall", "tin")])
    assert sources == [
        ("INP", "pwl(0 0.9 {1e-09-(tin)/1.2} 0.9 {1e-09+(tin)/1.2} 1.1 {3e-09-(tin)/1.2} 1.1 {3e-09+(tin)/1.2} 0.9)"),
        ("INN", "pwl(0 1.1 {1e-09-(tin)/1.2} 1.1 {1e-09+(tin)/1.2} 0.9 {3e-09-(tin)/1.2} 0.9 {3e-09+(tin)/1.2} 1.1)"),
    ]


def waveform(text, slew):
    """(time, volts) corners of a pwl text, with tin set to slew seconds."""
    words = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    points = []
    for time, volts in zip(words[::2], words[1::2]):
        ramp = re.fullmatch(r"\{(\S+)([-+])\(tin\)/1\.2\}", time)
        if ramp:
            sign = 1 if ramp.group(2) == "+" else -1
            time = float(ramp.group(1)) + sign * slew / 1.2
        points.append((float(time), float(volts)))
    return points


def at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("slew", [20e-12, 400e-12])
def test_pair_crosses_at_the_events_with_the_slew(cell, slew):
    (_, inp), (_, inn) = converter.pair_sources(cell, SETTING, [(1e-9, "rise", "tin"), (3e-9, "fall", "tin")])
    inp, inn = waveform(inp, slew), waveform(inn, slew)
    assert at(inp, 0) == pytest.approx(0.9) and at(inn, 0) == pytest.approx(1.1)
    for event in (1e-9, 3e-9):
        assert at(inp, event) == pytest.approx(1.0) and at(inn, event) == pytest.approx(1.0)

    # 20 to 80% of the swing, 0.94 V to 1.06 V, takes the slew on both edges
    for start, sense in ((1e-9, 1), (3e-9, -1)):
        low, high = start - slew, start + slew
        times = [t / 1e4 * (high - low) + low for t in range(10001)]
        rising = [t for t in times if sense * (at(inp, t) - 1.0) >= -0.06 + 1e-9]
        settled = [t for t in times if sense * (at(inp, t) - 1.0) >= 0.06 - 1e-9]
        assert settled[0] - rising[0] == pytest.approx(slew, rel=1e-3)


def test_delay_deck(delay, tmp_path):
    deck = delay.deck
    assert deck.startswith(f"* {CELL} delay_inp_y at tt, 1.2 V, 25 C\n")
    assert "set num_threads=1" in deck
    assert ".param tin=2e-11 cl=1e-15\n" in deck
    assert "IREF 0 VBN 50u\nXMBIAS VBN VBN 0 0 sg13_lv_nmos" in deck
    assert f"xdut inp inn vbn y vdd vss {CELL}\ncy y 0 {{cl}}\n" in deck
    assert deck.count("alterparam tin = ") == 4 and deck.count('echo "@point ') == 4
    assert "alterparam tin = 1e-10\nalterparam cl = 1e-14\n" in deck


def test_energy_windows(delay):
    # the first window ends 20 ps before the slowest ramp of the second event starts
    assert delay.meta["spans"][0] == pytest.approx((1.9133333e-9, 1.6166667e-9))
    assert delay.meta["spans"][1] == pytest.approx((1.98e-9, 1.6833333e-9))
    assert delay.meta["swing"] == pytest.approx(0.2)


# ---- delays, slews, energy and pin capacitance

def figures(i, j):
    """The 16 figures that grid point i, j prints, in seconds, volts, coulombs and amperes."""
    rise, rise_slew = 40 + 10 * i + 20 * j, 30 + 5 * i + 25 * j
    fall, fall_slew = 35 + 12 * i + 18 * j, 28 + 6 * i + 22 * j
    a50, b50 = 1e-9 + rise * 1e-12, 3e-9 + fall * 1e-12
    found = {"a20": a50 - rise_slew * 0.5e-12, "a50": a50, "a80": a50 + rise_slew * 0.5e-12,
             "b20": b50 + fall_slew * 0.5e-12, "b50": b50, "b80": b50 - fall_slew * 0.5e-12,
             "va": 1.19, "vb": 0.01,
             "qa": -(300 + 50 * i + 100 * j) * 1e-15, "qb": -(250 + 40 * i + 30 * j) * 1e-15,
             "sa": -100e-6, "sb": -120e-6}
    if j == 0:
        found |= [{"c0a": -2.0e-15, "c0b": 2.4e-15, "c1a": 3.0e-15, "c1b": -2.6e-15},
                  {"c0a": -2.2e-15, "c0b": 2.2e-15, "c1a": 3.4e-15, "c1b": -3.0e-15}][i]
    else:
        found |= {"c0a": -9e-15, "c0b": 9e-15, "c1a": 9e-15, "c1b": -9e-15}
    return found


def point_line(i, j, changes=None):
    values = figures(i, j) | (changes or {})
    words = [value if isinstance(value, str) else f"{value:.6e}" for value in (values[name] for name in FIELDS)
             if value is not None]
    return f"@point {i} {j} " + " ".join(words)


def delay_log(changed=None, dropped=None, extra=()):
    changed = changed or {}
    lines = ["Circuit: * lo_case_conv delay_inp_y at tt, 1.2 V, 25 C", "Doing analysis at TEMP = 25.000000"]
    for i in range(2):
        for j in range(2):
            lines.append(f"a50                 =  {figures(i, j)['a50']:.5e}")
            if (i, j) != dropped:
                lines.append(point_line(i, j, changed.get((i, j))))
    lines += list(extra)
    return "\n".join(lines) + "\n"


def read_delay(table, log):
    return table.read(log, table, GRID)


def flat(rows):
    return [value for row in rows for value in row]


def test_delays_and_slews(delay):
    result = read_delay(delay, delay_log())
    assert flat(result["cell_rise"]) == pytest.approx([0.040, 0.060, 0.050, 0.070])
    assert flat(result["cell_fall"]) == pytest.approx([0.035, 0.053, 0.047, 0.065])
    assert flat(result["rise_transition"]) == pytest.approx([0.030, 0.055, 0.035, 0.060])
    assert flat(result["fall_transition"]) == pytest.approx([0.028, 0.050, 0.034, 0.056])


def test_energy_by_hand(delay):
    # rise at 0, 0: 1.2 * (300 fC - 100 uA * 1.91333 ns) - 1 fF * 1.44 = 128.96 fJ
    # fall at 1, 1: 1.2 * (320 fC - 120 uA * 1.68333 ns) = 141.6 fJ
    result = read_delay(delay, delay_log())
    assert flat(result["rise_power"]) == pytest.approx([0.12896, 0.236, 0.18096, 0.288])
    assert flat(result["fall_power"]) == pytest.approx([0.0672, 0.1032, 0.1056, 0.1416])


def test_energy_is_negative_when_the_supply_takes_charge_back(delay):
    result = read_delay(delay, delay_log(changed={(0, 0): {"qa": 10e-15, "sa": 0.0, "qb": 5e-15, "sb": 0.0}}))
    assert result["rise_power"][0][0] == pytest.approx(1.2 * -10e-3 - 1.44e-3)
    assert result["fall_power"][0][0] == pytest.approx(1.2 * -5e-3)


def test_pin_capacitance_from_the_first_load(delay):
    # INP: mean of 2.0, 2.4, 2.2, 2.2 fC over 0.2 V; INN: of 3.0, 2.6, 3.4, 3.0 fC
    assert read_delay(delay, delay_log())["capacitance"] == pytest.approx({"INP": 0.011, "INN": 0.015})


@pytest.mark.parametrize("name, value", [("va", 1.081), ("vb", 0.119)])
def test_output_just_inside_its_rail_passes(delay, name, value):
    read_delay(delay, delay_log(changed={(1, 0): {name: value}}))


@pytest.mark.parametrize("name, value, sense", [("va", 1.079, "rise"), ("vb", 0.121, "fall")])
def test_output_short_of_its_rail_fails(delay, name, value, sense):
    with pytest.raises(sim.CharError, match=f"point 1 0 leaves Y at {value:.3g} V after its {sense}"):
        read_delay(delay, delay_log(changed={(1, 0): {name: value}}))


@pytest.mark.parametrize("changes", [{"a50": 1e-9 - 5e-12}, {"a50": 1e-9}, {"b50": 3e-9 - 1e-12},
                                     {"a20": 1.06e-9, "a80": 1.02e-9}, {"b20": 3.02e-9, "b80": 3.06e-9}],
                         ids=["rise_before_edge", "rise_at_edge", "fall_before_edge", "rise_slew", "fall_slew"])
def test_negative_delay_or_slew_fails(delay, changes):
    with pytest.raises(sim.CharError, match="point 0 1 has a delay"):
        read_delay(delay, delay_log(changed={(0, 1): changes}))


def test_a_tenth_of_a_ps_delay_passes(delay):
    result = read_delay(delay, delay_log(changed={(0, 1): {"a20": 0.99e-9, "a50": 1.0001e-9}}))
    assert result["cell_rise"][0][1] == pytest.approx(0.0001)


def test_missing_point_fails(delay):
    with pytest.raises(sim.CharError, match=r"no result at points \[\(1, 1\)\]"):
        read_delay(delay, delay_log(dropped=(1, 1)))


def test_point_printed_twice_fails(delay):
    with pytest.raises(sim.CharError, match="printed twice"):
        read_delay(delay, delay_log(extra=[point_line(0, 1)]))


@pytest.mark.parametrize("i, j", [(2, 0), (0, 2)])
def test_point_off_the_grid_fails(delay, i, j):
    line = re.sub(r"^@point 1 1 ", f"@point {i} {j} ", point_line(1, 1))
    with pytest.raises(sim.CharError, match="off the grid"):
        read_delay(delay, delay_log(extra=[line]))


@pytest.mark.parametrize("changes, count", [({"c1b": None}, 15), ({"c1b": "1e-15 2e-15"}, 17)], ids=["15", "17"])
def test_wrong_count_of_figures_fails(delay, changes, count):
    with pytest.raises(sim.CharError, match=f"printed {count} figures, not 16"):
        read_delay(delay, delay_log(changed={(1, 0): changes}))


@pytest.mark.parametrize("word", ["1.2x", "nan", "inf", "--1", "1.0e-9e3"])
def test_non_number_fails(delay, word):
    with pytest.raises(sim.CharError, match="not a number"):
        read_delay(delay, delay_log(changed={(1, 0): {"qa": word}}))


@pytest.mark.parametrize("line", ["@point x 0 " + "1 " * 16, "@point -1 0 " + "1 " * 16])
def test_garbled_index_fails(delay, line):
    with pytest.raises(sim.CharError, match="not an index"):
        read_delay(delay, delay_log(extra=[line]))


@pytest.mark.parametrize("line", ["Error: no such vector y", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_ngspice_error_line_fails(delay, line):
    with pytest.raises(sim.CharError, match="ngspice"):
        read_delay(delay, delay_log(extra=[line]))


def test_empty_log_fails(delay):
    with pytest.raises(sim.CharError, match="printed no result"):
        read_delay(delay, "Circuit: * lo_case_conv\n")


# ---- static power

def test_leakage_deck(leakage):
    assert leakage.meta["states"] == ["INP&!INN", "!INP&INN"]
    assert "set num_threads=1" in leakage.deck
    assert "alterparam vp = 1.1\nalterparam vn = 0.9\nreset\ntran 1p 4e-09 0 50p uic\n" in leakage.deck
    assert "meas tran pdd avg i(vvdd) from=3.5e-09 to=4e-09" in leakage.deck
    assert "let p = -(1.2 * pdd + 1.1 * pp + 0.9 * pn)" in leakage.deck
    assert "let p = -(1.2 * pdd + 0.9 * pp + 1.1 * pn)" in leakage.deck


def leak_log(*lines):
    return "\n".join(["Circuit: * lo_case_conv static power", *lines]) + "\n"


def test_leakage_in_pw(leakage):
    result = leakage.read(leak_log("@leak 0 3.6e-04 1.19", "@leak 1 3.4e-04 0.004"), leakage)
    assert result == pytest.approx({"INP&!INN": 3.6e8, "!INP&INN": 3.4e8})
    assert list(result) == ["INP&!INN", "!INP&INN"]


@pytest.mark.parametrize("lines", [("@leak 0 3.6e-04 1.081", "@leak 1 3.4e-04 0.119"),
                                   ("@leak 1 3.4e-04 0.119", "@leak 0 3.6e-04 1.081")], ids=["in_order", "reversed"])
def test_output_just_inside_the_rail_of_its_state_passes(leakage, lines):
    assert leakage.read(leak_log(*lines), leakage) == pytest.approx({"INP&!INN": 3.6e8, "!INP&INN": 3.4e8})


@pytest.mark.parametrize("lines, state", [(("@leak 0 3.6e-04 1.079", "@leak 1 3.4e-04 0.004"), "INP&!INN"),
                                          (("@leak 0 3.6e-04 1.19", "@leak 1 3.4e-04 0.121"), "!INP&INN"),
                                          (("@leak 0 3.6e-04 0.004", "@leak 1 3.4e-04 1.19"), "INP&!INN")],
                         ids=["high_short", "low_short", "swapped"])
def test_output_off_the_rail_of_its_state_fails(leakage, lines, state):
    with pytest.raises(sim.CharError, match=re.escape(f"in the state {state}")):
        leakage.read(leak_log(*lines), leakage)


@pytest.mark.parametrize("lines", [("@leak 0 3.6e-04 1.19",), ("@leak 1 3.4e-04 0.004",)], ids=["no_1", "no_0"])
def test_missing_state_fails(leakage, lines):
    with pytest.raises(sim.CharError, match="printed"):
        leakage.read(leak_log(*lines), leakage)


@pytest.mark.parametrize("line", ["@leak 0 3.6e-04", "@leak 0 3.6e-04 1.19 1.19"], ids=["two", "four"])
def test_leak_line_with_other_than_three_words_fails(leakage, line):
    with pytest.raises(sim.CharError, match="a static power line reads"):
        leakage.read(leak_log(line, "@leak 1 3.4e-04 0.004"), leakage)


def test_state_off_the_list_fails(leakage):
    with pytest.raises(sim.CharError, match="state 2 is not one of 2"):
        leakage.read(leak_log("@leak 0 3.6e-04 1.19", "@leak 1 3.4e-04 0.004", "@leak 2 3.4e-04 0.004"), leakage)


def test_garbled_power_fails(leakage):
    with pytest.raises(sim.CharError, match="not a number"):
        leakage.read(leak_log("@leak 0 3.6e-O4 1.19", "@leak 1 3.4e-04 0.004"), leakage)


def test_plan_holds_both_tables(tmp_path, cell, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert [table.name for table in converter.plan(cell, SETTING, tmp_path / f"{CELL}.spice", GRID)] == \
        ["delay_inp_y", "leakage"]


# ---- the Liberty cell group

RESULTS = {
    "delay_inp_y": {"cell_rise": [[0.04, 0.06], [0.05, 0.07]], "rise_transition": [[0.03, 0.055], [0.035, 0.06]],
                    "cell_fall": [[0.035, 0.053], [0.047, 0.065]], "fall_transition": [[0.028, 0.05], [0.034, 0.056]],
                    "rise_power": [[0.12896, 0.236], [0.18096, 0.288]],
                    "fall_power": [[0.0672, 0.1032], [0.1056, 0.1416]],
                    "capacitance": {"INP": 0.011, "INN": 0.015}},
    "leakage": {"INP&!INN": 3.6e8, "!INP&INN": 3.4e8},
}


def converter_data(results=RESULTS):
    return {"cell": CELL, "grid": {"slews": GRID.slews, "loads": GRID.loads, "constraint_slews": GRID.slews},
            "cell_pins": {"name": CELL, "ports": PORTS.split(), "pair": ["INP", "INN"], "output": "Y",
                          "levels": ["vdd - 0.3", "vdd - 0.1"], "fixture": [], "bias": ["VBN"]},
            "results": results}


@pytest.fixture
def case_root(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    (folder / f"{CELL}.lef").write_text(f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE 28.800 BY 7.560 ;\nEND {CELL}\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    return tmp_path


def library_text(data):
    return "\n".join(liberty.header("typ", SETTING, "case") + liberty.converter_group(data) + ["}"]) + "\n"


def test_converter_group(case_root):
    library = specify.parse_liberty(library_text(converter_data()), "case.lib")
    group, = library.children("cell")
    assert group.name() == CELL
    assert group.attributes["area"] == "217.7280" and group.attributes["dont_use"] == "true"
    assert group.attributes["cell_leakage_power"] == "3.5e+08"
    assert {leak.attributes["when"]: leak.attributes["value"] for leak in group.children("leakage_power")} == \
        {"INP&!INN": "3.6e+08", "!INP&INN": "3.4e+08"}
    assert not group.children("ff")

    pins = {pin.name(): pin for pin in group.children("pin")}
    assert list(pins) == ["INP", "INN", "VBN", "Y"]
    assert pins["INP"].attributes == {"direction": "input", "capacitance": "0.011", "max_transition": "0.1"}
    assert pins["INN"].attributes == {"direction": "input", "capacitance": "0.015", "max_transition": "0.1"}
    assert pins["VBN"].attributes == {"direction": "input"} and not pins["VBN"].groups

    output = pins["Y"]
    assert output.attributes["direction"] == "output"
    assert output.attributes["function"] == "INP&!INN"
    assert output.attributes["max_capacitance"] == "0.01"
    arcs = {timing.attributes["related_pin"]: timing for timing in output.children("timing")}
    assert list(arcs) == ["INP", "INN"]
    assert arcs["INP"].attributes["timing_sense"] == "positive_unate"
    assert arcs["INN"].attributes["timing_sense"] == "negative_unate"
    for timing in arcs.values():
        assert timing.attributes["timing_type"] == "combinational"
        assert [table.kind for table in timing.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                           "fall_transition"]
        rise = specify.Table(timing.children("cell_rise")[0], "case")
        assert [float(value) for value in rise.index_1] == GRID.slews
        assert [float(value) for value in rise.index_2] == GRID.loads
        assert [[float(value) for value in line] for line in rise.rows] == [[0.04, 0.06], [0.05, 0.07]]
    power, = output.children("internal_power")
    assert power.attributes["related_pin"] == "INP"
    energy = specify.Table(power.children("rise_power")[0], "case")
    assert [[float(value) for value in line] for line in energy.rows] == [[0.12896, 0.236], [0.18096, 0.288]]


def test_converter_group_gives_the_specify_block(case_root):
    library = specify.parse_liberty(library_text(converter_data()), "case.lib")
    paths, checks = specify.Cell(library, CELL, "case.lib").statements()
    assert paths == ["(INP => Y) = (0.070, 0.065);", "(INN => Y) = (0.070, 0.065);"]
    assert checks == []


def test_converter_group_without_delays_fails(case_root):
    with pytest.raises(sim.CharError, match="no results for delay_inp_y"):
        liberty.converter_group(converter_data({"leakage": RESULTS["leakage"]}))


def test_results_read_by_the_converter_make_the_group(case_root, delay, leakage):
    results = {"delay_inp_y": read_delay(delay, delay_log()),
               "leakage": leakage.read(leak_log("@leak 0 3.6e-04 1.19", "@leak 1 3.4e-04 0.004"), leakage)}
    library = specify.parse_liberty(library_text(converter_data(results)), "case.lib")
    pins = {pin.name(): pin for pin in library.children("cell")[0].children("pin")}
    assert pins["INP"].attributes["capacitance"] == "0.011"
    assert specify.Cell(library, CELL, "case.lib").statements()[0][0] == "(INP => Y) = (0.070, 0.065);"


def test_leakage_state_printed_twice_fails(leakage):
    with pytest.raises(sim.CharError, match="printed twice"):
        leakage.read(leak_log("@leak 0 3.6e-04 1.19", "@leak 0 3.6e-04 1.19", "@leak 1 3.4e-04 0.004"), leakage)


@pytest.mark.parametrize("text", ["1e400", "-1e400"])
def test_level_that_is_not_finite_fails(text):
    with pytest.raises(sim.CharError, match="finite"):
        converter.level(text, 1.2)


@pytest.mark.parametrize("levels, fails", [(["vdd - 0.3", "vdd + 0.001"], True), (["vdd - 0.3", "vdd"], False),
                                           (["-0.001", "vdd - 0.1"], True), (["0", "vdd - 0.1"], False)])
def test_levels_stay_inside_the_supply(levels, fails):
    cell = converter.Cell(name="lo_case_conv", ports=["INP", "INN", "VBN", "Y", "VDD", "VSS"], pair=["INP", "INN"],
                          output="Y", levels=levels, fixture=[], bias=["VBN"])
    if fails:
        with pytest.raises(sim.CharError, match="leave 0 to vdd"):
            converter.swing(cell, {"vdd": 1.2})
    else:
        converter.swing(cell, {"vdd": 1.2})
