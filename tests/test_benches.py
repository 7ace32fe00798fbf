import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
CELL = "lo_tspc_dfsbp_1"
SET_CELL = f"{CELL}__default"
VDD = 1.2

# limits of the signoff rows
PRESET_MAX = 5.0
GATING_MAX = 0.1

FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)", re.MULTILINE)
ERROR = re.compile(r"^\s*error\b|error:", re.IGNORECASE)

STATES = ["clk1_d1", "clk1_d0", "clk0_d0", "clk0_d1"]

DELAYS = {
    "clk_q_rise_ps": "delay_q_rise",
    "clk_q_fall_ps": "delay_q_fall",
    "clk_q_n_rise_ps": "delay_qn_rise",
    "clk_q_n_fall_ps": "delay_qn_fall",
    "pre_b_q_fall_ps": "delay_pre_q",
    "pre_b_q_n_rise_ps": "delay_pre_qn",
}


class Run:
    """Exit status, log and printed figures of one ngspice run."""

    def __init__(self, returncode, log):
        self.returncode = returncode
        self.log = log
        self.figures = {}
        for name, value in FIGURE.findall(log):
            try:
                self.figures[name] = float(value)
            except ValueError:
                self.figures[name] = None

    @property
    def errors(self):
        return [line for line in self.log.splitlines() if ERROR.search(line)]

    def fails(self, name):
        """Whether the figure cannot stand: ngspice failed, or the figure is missing or no number."""
        value = self.figures.get(name)
        return self.returncode != 0 or bool(self.errors) or value is None or math.isnan(value)

    def figure(self, name):
        assert not self.fails(name), self.log[-4000:]
        return self.figures[name]

    def verdict(self, name, maximum):
        """The row's verdict; a figure that meets its max only by being negative fails."""
        if self.fails(name):
            return "fail"
        return "pass" if 0 <= self.figures[name] <= maximum else "fail"


