"""Recovery of lo_tspc_dfsbp_1 at hot with slow edges, bisected again at a converged time step."""

import concurrent.futures
import math
import os
import re
from pathlib import Path

import pytest

import char.__main__ as charmain
from char import sim, specify, tables

ROOT = Path(__file__).resolve().parent.parent
CELL = "lo_tspc_dfsbp_1"
CORNER = "hot"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
COMMITTED = ROOT / "lib" / "localclockcells_fast_1p32V_125C.lib"

# Our own maximum step, so that this check does not move with the characteriser's. At 1 ps and at 0.5 ps every
# try of both histories gave the same outcome, and their reference delays agreed within 0.01 ps.
STEP = "1p"
RESOLUTION_PS = 1.0
SLEW_NS = 0.4
HISTORIES = ("recovery", "recovery_idle")

# agreement of Liberty and simulation
SHARE = 0.05
FLOOR_PS = 2.0

TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$")


class StepError(Exception):
    pass


def liberty_path():
    """The Liberty under test: $CHAR_STEP_LIBERTY, or the committed hot library."""
    return Path(os.environ.get("CHAR_STEP_LIBERTY") or COMMITTED)


# ---- the test's own rules

def within(liberty_ps, needed_ps):
    """Whether the Liberty lies within 5% of the simulated value or 2 ps of it, whichever is wider."""
    return abs(liberty_ps - needed_ps) <= max(SHARE * abs(needed_ps), FLOOR_PS)


def worse(found):
    """(name, value) of the largest of {history: value}; a recovery is set by its worse history."""
    if not found:
        raise StepError("no history to take the worse of")
    name = max(found, key=found.get)
    return name, found[name]


def converged(deck, step=STEP):
    """The deck with the maximum step of every transient set to step."""
    lines = deck.splitlines()
    count = 0
    for number, line in enumerate(lines):
        if line.split()[:1] != ["tran"]:
            continue
        match = TRAN.match(line)
        if match is None:
            raise StepError(f"transient without a maximum step: {line!r}")
        lines[number] = match.group(1) + step
        count += 1
    if count == 0:
        raise StepError("the deck runs no transient")
    return "\n".join(lines) + "\n"


def closing_gap(log):
    """Least passing time less the largest failing time of the printed tries (ps)."""
    passing, failing = [], []
    for kind, words in sim.marks(log):
        if kind != "try":
            continue
        if len(words) != 3 or words[2] not in ("0", "1"):
            raise StepError(f"a try reads {' '.join(words)!r}")
        (passing if words[2] == "1" else failing).append(sim.number(words[1]))
    if not passing or not failing:
        raise StepError(f"{len(passing)} passing and {len(failing)} failing tries, so no crossing was found")
    return (min(passing) - max(failing)) * 1e12


def liberty_recovery(path, cell=CELL, slew=SLEW_NS):
    """recovery_rising of PRE_B from CLK (ps) at PRE_B and CLK slews of slew ns."""
    try:
        library = specify.read_liberty(path)
        table = specify.Cell(library, cell, path).table("PRE_B", "recovery_rising", "CLK", "rise_constraint")
    except sim.CharError as error:
        raise StepError(str(error)) from None
    places = []
    for name, index in (("index_1", table.index_1), ("index_2", table.index_2 or [])):
        hits = [place for place, value in enumerate(index) if math.isclose(float(value), slew)]
        if len(hits) != 1:
            raise StepError(f"{path}: {name} of the recovery table holds {slew} ns {len(hits)} times")
        places.append(hits[0])
    return float(table.at(*places)) * 1e3


# ---- the characteriser's own decks

def recovery_tables():
    """The characteriser's recovery searches of both histories at the one point, at our step."""
    cell = charmain.cell_of(CELL, NETLIST)
    grid = charmain.grid_of(CELL)
    setting = sim.corner(CORNER)
    point = [{"sd": SLEW_NS * 1e-9, "sc": SLEW_NS * 1e-9}]
    found = {}
    for search, _ in tables.searches(cell):
        if search.name in HISTORIES:
            table = tables.search_table(cell, setting, NETLIST, grid, search, point)
            table.deck = converged(table.deck)
            found[search.name] = table
    missing = sorted(set(HISTORIES) - set(found))
    if missing:
        raise StepError(f"the characteriser has no search {', '.join(missing)}")
    return found, grid


