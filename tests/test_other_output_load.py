"""Liberty delays of each output against runs where the other output carries a load too."""

import functools
import math
from pathlib import Path

import pytest

import char.__main__ as characteriser
from char import liberty, sim, specify, tables
from char.sim import CharError
from char.tables import EDGE, FIRST, SETTLED, STOP, TRAN, alter, body, deck

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "lib"
OUT = ROOT / "build" / "test_other_output_load"

CELLS = ["lo_tspc_dfsbp_1", "lo_mtspc_dfsbp_1", "lo_tspc_div2_1"]
CORNERS = ["typ", "slow", "hot"]
ARCS = [("CLK", "Q_N"), ("CLK", "Q"), ("PRE_B", "Q_N"), ("PRE_B", "Q")]

# grid points of the Liberty: input slews (ns) and the measured output's load (pF)
CLOCK_SLEWS = [0.02, 0.1]
LOAD = 0.004
# PRE_B is run at one slew, since its side states make it the costly family. Run at 0.02 and 0.1 ns, the load of
# Q moved PRE_B to Q_N by the same amount to within 1.5 ps in every cell and corner.
PRESET_SLEWS = [0.1]
# other output's load (pF), up to max_capacitance
OTHER_LOADS = [0.0, 0.012, 0.04]

# agreement with the Liberty
RELATIVE = 0.05
ABSOLUTE = 0.002


# figures

def agrees(simulated, characterised):
    """Within 5% of the Liberty figure or 2 ps of it (ns), whichever is wider."""
    return abs(simulated - characterised) <= max(RELATIVE * abs(characterised), ABSOLUTE)


def netlist_of(name, folder=NETLISTS):
    netlist = Path(folder) / f"{name}.spice"
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}: run signoff extract signoff/localclockcells.toml {name}")
    return netlist


def library_of(corner):
    return LIBRARIES / f"{liberty.library_name(corner, sim.corner(corner))}.lib"


@functools.cache
def liberty_cell(path, name):
    return specify.Cell(specify.read_liberty(path), name, path)


def grid_place(index, value, where):
    """Position of value in a table index; a value off the grid fails, since nothing is interpolated."""
    places = [n for n, entry in enumerate(index or []) if math.isclose(float(entry), value, rel_tol=1e-9)]
    if len(places) != 1:
        raise CharError(f"{where}: {value} is not one grid point of {[float(entry) for entry in index or []]}")
    return places[0]


def liberty_delay(path, name, output, kind, related, group, slew, load):
    """One entry (ns) of a Liberty delay table, at a grid point of both indexes."""
    found = liberty_cell(Path(path), name).table(output, kind, related, group)
    return float(found.at(grid_place(found.index_1, slew, found.where), grid_place(found.index_2, load, found.where)))


def arc_kind(cell, related, sense):
    """Liberty timing_type of an arc: the clock's edge, or the clear or preset that PRE_B falling gives."""
    if related == cell.clock:
        return "rising_edge"
    return "clear" if sense == "fall" else "preset"


# decks

def loads(cell, output):
    """Deck loads of Q and Q_N: cl on the measured output, cother on the other one."""
    return ("{cl}", "{cother}") if output == cell.q else ("{cother}", "{cl}")


def clock_deck(cell, setting, netlist, grid, output):
    """CLK to one output at both edges, over CLOCK_SLEWS and OTHER_LOADS; sources as in tables.delay_table."""
    sources = tables.clock_sources(cell)
    params = {"sclk": CLOCK_SLEWS[0] * 1e-9, "sfast": grid.slews[0] * 1e-9, "cl": LOAD * 1e-12, "cother": 0}
    senses = ("rise", "fall") if output == cell.q else ("fall", "rise")
    out = cell.net(output)
    middle = f"{setting['vdd'] / 2:.6g}"
    control = []
    for i, slew in enumerate(CLOCK_SLEWS):
        half = slew * 1e-9 / 1.2
        for j, other in enumerate(OTHER_LOADS):
            control += alter({"sclk": slew * 1e-9, "cother": other * 1e-12})
            control += ["reset", TRAN.format(stop=f"{STOP:.6g}")]
            for tag, sense, start in (("a", senses[0], FIRST - half), ("b", senses[1], EDGE - half)):
                control.append(f"meas tran t{tag} when v({out})={middle} {sense}=1 from={start:.6g}")
            control += [f"meas tran va find v({out}) at={tables.settled_first(grid):.6g}",
                        f"meas tran vb find v({out}) at={SETTLED:.6g}",
                        f'echo "@point {i} {j} $&ta $&tb $&va $&vb"', "destroy all"]
    title = f"{cell.name} {cell.clock} to {output} with the other output loaded"
    return deck(title, setting, netlist, params, body(cell, sources, loads=loads(cell, output)), control), senses


