import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import fmin  # noqa: E402

RECORDED = Path(__file__).resolve().parent / "cases" / "benches" / "fmin_hot.log"
VDD = 1.32
EPSILON = 1e-4


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def number(value):
    """As ngspice's echo writes a vector, six digits."""
    return f"{value:.6G}"


def rails(value):
    return (VDD, VDD, 0.0, 0.0) if value else (0.0, 0.0, VDD, VDD)


def case_line(step, name, length, held, taken, keeps):
    """held and taken are (Q low, Q high, Q_N low, Q_N high) over the phase and after the next edge."""
    words = ["fmin", "case", str(step), name, number(length), *map(number, held), *map(number, taken), str(int(keeps))]
    return " ".join(words)


def outcome(name, length, limit):
    """The levels of a case that keeps its state up to limit, or always where limit is None."""
    item = fmin.case(name)
    if limit is None or length <= limit:
        return rails(item.stored), rails(item.expected), True
    return (0.5 * VDD, 0.5 * VDD, 0.5 * VDD, 0.5 * VDD), rails(item.expected), False


def synthetic(limits, reverse=False):
    """The lines that the deck prints for cells that keep each case's state up to limits[case]."""
    names = list(reversed(fmin.CASES)) if reverse else list(fmin.CASES)
    lines = [f"fmin bracket {number(fmin.SHORTEST)} {number(fmin.LONGEST)} steps {fmin.STEPS}"]
    lower = {name: fmin.SHORTEST for name in names}
    upper = {name: fmin.LONGEST for name in names}
    holds, active = {}, []
    for step in range(-1, fmin.STEPS + 1):
        lengths = {}
        for name in names:
            lengths[name] = {-1: fmin.SHORTEST, 0: fmin.LONGEST}.get(step, fmin.SHORTEST)
            if step > 0 and name in active:
                lengths[name] = float(number(math.sqrt(lower[name] * upper[name])))
        lines.append(f"fmin step {step} vdd {number(VDD)} end {number(7e-9 + max(lengths.values()))}")
        for name in names:
            if step > 0 and name not in active:
                continue
            held, taken, keeps = outcome(name, lengths[name], limits.get(name))
            lines.append(case_line(step, name, lengths[name], held, taken, keeps))
            if step == -1:
                holds[name] = keeps
            elif step == 0 and holds[name] and not keeps:
                active.append(name)
            elif step > 0:
                (lower if keeps else upper)[name] = lengths[name]
        if step == -1 and not all(holds.values()):
            lines.append("fmin abandoned: a case loses its state at the shortest phase")
            break
        if step == 0 and not active:
            lines.append("fmin abandoned: no case loses its state in the bracket")
            break
    return "\n".join(lines) + "\n"


LIMITS = {"tspc_high1_changed": 55e-9, "mtspc_high1_changed": 70e-9, "div2_low1": 280e-9, "div2_high0": 700e-9}


def run(folder, text, capsys):
    (folder / "run.log").write_text(text)
    status = fmin.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def recorded_lines():
    return RECORDED.read_text().splitlines()


def edited(replace):
    """The recorded log with each line passed through replace (None drops it)."""
    kept = [replace(line) for line in recorded_lines()]
    return "\n".join(line for line in kept if line is not None) + "\n"


# the recorded hot run

def test_recorded_hot_run(tmp_path, capsys):
    status, out, err = run(tmp_path, RECORDED.read_text(), capsys)
    assert status == 0, err
    found = figures(out)
    assert float(found["tspc_dfsbp_1_mhz"]) == pytest.approx(9.109, abs=0.001)
    assert float(found["mtspc_dfsbp_1_mhz"]) == pytest.approx(7.065, abs=0.001)
    assert float(found["tspc_div2_1_mhz"]) == pytest.approx(1.796, abs=0.001)
    assert float(found["tspc_div2_1_phase_ns"]) == pytest.approx(278.3, abs=0.1)
    assert "tspc_dfsbp_1 worst case: tspc_high1_changed" in out
    assert "mtspc_dfsbp_1 worst case: mtspc_high1_changed" in out
    assert "tspc_div2_1 worst case: div2_low1" in out