def bench(tmp_path, deck, stand_in=None, params=None, vdd=VDD):
    """Runs a copy of a bench deck with vdd, the stand-in's parameters and the stand-in after its title."""
    title, *body = (BENCHES / deck).read_text().splitlines()
    head = [title]
    if vdd is not None:
        head.append(f".param vdd={vdd}")
    if params:
        head.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    if stand_in:
        shutil.copy(CASES / stand_in, tmp_path / stand_in)
        head.append(f".include {stand_in}")
    (tmp_path / deck).write_text("\n".join(head + body) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return Run(done.returncode, done.stdout + done.stderr)


def preset_params(worst, largest, edge_cap=0):
    """Currents of the preset stand-in: the largest in one state, 1, 2 and 3 uA in the others in order."""
    others = iter([1.0, 2.0, 3.0])
    currents = {state: largest if state == worst else next(others) for state in STATES}
    params = {f"current_{state}": value for state, value in currents.items()}
    params["edge_cap"] = edge_cap
    return params


def gating_params(q_light=0, q_full=0, qn_light=0, qn_full=0, after_preset=1):
    return {
        "excursion_q_light": q_light,
        "excursion_q_full": q_full,
        "excursion_qn_light": qn_light,
        "excursion_qn_full": qn_full,
        "excursion_after_preset": after_preset,
    }


def delay_params(q_rise, q_fall, qn_rise, qn_fall, pre_q, pre_qn):
    return {
        "delay_q_rise": q_rise,
        "delay_q_fall": q_fall,
        "delay_qn_rise": qn_rise,
        "delay_qn_fall": qn_fall,
        "delay_pre_q": pre_q,
        "delay_pre_qn": pre_qn,
    }


# preset_idd.sp

@pytest.mark.parametrize("largest, verdict", [(5.05, "fail"), (4.95, "pass")])
@pytest.mark.parametrize("worst", STATES)
def test_preset_takes_largest_state(tmp_path, worst, largest, verdict):
    params = preset_params(worst, largest)
    run = bench(tmp_path, "preset_idd.sp", "bench_preset.sp", params)

    for state in STATES:
        assert run.figure(f"idd_{state}_ua") == pytest.approx(params[f"current_{state}"], rel=1e-4), state
    assert run.figure("idd_ua") == pytest.approx(largest, rel=1e-4)
    assert run.verdict("idd_ua", PRESET_MAX) == verdict


def test_preset_windows_hold_no_edge(tmp_path):
    # 20 fF of supply charge at each input edge adds 6 uA to a 4 ns window that holds one
    run = bench(tmp_path, "preset_idd.sp", "bench_preset.sp", preset_params("clk0_d1", 4.0, edge_cap="20f"))
    assert run.figure("idd_ua") == pytest.approx(4.0, rel=1e-3)


# gating.sp

GATING_CASES = [
    pytest.param(gating_params(q_light=0.11, q_full=0.04), 0.11, "fail", id="q-light-over"),
    pytest.param(gating_params(q_light=0.09, q_full=0.03), 0.09, "pass", id="q-light-under"),
    pytest.param(gating_params(q_light=0.04, q_full=0.11), 0.11, "fail", id="q-full-over"),
    pytest.param(gating_params(q_light=0.03, q_full=0.09), 0.09, "pass", id="q-full-under"),
    pytest.param(gating_params(qn_light=0.11, qn_full=0.04), 0.11, "fail", id="qn-light-over"),
    pytest.param(gating_params(qn_light=0.09, qn_full=0.03), 0.09, "pass", id="qn-light-under"),
    pytest.param(gating_params(qn_light=0.04, qn_full=0.11), 0.11, "fail", id="qn-full-over"),
    pytest.param(gating_params(qn_light=0.03, qn_full=0.09), 0.09, "pass", id="qn-full-under"),
    pytest.param(gating_params(q_light=0.11, qn_light=0.05), 0.11, "fail", id="q-over-qn-same-instance"),
    pytest.param(gating_params(q_light=0.05, qn_light=0.11), 0.11, "fail", id="qn-over-q-same-instance"),
    pytest.param(gating_params(q_light=0.05, qn_full=0.11), 0.11, "fail", id="qn-full-over-q-light"),
    pytest.param(gating_params(q_full=0.11, qn_light=0.05), 0.11, "fail", id="q-full-over-qn-light"),
    pytest.param(gating_params(q_light=-0.11), 0.11, "fail", id="q-light-below-ground"),
    pytest.param(gating_params(q_full=-0.11), 0.11, "fail", id="q-full-below-ground"),
    pytest.param(gating_params(qn_light=-0.11), 0.11, "fail", id="qn-light-above-vdd"),
    pytest.param(gating_params(qn_full=-0.11), 0.11, "fail", id="qn-full-above-vdd"),
    pytest.param(gating_params(qn_full=0.11, after_preset=0), 0.11, "fail", id="before-preset"),
]


@pytest.mark.parametrize("params, expected, verdict", GATING_CASES)
def test_gating_takes_worst_excursion(tmp_path, params, expected, verdict):
    run = bench(tmp_path, "gating.sp", "bench_gating.sp", params)

    # the load probe of the stand-in lifts Q by 1e-4 of vdd while CLK is high
    assert run.figure("dev_frac") == pytest.approx(expected, abs=5e-4)
    assert run.verdict("dev_frac", GATING_MAX) == verdict
def test_gating_open_q_fails(tmp_path):
    run = bench(tmp_path, "gating.sp", "bench_open_q.sp")
    assert run.verdict("dev_frac", GATING_MAX) == "fail"


# delays.sp

@pytest.mark.parametrize("params", [
    pytest.param(delay_params(30, 30, 30, 30, 30, 30), id="equal"),
    pytest.param(delay_params(40, 25, 33, 47, 18, 61), id="q-rise-slow-qn-fall-slow"),
    pytest.param(delay_params(20, 45, 52, 28, 61, 18), id="q-fall-slow-qn-rise-slow"),
])
def test_delays_read_own_edges(tmp_path, params):
    run = bench(tmp_path, "delays.sp", "bench_delays.sp", params)
    for figure, delay in DELAYS.items():
        assert run.figure(figure) == pytest.approx(params[delay], abs=0.1), figure


def test_delays_stuck_outputs_fail(tmp_path):
    run = bench(tmp_path, "delays.sp", "bench_stuck.sp")
    assert run.errors
    for figure in DELAYS:
        assert run.fails(figure), figure
        assert run.figures.get(figure) is None, figure


def test_delays_not_edge_triggered_fails(tmp_path):
    run = bench(tmp_path, "delays.sp", "bench_latch.sp")
    assert any(run.fails(figure) for figure in DELAYS) or all(run.figures[figure] > 0 for figure in DELAYS)


# missing and garbled inputs

DECKS = [
    pytest.param("preset_idd.sp", "bench_preset.sp", preset_params("clk1_d1", 1.0), ["idd_ua"], id="preset"),
    pytest.param("gating.sp", "bench_gating.sp", gating_params(), ["dev_frac"], id="gating"),
    pytest.param("delays.sp", "bench_delays.sp", delay_params(30, 30, 30, 30, 30, 30), list(DELAYS), id="delays"),
]
DIVIDER_DECKS = [
    pytest.param("preset_idd_div2.sp", "bench_div2_preset.sp", {"current_clk1": 1.0, "current_clk0": 2.0, "edge_cap": 0},
                 ["idd_ua"], id="preset_div2"),
    pytest.param("delays_div2.sp", "bench_div2_delays.sp", delay_params(30, 30, 30, 30, 30, 30), list(DELAYS),
                 id="delays_div2"),
]


def assert_no_figure(run, figures):
    assert run.returncode != 0 or run.errors, run.log[-4000:]
    for figure in figures:
        assert run.fails(figure), figure
        assert run.figures.get(figure) is None, figure


@pytest.mark.parametrize("deck, stand_in, params, figures", DECKS + DIVIDER_DECKS)
def test_good_stand_in_runs_clean(tmp_path, deck, stand_in, params, figures):
    run = bench(tmp_path, deck, stand_in, params)
    for figure in figures:
        run.figure(figure)


@pytest.mark.parametrize("deck, stand_in, params, figures", DECKS + DIVIDER_DECKS)
def test_no_cell_fails(tmp_path, deck, stand_in, params, figures):
    assert_no_figure(bench(tmp_path, deck, None, params), figures)


@pytest.mark.parametrize("deck, stand_in, params, figures", DECKS)
def test_missing_port_fails(tmp_path, deck, stand_in, params, figures):
    assert_no_figure(bench(tmp_path, deck, "bench_no_vss.sp", params), figures)


@pytest.mark.parametrize("deck, stand_in, params, figures", DIVIDER_DECKS)
def test_divider_missing_port_fails(tmp_path, deck, stand_in, params, figures):
    assert_no_figure(bench(tmp_path, deck, "bench_div2_no_vss.sp", params), figures)


@pytest.mark.parametrize("deck, stand_in, params, figures", DECKS + DIVIDER_DECKS)
def test_aborted_transient_fails(tmp_path, deck, stand_in, params, figures):
    runaway = "bench_div2_runaway.sp" if "div2" in deck else "bench_runaway.sp"
    assert_no_figure(bench(tmp_path, deck, runaway, params), figures)


@pytest.mark.parametrize("deck, stand_in, params, figures", DECKS + DIVIDER_DECKS)
def test_missing_vdd_fails(tmp_path, deck, stand_in, params, figures):
    assert_no_figure(bench(tmp_path, deck, stand_in, params, vdd=None), figures)


# on_set.sh

def on_set(tmp_path, deck, netlist, params=None, unset=(), empty=()):
    """Runs benches/on_set.sh from the project root, with the SIGNOFF_* files in tmp_path."""
    header = tmp_path / "header.sp"
    lines = ["* stand-in header", f".param vdd={VDD}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    header.write_text("\n".join(lines) + "\n")

    netlist_path = tmp_path / "netlist.sp"
    if netlist is not None:
        netlist_path.write_text(netlist)
    run_dir = tmp_path / "run"
    run_dir.mkdir()

    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist_path),
                       SIGNOFF_DIR=str(run_dir))
    for name in unset:
        del environment[name]
    for name in empty:
        environment[name] = ""
    done = subprocess.run(["sh", "benches/on_set.sh", deck, CELL, SET_CELL], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^([a-z_0-9]+) = (\S*)$", done.stdout, re.MULTILINE))
    return done, figures


def set_netlist(stand_in):
    """A stand-in under the parameter set's cell name, as the set's netlist holds it."""
    return (CASES / stand_in).read_text().replace(f".subckt {CELL} ", f".subckt {SET_CELL} ")


def broken_model_netlist():
    text = set_netlist("bench_stuck.sp")
    return text.replace(".ends", "Mbroken Q CLK VSS VSS no_such_model w=1u l=0.13u\n.ends")


@pytest.mark.parametrize("deck, stand_in, params, figure, expected", [
    pytest.param("benches/preset_idd.sp", "bench_preset.sp", preset_params("clk0_d1", 5.05), "idd_ua", 5.05,
                 id="preset"),
    pytest.param("benches/gating.sp", "bench_gating.sp", gating_params(q_full=0.11), "dev_frac", 0.11,
                 id="gating"),
])
def test_on_set_prints_figures(tmp_path, deck, stand_in, params, figure, expected):
    done, figures = on_set(tmp_path, deck, set_netlist(stand_in), params)
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures[figure]) == pytest.approx(expected, rel=5e-3)