def test_recovery_at_slow_edges_meets_the_liberty(tmp_path, monkeypatch):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; run signoff extract"
    expected = liberty_recovery(liberty_path())

    monkeypatch.setattr(tables, "RESOLUTION", RESOLUTION_PS * 1e-12)
    found, grid = recovery_tables()

    def bisect(name):
        log, _ = sim.run(tmp_path / name, found[name].deck)
        value = found[name].read(log, found[name], grid)
        gap = closing_gap(log)
        assert len(value) == 1 and 0 < gap <= RESOLUTION_PS, f"{name}: {len(value)} results, last gap {gap:.2f} ps"
        return value[0] * 1e3

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(found)) as pool:
        needed = dict(zip(found, pool.map(bisect, found)))
    history, value = worse(needed)
    histories = ", ".join(f"{name} {figure:.1f} ps" for name, figure in needed.items())
    assert within(expected, value), (f"Liberty {expected:.1f} ps against {value:.1f} ps of {history} "
                                     f"({histories}), at {SLEW_NS} ns slews and a {STEP} step")


# ---- short tests of the rules

@pytest.mark.parametrize("liberty_ps, needed_ps, passes", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
    (-8.01, -10.0, True), (-7.99, -10.0, False), (-11.99, -10.0, True), (-12.01, -10.0, False),
])
def test_within_just_past_each_limit(liberty_ps, needed_ps, passes):
    assert within(liberty_ps, needed_ps) == passes


@pytest.mark.parametrize("found, expected", [({"recovery": 109.7, "recovery_idle": 105.9}, ("recovery", 109.7)),
                                             ({"recovery": 58.8, "recovery_idle": 60.0}, ("recovery_idle", 60.0))])
def test_worse_takes_the_larger_history_in_either_order(found, expected):
    assert worse(found) == expected
    assert worse(dict(reversed(found.items()))) == expected


def test_worse_of_nothing_fails():
    with pytest.raises(StepError):
        worse({})


def test_converged_sets_every_transient():
    deck = "* title\n.control\ntran 1p 7.6e-09 0 100p\nmeas tran x\ntran 1p 6.2e-09 0 100p\n.endc\n"
    lines = converged(deck, "2p").splitlines()
    assert lines[2:5] == ["tran 1p 7.6e-09 0 2p", "meas tran x", "tran 1p 6.2e-09 0 2p"]


@pytest.mark.parametrize("deck", ["* title\n.control\nop\n.endc\n", "* title\n.control\ntran 1p 7.6e-09\n.endc\n"],
                         ids=["no_transient", "no_maximum_step"])
def test_converged_without_a_maximum_step_fails(deck):
    with pytest.raises(StepError):
        converged(deck)


def test_characteriser_resolution_is_inside_the_floor():
    assert 0 < tables.RESOLUTION < FLOOR_PS * 1e-12


def test_every_reference_runs_at_its_own_points_slews():
    cell = tables.Cell(CELL, ["CLK", "D", "PRE_B", "Q", "Q_N", "VDD", "VSS"], clock="CLK", preset="PRE_B",
                       outputs=["Q", "Q_N"], data="D")
    grid = charmain.grid_of(CELL)
    for search, kind in tables.searches(cell):
        points, _ = tables.search_points(kind, grid)
        deck = tables.search_table(cell, sim.corner(CORNER), NETLIST, grid, search, points).deck
        levels, seen = {}, []
        for line in deck.splitlines():
            words = line.split()
            if words[:1] == ["alterparam"]:
                levels[words[1]] = words[3]
            elif line.startswith('echo "@ref '):
                k = int(words[2])
                seen.append(k)
                assert {name: float(levels[name]) for name in points[k]} == pytest.approx(points[k]), search.name
                assert float(levels["tx"]) == pytest.approx(tables.REACH)
        assert seen == ([] if search.judge == "keep0" else list(range(len(points)))), search.name