def test_progress_output_before_a_line_is_read(tmp_path, capsys):
    text = RECORDED.read_text().replace("\nfmin step 3 ", "\n Reference value :  1.00000e-09\rfmin step 3 ")
    status, out, err = run(tmp_path, text, capsys)
    assert status == 0, err
    assert float(figures(out)["tspc_div2_1_mhz"]) == pytest.approx(1.796, abs=0.001)


def test_synthetic_run_gives_the_limits(tmp_path, capsys):
    status, out, err = run(tmp_path, synthetic(LIMITS), capsys)
    assert status == 0, err
    found = figures(out)
    for figure, limit in (("tspc_dfsbp_1", 55e-9), ("mtspc_dfsbp_1", 70e-9), ("tspc_div2_1", 280e-9)):
        assert float(found[f"{figure}_phase_ns"]) == pytest.approx(limit * 1e9, rel=3e-3)
        assert float(found[f"{figure}_mhz"]) == pytest.approx(1e-6 / (2 * limit), rel=3e-3)


# a phase just inside and just past each limit

def record(name, held, taken):
    levels = dict(zip(fmin.LEVELS, [*held, *taken]))
    return {"case": fmin.case(name), "length": 1e-7, **levels}


# the levels that decide each stored value: index 0 and 2 are lows that must stay above 90% of vdd, 1 and 3
# highs that must stay below 10%
DECIDING = [(1, 0, 0.9 * VDD), (1, 3, 0.1 * VDD), (0, 1, 0.1 * VDD), (0, 2, 0.9 * VDD)]


@pytest.mark.parametrize("stored, index, level", DECIDING)
@pytest.mark.parametrize("offset", [EPSILON, -EPSILON])
def test_held_level_just_inside_and_past(stored, index, level, offset):
    held = list(rails(stored))
    held[index] = level + offset
    inside = offset > 0 if index in (0, 2) else offset < 0
    assert fmin.keeps(record(f"tspc_high{stored}_steady", held, rails(stored)), VDD) is inside


@pytest.mark.parametrize("stored, index, level", DECIDING)
@pytest.mark.parametrize("offset", [EPSILON, -EPSILON])
def test_next_level_just_inside_and_past(stored, index, level, offset):
    taken = list(rails(stored))
    taken[index] = level + offset
    inside = offset > 0 if index in (0, 2) else offset < 0
    assert fmin.keeps(record(f"tspc_low{1 - stored}_changed", rails(1 - stored), taken), VDD) is inside


@pytest.mark.parametrize("name", ["tspc_high1_changed", "tspc_low0_steady", "mtspc_high0_changed", "div2_low1"])
def test_wrong_value_after_next_edge_loses(name):
    item = fmin.case(name)
    assert fmin.keeps(record(name, rails(item.stored), rails(item.expected)), VDD)
    assert not fmin.keeps(record(name, rails(item.stored), rails(1 - item.expected)), VDD)


@pytest.mark.parametrize("name, expected", [
    ("tspc_high0_steady", 0), ("tspc_high0_changed", 1), ("mtspc_low1_steady", 1), ("mtspc_low1_changed", 0),
    ("div2_high0", 1), ("div2_low1", 0),
])
def test_value_taken_at_the_next_edge(name, expected):
    assert fmin.case(name).expected == expected


# brackets without a crossing

def test_shortest_phase_lost_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, synthetic(LIMITS | {"mtspc_low0_steady": 1e-9}), capsys)
    assert status != 0
    assert "mtspc_low0_steady" in err and "shortest" in err
    assert figures(out) == {}


def test_recorded_shortest_phase_lost_fails(tmp_path, capsys):
    # Q of div2_high1 sags to 0.5 vdd in the first run, and the deck says so
    def lose(line):
        if line.startswith("fmin case -1 div2_high1 "):
            words = line.split()
            words[5] = "0.66"
            words[13] = "0"
            return " ".join(words)
        return line

    status, out, err = run(tmp_path, edited(lose), capsys)
    assert status != 0 and "div2_high1" in err
    assert figures(out) == {}