def test_on_set_without_deck_fails(tmp_path):
    done, figures = on_set(tmp_path, "benches/no_such_deck.sp", set_netlist("bench_preset.sp"),
                           preset_params("clk1_d1", 1.0))
    assert done.returncode != 0
    assert not figures


@pytest.mark.parametrize("how", ["unset", "empty"])
@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_on_set_without_environment_fails(tmp_path, name, how):
    settings = {"unset": [name]} if how == "unset" else {"empty": [name]}
    done, figures = on_set(tmp_path, "benches/preset_idd.sp", set_netlist("bench_preset.sp"),
                           preset_params("clk1_d1", 1.0), **settings)
    assert done.returncode != 0
    assert not figures


@pytest.mark.parametrize("deck, netlist", [
    pytest.param("benches/preset_idd.sp", None, id="no-netlist-file"),
    pytest.param("benches/preset_idd.sp", "this line is no SPICE\n", id="garbled"),
    pytest.param("benches/preset_idd.sp", (CASES / "bench_preset.sp").read_text(), id="cell-not-renamed"),
    pytest.param("benches/gating.sp", set_netlist("bench_no_vss.sp"), id="missing-port"),
    pytest.param("benches/gating.sp", broken_model_netlist(), id="unknown-model"),
    pytest.param("benches/delays.sp", set_netlist("bench_stuck.sp"), id="failed-measure"),
    pytest.param("benches/gating.sp", set_netlist("bench_runaway.sp"), id="aborted-transient"),
])
def test_on_set_failed_simulation_fails(tmp_path, deck, netlist):
    done, _ = on_set(tmp_path, deck, netlist, preset_params("clk1_d1", 1.0))
    assert done.returncode != 0


