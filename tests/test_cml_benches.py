import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
CDL = ROOT / "cells" / "lo_cml2cmos_1" / "lo_cml2cmos_1.cdl"

VDD = 1.2
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)", re.MULTILINE)
ERROR = re.compile(r"^\s*error\b|error:", re.IGNORECASE)


# load replicas of cml2cmos_dc.sp against the cell

def rppd_cards(text):
    """Name to (nets, {w, l, b, m}) of every rppd instance."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("X") and words[4] == "rppd":
            found[words[0]] = ([net.lower() for net in words[1:4]], dict(word.split("=", 1) for word in words[5:]))
    return found


def replica_differences(cell_text, deck_text):
    """What differs between the cell's rppd loads and the bench's replicas, as phrases."""
    cell, bench = rppd_cards(cell_text), rppd_cards(deck_text)
    differences = []
    for replica, net in (("XRn", "on"), ("XRp", "op")):
        if not re.search(rf"(?m)^E\w+ vdd \S+ vdd xdut\.{net} 1$", deck_text):
            differences.append(f"no source drives {replica} from {net}")
        loads = [card for card in cell.values() if net in card[0][:2]]
        if len(loads) != 1 or replica not in bench:
            differences.append(f"{net} has {len(loads)} loads, {replica} is {'there' if replica in bench else 'missing'}")
            continue
        (nets, sizes), (replica_nets, replica_sizes) = loads[0], bench[replica]
        if [node for node in nets[:2] if node != net] != ["vdd"] or replica_nets[0] != "vdd":
            differences.append(f"{net} load or {replica} does not hang from VDD")
        if {"vss": "0"}.get(nets[2], nets[2]) != {"vss": "0"}.get(replica_nets[2], replica_nets[2]):
            differences.append(f"{replica} body on {replica_nets[2]}, the cell's on {nets[2]}")
        differences += [f"{replica} {key}" for key in ("w", "l", "b", "m") if replica_sizes.get(key) != sizes.get(key)]
    return differences


def test_replicas_match_the_cell_loads():
    assert replica_differences(CDL.read_text(), (BENCHES / "cml2cmos_dc.sp").read_text()) == []


@pytest.mark.parametrize("edit", [
    pytest.param(lambda text: re.sub(r"(XR1 .*?) w=\S+", r"\1 w=0.6u", text), id="width"),
    pytest.param(lambda text: re.sub(r"(XR2 .*?) l=\S+", r"\1 l=4u", text), id="length"),
    pytest.param(lambda text: re.sub(r"(XR1 \S+ \S+) \S+", r"\1 VDD", text), id="body"),
    pytest.param(lambda text: re.sub(r"(?m)^XR2 .*\n", "", text), id="load-missing"),
])
def test_replica_check_sees_a_changed_load(edit):
    changed = edit(CDL.read_text())
    assert changed != CDL.read_text()
    assert replica_differences(changed, (BENCHES / "cml2cmos_dc.sp").read_text())


# cml2cmos_dc.sp with the stand-in

class Run:
    def __init__(self, returncode, log):
        self.returncode = returncode
        self.log = log
        self.figures = {name: value for name, value in FIGURE.findall(log)}
        self.errors = [line for line in log.splitlines() if ERROR.search(line)]

    def figure(self, name):
        assert self.returncode == 0 and not self.errors, self.log[-4000:]
        return float(self.figures[name])


def dc_bench(tmp_path, stand_in=True, **params):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, and the bench needs the kit's models")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    _, load = rppd_cards(CDL.read_text())["XR1"]
    values = {"sense": 1, "y_high": 1.0, "y_low": 0.0, "y_idle_high": 1.0, "y_idle_low": 0.0,
              "i_on": 100e-6, "i_op": 100e-6, "load_w": load["w"], "load_l": load["l"]} | params
    title, *body = (BENCHES / "cml2cmos_dc.sp").read_text().splitlines()
    head = [title, f".lib {models}/models/cornerMOSlv.lib mos_tt", f".lib {models}/models/cornerRES.lib res_typ",
            f".param vdd={VDD}", ".param " + " ".join(f"{name}={value}" for name, value in values.items())]
    if stand_in:
        head.append(f".include {CASES / 'bench_cml2cmos.sp'}")
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "run.sp").write_text("\n".join(head + body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    return Run(done.returncode, done.stdout + done.stderr)


def test_good_stand_in(tmp_path):
    run = dc_bench(tmp_path)
    assert run.figure("polarity") == 1
    assert run.figure("swing_frac") == pytest.approx(1.0, abs=1e-6)
    assert run.figure("idle_ok") == 1
    assert run.figure("tail_ua") == pytest.approx(200, rel=1e-4)


def test_inverted_cell_fails_polarity(tmp_path):
    run = dc_bench(tmp_path, sense=-1)
    assert run.figure("polarity") == 0
    assert "hyst_mv" not in run.figures


@pytest.mark.parametrize("y_high, y_low, polarity", [(0.91, 0.0, 1), (0.89, 0.0, 0), (1.0, 0.09, 1), (1.0, 0.11, 0)])
def test_polarity_levels_just_inside_and_past(tmp_path, y_high, y_low, polarity):
    run = dc_bench(tmp_path, y_high=y_high, y_low=y_low)
    assert run.figure("polarity") == polarity
    assert run.figure("swing_frac") == pytest.approx(y_high - y_low, abs=1e-6)


@pytest.mark.parametrize("idle_high, idle_low, verdict", [
    pytest.param(0.91, 0.0, 1, id="above-inside"),
    pytest.param(0.89, 0.0, 0, id="above-past"),
    pytest.param(1.0, 0.09, 1, id="below-inside"),
    pytest.param(1.0, 0.11, 0, id="below-past"),
    pytest.param(0.5, 0.0, 0, id="mid-after-above"),
    pytest.param(1.0, 0.5, 0, id="mid-after-below"),
    pytest.param(0.0, 0.0, 1, id="always-low"),
    pytest.param(1.0, 1.0, 1, id="always-high"),
])
def test_idle_from_both_sides(tmp_path, idle_high, idle_low, verdict):
    assert dc_bench(tmp_path, y_idle_high=idle_high, y_idle_low=idle_low).figure("idle_ok") == verdict


@pytest.mark.parametrize("i_on, i_op", [(150e-6, 50e-6), (50e-6, 150e-6)])
def test_tail_sums_both_loads(tmp_path, i_on, i_op):
    assert dc_bench(tmp_path, i_on=i_on, i_op=i_op).figure("tail_ua") == pytest.approx(200, rel=1e-4)


def test_hysteresis_of_stand_in(tmp_path):
    # the stand-in holds its state within 50 mV each side of equal inputs
    assert dc_bench(tmp_path).figure("hyst_mv") == pytest.approx(100, abs=1)


def test_no_cell_fails(tmp_path):
    run = dc_bench(tmp_path, stand_in=False)
    assert run.returncode != 0 or run.errors
    assert "polarity" not in run.figures


# tail current against the mirror ratio, by hand

RECORDED = CASES / "benches" / "cml2cmos_dc_typ.log"
UNIT_CURRENT_UA = 50.0


def widths(text, names):
    """Total w in um of the named M cards of a CDL or deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    assert set(found) == set(names), f"{sorted(set(names) - set(found))} missing"
    return found