@pytest.mark.parametrize("cell, figure", [("tspc", "tspc_dfsbp_1"), ("div2", "tspc_div2_1")])
def test_cell_that_holds_the_whole_bracket_fails(tmp_path, capsys, cell, figure):
    limits = {name: limit for name, limit in LIMITS.items() if not name.startswith(f"{cell}_")}
    status, out, err = run(tmp_path, synthetic(limits), capsys)
    assert status != 0
    assert figure in err and "bracket" in err
    assert figures(out) == {}


def test_nothing_lost_in_the_bracket_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, synthetic({}), capsys)
    assert status != 0
    assert figures(out) == {}


# garbled and missing lines

def first_case(step, name):
    return lambda line: line.startswith(f"fmin case {step} {name} ")


@pytest.mark.parametrize("damage", [
    pytest.param(lambda line: line.replace(" 1.18809 ", " 1.18.809 ") if first_case(12, "tspc_high1_changed")(line)
                 else line, id="bad-number"),
    pytest.param(lambda line: line.rsplit(" ", 2)[0] if first_case(7, "div2_low1")(line) else line, id="cut-short"),
    pytest.param(lambda line: line.replace("fmin case", "fmin cse") if first_case(3, "tspc_low1_steady")(line)
                 else line, id="unknown-kind"),
    pytest.param(lambda line: line.replace("mtspc_low1_changed", "mtspc_low2_changed") if first_case(
        4, "mtspc_low1_changed")(line) else line, id="unknown-case"),
    pytest.param(lambda line: line.replace(" 1.32 end", " 1,32 end"), id="bad-supply"),
    pytest.param(lambda line: line.replace(" 1.32 end", " 0 end"), id="no-supply"),
    pytest.param(lambda line: None if first_case(5, "tspc_low1_changed")(line) else line, id="missing-case"),
    pytest.param(lambda line: None if first_case(0, "mtspc_low0_steady")(line) else line, id="missing-bracket-case"),
    pytest.param(lambda line: None if line.startswith("fmin step 6 ") else line, id="missing-step"),
    pytest.param(lambda line: None if line.startswith("fmin case 12 ") else line, id="missing-last-step"),
    pytest.param(lambda line: None if line.startswith("fmin bracket") else line, id="missing-bracket"),
    pytest.param(lambda line: line.replace("steps 12", "steps 10"), id="other-step-count"),
    pytest.param(lambda line: line.replace("fmin bracket 2E-09", "fmin bracket 1E-09"), id="other-bracket"),
    pytest.param(lambda line: line.replace(" 1.19041 ", " nan ") if first_case(12, "div2_low1")(line) else line,
                 id="nan"),
    pytest.param(lambda line: line.replace(" 1.19041 ", " 13.2 ") if first_case(12, "div2_low1")(line) else line,
                 id="outside-rails"),
    pytest.param(lambda line: line + "\nError: no such vector q_div2_low1" if line.startswith("fmin step 9 ")
                 else line, id="ngspice-error"),
    pytest.param(lambda line: line + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-07"
                 if line.startswith("fmin step 2 ") else line, id="timestep"),
    pytest.param(lambda line: line.replace(" end 2.0007E-05", " end 9E-09"), id="run-cut-short"),
    pytest.param(lambda line: line + "\nfmin abandoned: no case loses its state in the bracket"
                 if line.startswith("fmin case 12 div2_low1 ") else line, id="abandoned"),
])
def test_damaged_log_fails(tmp_path, capsys, damage):
    status, out, err = run(tmp_path, edited(damage), capsys)
    assert status != 0
    assert err.startswith("error:")
    assert figures(out) == {}


def test_duplicated_line_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, edited(lambda line: line + "\n" + line if first_case(8, "div2_high0")(line)
                                            else line), capsys)
    assert status != 0 and "twice" in err