TRIES = "@bracket 0 -3e-10 5e-10\n@try 0 1e-10 1\n@try 0 9.9e-11 0\n@try 0 9.95e-11 1\n@res 0 9.95e-11\n"


def test_closing_gap_is_least_pass_less_latest_fail():
    assert closing_gap(TRIES) == pytest.approx(0.5)


@pytest.mark.parametrize("text", [TRIES.replace("9.9e-11 0", "9.9e-11 x"), TRIES.replace("9.9e-11 0", "9.9e-11"),
                                  TRIES.replace("9.9e-11 0", "9.9e-11 1"), "@res 0 1e-10\n", ""],
                         ids=["garbled_outcome", "missing_outcome", "no_fail", "no_try", "empty"])
def test_closing_gap_of_a_bad_log_fails(text):
    with pytest.raises((StepError, sim.CharError)):
        closing_gap(text)


# the first recovery table of the committed file is lo_tspc_dfsbp_1's, and its last entry is at 0.4 and 0.4 ns
RECOVERY = re.compile(r"timing_type : recovery_rising;.*?\n\s*\}", re.DOTALL)
LAST = re.compile(r'(, )([^,"\s]+)("\\\s*\n\s*\);)')


def recovery_edited(edit):
    """The committed Liberty with the last entry of lo_tspc_dfsbp_1's recovery table edited."""
    original = COMMITTED.read_text()
    block = RECOVERY.search(original)
    assert block, "the committed Liberty has no recovery table"
    edited = LAST.sub(edit, block.group(), count=1)
    assert edited != block.group(), "the recovery table has no last entry to edit"
    return original[:block.start()] + edited + original[block.end():]


def test_liberty_reads_the_entry_at_both_slews(tmp_path):
    path = tmp_path / "known.lib"
    path.write_text(recovery_edited(lambda match: match.group(1) + "0.123456" + match.group(3)))
    assert liberty_recovery(path) == pytest.approx(123.456)
    assert liberty_recovery(COMMITTED) == pytest.approx(float(LAST.search(RECOVERY.search(COMMITTED.read_text())
                                                                            .group()).group(2)) * 1e3)


@pytest.mark.parametrize("edit", [
    lambda match: match.group(1) + "0.0921.88" + match.group(3),
    lambda match: match.group(3),
    lambda match: match.group(1) + "nan" + match.group(3),
], ids=["garbled_value", "short_row", "not_a_number"])
def test_damaged_recovery_entry_fails(edit, tmp_path):
    path = tmp_path / "damaged.lib"
    path.write_text(recovery_edited(edit))
    with pytest.raises(StepError):
        liberty_recovery(path)


@pytest.mark.parametrize("damage", [
    lambda block: block.replace("recovery_rising", "setup_rising"),
    lambda block: block.replace('index_1 ("0.02, 0.1, 0.4")', 'index_1 ("0.02, 0.1, 0.3")'),
    lambda block: block.replace('index_2 ("0.02, 0.1, 0.4")', 'index_2 ("0.02, 0.4, 0.4")'),
], ids=["no_recovery", "no_slew_point", "slew_point_twice"])
def test_damaged_recovery_table_fails(damage, tmp_path):
    original = COMMITTED.read_text()
    damaged = RECOVERY.sub(lambda match: damage(match.group()), original, count=1)
    assert damaged != original
    path = tmp_path / "damaged.lib"
    path.write_text(damaged)
    with pytest.raises(StepError):
        liberty_recovery(path)


@pytest.mark.parametrize("damage", [lambda whole: whole.replace("cell (lo_tspc_dfsbp_1)", "cell (lo_other_1)"),
                                    lambda whole: whole[:len(whole) // 2]], ids=["no_cell", "truncated"])
def test_damaged_library_fails(damage, tmp_path):
    path = tmp_path / "damaged.lib"
    path.write_text(damage(COMMITTED.read_text()))
    with pytest.raises(StepError):
        liberty_recovery(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StepError):
        liberty_recovery(tmp_path / "none.lib")