def preset_deck(cell, setting, netlist, grid, output):
    """PRE_B falling with Q high, at every side state, over PRESET_SLEWS and OTHER_LOADS; as in preset_table."""
    sources = tables.preset_sources(cell)
    params = {"spre": PRESET_SLEWS[0] * 1e-9, "sfast": grid.slews[0] * 1e-9, "cl": LOAD * 1e-12, "cother": 0,
              "ck": 0}
    if cell.data:
        params["dk"] = 1
    sense = "fall" if output == cell.q else "rise"
    out = cell.net(output)
    control = []
    for i, slew in enumerate(PRESET_SLEWS):
        half = slew * 1e-9 / 1.2
        for j, other in enumerate(OTHER_LOADS):
            for k, state in enumerate(tables.side_states(cell)):
                control += alter({"spre": slew * 1e-9, "cother": other * 1e-12} | state)
                control += ["reset", TRAN.format(stop=f"{STOP:.6g}"),
                            f"meas tran t when v({out})={setting['vdd'] / 2:.6g} {sense}=1 from={EDGE - half:.6g}",
                            f'echo "@point {i} {j} {k} $&t"', "destroy all"]
    title = f"{cell.name} {cell.preset} to {output} with the other output loaded"
    return deck(title, setting, netlist, params, body(cell, sources, loads=loads(cell, output)), control), sense


# reading

def read_clock(log, senses, vdd):
    """Delays (ns) of both edges as {(sense, i, j): delay}; every output must hold its new level."""
    found = {}
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        if len(words) != 6:
            raise CharError(f"a point line reads {' '.join(words)!r}, not two indexes and four figures")
        i, j = sim.index(words[0]), sim.index(words[1])
        ta, tb, va, vb = (sim.number(word) for word in words[2:])
        if any(key[1:] == (i, j) for key in found):
            raise CharError(f"point {i} {j} is printed twice")
        for sense, time, edge, level in ((senses[0], ta, FIRST, va), (senses[1], tb, EDGE, vb)):
            if not tables.holds(sense, level, vdd):
                raise CharError(f"point {i} {j} leaves the output at {level:.3g} V after its {sense}")
            if time <= edge:
                raise CharError(f"point {i} {j} has the {sense} at {time:.4g} s, before its edge")
            found[(sense, i, j)] = (time - edge) * 1e9
    expect(found, CLOCK_SLEWS)
    return found


def read_preset(log, sense, states):
    """Delay (ns) of the slowest side state at each point, as {(sense, i, j): delay}."""
    runs = {}
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        if len(words) != 4:
            raise CharError(f"a point line reads {' '.join(words)!r}, not three indexes and one figure")
        i, j, k = (sim.index(word) for word in words[:3])
        delay = (sim.number(words[3]) - EDGE) * 1e9
        if delay <= 0:
            raise CharError(f"point {i} {j} from state {k} has a delay of {delay:.4g} ns")
        if k in runs.get((i, j), {}):
            raise CharError(f"point {i} {j} {k} is printed twice")
        runs.setdefault((i, j), {})[k] = (delay,)
    found = {}
    for (i, j), by_state in runs.items():
        if sorted(by_state) != list(range(states)):
            raise CharError(f"point {i} {j} has states {sorted(by_state)} of {states}")
        found[(sense, i, j)] = by_state[tables.slowest(by_state)][0]
    expect(found, PRESET_SLEWS)
    return found


def expect(found, slews):
    """Every slew and other load has a figure, and nothing lies off that grid."""
    wanted = [(i, j) for i in range(len(slews)) for j in range(len(OTHER_LOADS))]
    seen = {key[1:] for key in found}
    missing = [point for point in wanted if point not in seen]
    extra = sorted(seen - set(wanted))
    if missing or extra:
        raise CharError(f"points {missing} are missing" if missing else f"points {extra} lie off the grid")


# one arc family of one cell at one corner

def simulate(name, corner, related, output):
    netlist = netlist_of(name)
    cell = characteriser.cell_of(name, netlist)
    if related not in (cell.clock, cell.preset) or output not in cell.outputs:
        raise CharError(f"{name} has no arc from {related} to {output}")
    setting = sim.corner(corner)
    grid = characteriser.grid_of(name)
    folder = OUT / name / corner / f"{related}_{output}".lower()
    if related == cell.clock:
        text, senses = clock_deck(cell, setting, netlist, grid, output)
        log, _ = sim.run(folder, text)
        return cell, read_clock(log, senses, setting["vdd"]), folder
    text, sense = preset_deck(cell, setting, netlist, grid, output)
    log, _ = sim.run(folder, text)
    return cell, read_preset(log, sense, len(tables.side_states(cell))), folder