def test_missing_log_fails(tmp_path, capsys):
    assert fmin.main(["--dir", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fmin.main([]) != 0
    assert figures(capsys.readouterr().out) == {}


# an inconsistent bisection

def test_length_off_the_middle_fails(tmp_path, capsys):
    def shift(line):
        if first_case(5, "mtspc_high0_changed")(line):
            words = line.split()
            words[4] = number(float(words[4]) * 1.01)
            return " ".join(words)
        return line

    status, _, err = run(tmp_path, edited(shift), capsys)
    assert status != 0 and "middle" in err and "mtspc_high0_changed" in err


def test_deck_verdict_against_levels_fails(tmp_path, capsys):
    def flip(line):
        if first_case(4, "tspc_low1_steady")(line):
            return line[:-1] + ("0" if line.endswith("1") else "1")
        return line

    status, _, err = run(tmp_path, edited(flip), capsys)
    assert status != 0 and "tspc_low1_steady" in err and "levels" in err


def test_verdict_and_levels_flipped_together_break_the_path(tmp_path, capsys):
    # a run that agrees with itself at step 4 but whose next lengths follow the other verdict
    def flip(line):
        if first_case(4, "div2_low1")(line):
            words = line.split()
            item = fmin.case("div2_low1")
            keeps = words[13] == "1"
            held = (0.5 * VDD,) * 4 if keeps else rails(item.stored)
            words[5:9] = map(number, held)
            words[13] = "0" if keeps else "1"
            return " ".join(words)
        return line

    status, _, err = run(tmp_path, edited(flip), capsys)
    assert status != 0 and "step 5" in err and "middle" in err


# the worst case, whichever comes first

PAIRS = [
    pytest.param("tspc_high1_steady", "tspc_low1_steady", id="phase"),
    pytest.param("tspc_high0_changed", "tspc_high1_changed", id="stored"),
    pytest.param("tspc_low1_steady", "tspc_low1_changed", id="data"),
    pytest.param("div2_high0", "div2_low0", id="divider-phase"),
    pytest.param("div2_low0", "div2_low1", id="divider-stored"),
]


@pytest.mark.parametrize("first, second", PAIRS)
@pytest.mark.parametrize("shorter", [0, 1])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_in_both_orders(tmp_path, capsys, first, second, shorter, reverse):
    cell = first.split("_")[0]
    limits = {name: limit for name, limit in LIMITS.items() if not name.startswith(f"{cell}_")}
    limits[first], limits[second] = (40e-9, 90e-9) if shorter == 0 else (90e-9, 40e-9)
    worst = (first, second)[shorter]
    status, out, err = run(tmp_path, synthetic(limits, reverse), capsys)
    assert status == 0, err
    figure = fmin.CELLS[cell]
    assert f"{figure} worst case: {worst} " in out
    assert float(figures(out)[f"{figure}_phase_ns"]) == pytest.approx(40, rel=3e-3)


@pytest.mark.parametrize("first, second", PAIRS)
def test_worst_of_lengths_in_both_orders(first, second):
    cell = first.split("_")[0]
    for lengths in ({first: 3e-8, second: 5e-8}, {second: 5e-8, first: 3e-8}):
        assert fmin.worst(lengths, cell) == (3e-8, first)
    for lengths in ({first: 5e-8, second: 3e-8}, {second: 3e-8, first: 5e-8}):
        assert fmin.worst(lengths, cell) == (3e-8, second)
    assert fmin.worst({first: None, second: 5e-8}, cell) == (5e-8, second)


# the deck runs what the script judges

def test_deck_runs_the_bracket_and_cases_that_are_judged():
    text = (BENCHES / "fmin.sp").read_text()
    assert float(re.search(r"(?m)^let shortest = (\S+)$", text)[1]) == fmin.SHORTEST
    assert float(re.search(r"(?m)^let longest = (\S+)$", text)[1]) == fmin.LONGEST
    assert int(re.search(r"(?m)^let steps = (\S+)$", text)[1]) == fmin.STEPS
    assert "let len = sqrt(lower[k]*upper[k])" in text

    names = []
    for listed in re.findall(r"(?m)^set cases = \((.*)\)$", text):
        names += [word for word in listed.split() if word != "$cases"]
    assert names == fmin.CASES
    stored = re.search(r"(?m)^compose stored values (.*)$", text)[1].split()
    expected = re.search(r"(?m)^compose expected values (.*)$", text)[1].split()
    assert [int(value) for value in stored] == [fmin.case(name).stored for name in names]
    assert [int(value) for value in expected] == [fmin.case(name).expected for name in names]

    echo = re.search(r"(?m)^\s*echo fmin case (.*)$", text)[1].split()
    assert echo[:3] == ["$&step", "$case", "$&len"] and echo[-1] == "$&keeps"
    assert [word.removeprefix("$&") for word in echo[3:-1]] == fmin.LEVELS
    for name in names:
        assert re.search(rf"(?m)^X{name} clk_{name} .* q_{name} q_n_{name} vdd vss lo_", text)
        assert re.search(rf"(?m)^Xclk_{name} clk_{name} clock_{fmin.case(name).phase} len={{len_{name}}}$", text)


def test_deck_stops_after_the_judged_window():
    text = (BENCHES / "fmin.sp").read_text()
    assert "let next = (time ge 6.4e-9 + len) * (time le 6.6e-9 + len)" in text
    assert "let stop = 7e-9 + vecmax(lengths)" in text


# hand check of the bench on tspc_div2_1 at hot as drawn at commit 94daeab (the recorded run and the devices on c
# then): its worst case stores 1 over a long low phase, where c, the unbuffered
# Q_N, floats low (MP5 off under b, MP6 off, MN5A/B on into MN6A/B that CLK holds off) and leaks up until Q
# falls to 90% of vdd

# Cw of c and of the two middle nets of MN5/MN6 to other nets, build/extracted/lo_tspc_div2_1.spice
WIRING_FF = 3.776
# devices on c by hand (ff: oxide 0.96 of 2.24 nm n and 1.97 nm p, inversion 0.7 of Cox, overlap lov - 9 nm)
DEVICES_FF = {
    "MP7 gates, 1.68 um, on": 3.09,
    "MP2A/B gates, 1.68 um, on": 3.09,
    "MN7 gates, 1.48 um, off (overlaps and depletion)": 1.50,
    "MN2 gate, 0.52 um, off": 0.53,
    "MN5A/B channel and overlaps, on under b": 1.32,
    "MN6A/B overlaps on the middle nets": 0.26,
    "MP5 and MP6 drain overlaps": 0.44,
    "junctions of c and the middle nets": 0.78,
}
# AC run with c held at the middle of its swing, the other nodes at their stored state
CAP_FF = 13.12
# c just after the falling CLK edge (a and the stage-1 PMOS middles rise), from a transient probe
START_V = 0.206
# c at which Q falls to 0.9 vdd, from a DC run with c held
LIMIT_V = 0.555
# current into the source that holds c at 0.38 V (20.2 nA at the start, 14.3 nA at the limit)
LEAK_NA = 17.07
HAND_TOLERANCE = 0.25


def test_hand_capacitance_of_c():
    hand = WIRING_FF + sum(DEVICES_FF.values())
    assert abs(hand / CAP_FF - 1) < HAND_TOLERANCE, f"{hand:.2f} fF by hand, {CAP_FF} fF from the AC run"


def test_hand_div2_low1_phase(tmp_path, capsys):
    status, out, err = run(tmp_path, RECORDED.read_text(), capsys)
    assert status == 0, err
    assert "tspc_div2_1 worst case: div2_low1 " in out
    bench = float(figures(out)["tspc_div2_1_phase_ns"])
    hand = CAP_FF * 1e-15 * (LIMIT_V - START_V) / (LEAK_NA * 1e-9) * 1e9
    assert abs(hand / bench - 1) < HAND_TOLERANCE, f"{hand:.1f} ns by hand, {bench} ns from the bench"