def test_on_set_open_q_fails(tmp_path):
    done, _ = on_set(tmp_path, "benches/gating.sp", set_netlist("bench_open_q.sp"))
    assert done.returncode != 0


# the divider's decks

@pytest.mark.parametrize("largest, verdict", [(5.05, "fail"), (4.95, "pass")])
@pytest.mark.parametrize("worst", ["clk1", "clk0"])
def test_divider_preset_takes_largest_state(tmp_path, worst, largest, verdict):
    params = {"current_clk1": 1.0, "current_clk0": 1.0, "edge_cap": 0}
    params[f"current_{worst}"] = largest
    run = bench(tmp_path, "preset_idd_div2.sp", "bench_div2_preset.sp", params)

    for state in ("clk1", "clk0"):
        assert run.figure(f"idd_{state}_ua") == pytest.approx(params[f"current_{state}"], rel=1e-4), state
    assert run.figure("idd_ua") == pytest.approx(largest, rel=1e-4)
    assert run.verdict("idd_ua", PRESET_MAX) == verdict


def test_divider_preset_windows_hold_no_edge(tmp_path):
    params = {"current_clk1": 4.0, "current_clk0": 3.0, "edge_cap": "20f"}
    run = bench(tmp_path, "preset_idd_div2.sp", "bench_div2_preset.sp", params)
    assert run.figure("idd_ua") == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("params", [
    pytest.param(delay_params(30, 30, 30, 30, 30, 30), id="equal"),
    pytest.param(delay_params(40, 25, 33, 47, 18, 61), id="q-rise-slow-qn-fall-slow"),
    pytest.param(delay_params(20, 45, 52, 28, 61, 18), id="q-fall-slow-qn-rise-slow"),
])
def test_divider_delays_read_own_edges(tmp_path, params):
    run = bench(tmp_path, "delays_div2.sp", "bench_div2_delays.sp", params)
    for figure, delay in DELAYS.items():
        assert run.figure(figure) == pytest.approx(params[delay], abs=0.1), figure