def compare(cell, corner, related, output, delays):
    """Rows of (sense, slew, other load, simulated, Liberty, agrees), delays in ns."""
    path = library_of(corner)
    slews = CLOCK_SLEWS if related == cell.clock else PRESET_SLEWS
    rows = []
    for (sense, i, j), simulated in sorted(delays.items()):
        characterised = liberty_delay(path, cell.name, output, arc_kind(cell, related, sense), related,
                                      f"cell_{sense}", slews[i], LOAD)
        rows.append((sense, slews[i], OTHER_LOADS[j], simulated, characterised, agrees(simulated, characterised)))
    return rows


def report(rows, other):
    lines = [f"{'edge':5} {'slew ns':>8} {other + ' fF':>9} {'sim ps':>8} {'lib ps':>8}  verdict"]
    for sense, slew, load, simulated, characterised, verdict in rows:
        lines.append(f"{sense:5} {slew:8.3g} {load * 1e3:9.3g} {simulated * 1e3:8.1f} {characterised * 1e3:8.1f}  "
                     + ("ok" if verdict else "OFF"))
    return "\n".join(lines)


@pytest.mark.parametrize("name, corner, related, output", [
    pytest.param(name, corner, related, output, id=f"{name}-{corner}-{related}_to_{output}")
    for name in CELLS for corner in CORNERS for related, output in ARCS])
def test_delay_with_other_output_loaded(name, corner, related, output):
    cell, delays, folder = simulate(name, corner, related, output)
    rows = compare(cell, corner, related, output, delays)
    other = cell.qn if output == cell.q else cell.q
    text = report(rows, other)
    (folder / "compare.txt").write_text(text + "\n")
    assert all(row[-1] for row in rows), (
        f"{name} at {corner}, {related} to {output} with {output} at {LOAD * 1e3:g} fF, against the Liberty "
        f"(5% or 2 ps):\n{text}")


# the check itself

@pytest.mark.parametrize("simulated, characterised, verdict", [
    (0.2 * 1.0501, 0.2, False), (0.2 * 1.0499, 0.2, True), (0.2 * 0.9499, 0.2, False), (0.2 * 0.9501, 0.2, True),
    (0.02201, 0.02, False), (0.02199, 0.02, True), (0.01799, 0.02, False), (0.01801, 0.02, True),
], ids=["5%_over", "5%_inside", "5%_under", "5%_inside_under",
        "2ps_over", "2ps_inside", "2ps_under", "2ps_inside_under"])
def test_tolerance_limits(simulated, characterised, verdict):
    assert agrees(simulated, characterised) is verdict


def preset_log(values):
    """@point lines of every point and two side states; values are {(i, j): (state 0, state 1)} in ns."""
    lines = ["Circuit: * case"]
    for i in range(len(PRESET_SLEWS)):
        for j in range(len(OTHER_LOADS)):
            for k, delay in enumerate(values.get((i, j), (0.1, 0.1))):
                lines.append(f"@point {i} {j} {k} {EDGE + delay * 1e-9:.6E}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("pair", [(0.15, 0.12), (0.12, 0.15)], ids=["first_slower", "second_slower"])
def test_preset_takes_the_slowest_state(pair):
    found = read_preset(preset_log({(0, 2): pair}), "rise", 2)
    assert found[("rise", 0, 2)] == pytest.approx(0.15)
    assert found[("rise", 0, 0)] == pytest.approx(0.1)


def test_preset_takes_the_slowest_state_in_any_print_order():
    lines = preset_log({(0, 1): (0.12, 0.15)}).splitlines()
    assert read_preset("\n".join([lines[0]] + lines[:0:-1]), "fall", 2)[("fall", 0, 1)] == pytest.approx(0.15)


def clock_log():
    lines = ["Circuit: * case"]
    for i in range(len(CLOCK_SLEWS)):
        for j in range(len(OTHER_LOADS)):
            lines.append(f"@point {i} {j} 1.2E-09 5.15E-09 0.01 1.19")
    return "\n".join(lines) + "\n"


def test_clock_log_reads():
    found = read_clock(clock_log(), ("fall", "rise"), 1.2)
    assert found[("fall", 1, 2)] == pytest.approx(0.2) and found[("rise", 0, 0)] == pytest.approx(0.15)
    assert len(found) == 2 * len(CLOCK_SLEWS) * len(OTHER_LOADS)


@pytest.mark.parametrize("old, new", [
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 $&tb 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 5.15E-0x 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 nan 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 5.15E-09 0.01"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", ""),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 1 1.2E-09 5.15E-09 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 3 1.2E-09 5.15E-09 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 5.15E-09 0.01 1.07"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 0.9E-09 5.15E-09 0.01 1.19"),
    ("@point 1 2 1.2E-09 5.15E-09 0.01 1.19", "@point 1 2 1.2E-09 5.15E-09 0.01 1.19\nmeas tb failed!"),
], ids=["unmeasured", "garbled", "not_finite", "short", "missing", "twice", "off_grid", "not_settled",
        "before_edge", "ngspice_error"])