def mirror_ratio():
    """Tail width (the pair's and the hysteresis pair's) over the width of the bias diode in the bench."""
    tails = widths(CDL.read_text(), {"MN3", "MN6"})
    diode = widths((BENCHES / "cml2cmos_dc.sp").read_text(), {"XMB"})["XMB"]
    return (tails["MN3"] + tails["MN6"]) / diode


def recorded(name, text):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_tail_current_follows_the_mirror_ratio():
    # four units of 5.1 um under one diode of 5.1 um at 50 uA: 200 uA, and the typical run gave 200.8 uA
    assert mirror_ratio() == pytest.approx(4.0)
    tail = recorded("tail_ua", RECORDED.read_text())
    assert tail == pytest.approx(mirror_ratio() * UNIT_CURRENT_UA, rel=0.05)


def test_tail_current_is_the_sum_of_both_loads():
    # the replica sources read the two load currents; their sum is the figure
    text = RECORDED.read_text()
    loads = [float(re.search(rf"^{name}#branch\s+(\S+)$", text, re.MULTILINE).group(1)) for name in ("vp", "vn")]
    assert recorded("tail_ua", text) == pytest.approx(1e6 * sum(loads), rel=1e-3)


@pytest.mark.parametrize("garble", ["tail_ua = \n", "tail_ua = 1.0\ntail_ua = 2.0\n", ""])
def test_a_garbled_record_fails(tmp_path, garble):
    with pytest.raises(AssertionError):
        recorded("tail_ua", re.sub(r"(?m)^tail_ua = .*\n", garble, RECORDED.read_text()))