def test_garbled_clock_log_fails(old, new):
    text = clock_log()
    assert old in text
    with pytest.raises(CharError):
        read_clock(text.replace(old, new), ("fall", "rise"), 1.2)


@pytest.mark.parametrize("old, new", [
    ("@point 0 1 1 ", "@point 0 1 x "),
    ("@point 0 1 1 5.1E-09", "@point 0 1 1 5.1E-0q"),
    ("@point 0 1 1 5.1E-09", ""),
    ("@point 0 1 1 5.1E-09", "@point 0 1 1 4.9E-09"),
    ("@point 0 1 1 5.1E-09", "@point 0 1 0 5.1E-09"),
    ("@point 0 1 1 5.1E-09", "@point 0 1 1 5.1E-09 5.2E-09"),
], ids=["garbled_index", "garbled_figure", "missing_state", "before_edge", "state_twice", "extra_figure"])
def test_garbled_preset_log_fails(old, new):
    text = preset_log({(0, 1): (0.1, 0.1)}).replace("5.100000E-09", "5.1E-09")
    assert old in text
    with pytest.raises(CharError):
        read_preset(text.replace(old, new), "rise", 2)


def test_empty_log_fails():
    with pytest.raises(CharError):
        read_preset("Circuit: * case\n", "rise", 2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        netlist_of("lo_tspc_dfsbp_1", tmp_path)


def test_liberty_entry_at_grid_point():
    path = library_of("typ")
    table = liberty_cell(path, "lo_tspc_dfsbp_1").table("Q_N", "rising_edge", "CLK", "cell_fall")
    assert liberty_delay(path, "lo_tspc_dfsbp_1", "Q_N", "rising_edge", "CLK", "cell_fall", 0.1, LOAD) == float(
        table.rows[2][1])


@pytest.mark.parametrize("output, kind, related, group, slew, load", [
    ("Q_N", "rising_edge", "CLK", "cell_fall", 0.03, LOAD),
    ("Q_N", "rising_edge", "CLK", "cell_fall", 0.1, 0.005),
    ("Q_N", "clear", "PRE_B", "cell_rise", 0.1, LOAD),
    ("Q", "preset", "PRE_B", "cell_rise", 0.1, LOAD),
    ("QX", "rising_edge", "CLK", "cell_fall", 0.1, LOAD),
], ids=["slew_off_grid", "load_off_grid", "no_clear_arc_of_q_n", "no_preset_arc_of_q", "no_pin"])
def test_missing_liberty_table_fails(output, kind, related, group, slew, load):
    with pytest.raises(CharError):
        liberty_delay(library_of("typ"), "lo_tspc_dfsbp_1", output, kind, related, group, slew, load)


def test_missing_liberty_cell_fails():
    with pytest.raises(CharError):
        liberty_delay(library_of("typ"), "lo_nokit_dfsbp_1", "Q_N", "rising_edge", "CLK", "cell_fall", 0.1, LOAD)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        liberty_delay(tmp_path / "localclockcells_typ_1p20V_25C.lib", "lo_tspc_dfsbp_1", "Q_N", "rising_edge",
                      "CLK", "cell_fall", 0.1, LOAD)


def test_liberty_without_the_table_fails(tmp_path):
    text = library_of("typ").read_text()
    cut = text.index("cell (lo_tspc_dfsbp_1)")
    start = text.index("cell_fall (", text.index("pin (Q_N)", cut))
    end = text.index("}", start) + 1
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CharError, match="no cell_fall"):
        liberty_delay(path, "lo_tspc_dfsbp_1", "Q_N", "rising_edge", "CLK", "cell_fall", 0.1, LOAD)


def test_decks_load_both_outputs():
    netlist = netlist_of("lo_tspc_div2_1")
    cell = characteriser.cell_of("lo_tspc_div2_1", netlist)
    grid = characteriser.grid_of(cell.name)
    text, senses = clock_deck(cell, sim.corner("slow"), netlist, grid, "Q_N")
    assert senses == ("fall", "rise")
    assert "cq q 0 {cother}" in text and "cq_n q_n 0 {cl}" in text and "set num_threads=1" in text
    assert text.count("@point") == len(CLOCK_SLEWS) * len(OTHER_LOADS)
    text, sense = preset_deck(cell, sim.corner("slow"), netlist, grid, "Q")
    assert sense == "fall" and "cq q 0 {cl}" in text and "cq_n q_n 0 {cother}" in text
    assert text.count("@point") == len(PRESET_SLEWS) * len(OTHER_LOADS) * 2
