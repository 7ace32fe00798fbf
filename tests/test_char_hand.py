"""CLK to Q_N of lo_tspc_dfsbp_1 in the typical Liberty against a hand calculation on its output inverter."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import char.__main__ as characteriser
from char import sim, specify, tables
from char.sim import CharError
from char.tables import FIRST, STOP, TRAN, body, deck

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "localclockcells_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "lo_tspc_dfsbp_1.spice"
CELL = "lo_tspc_dfsbp_1"

# step-input model against the characterised slope, and the intrinsic term against the stage delay
SLOPE_TOLERANCE = 0.10
INTRINSIC_TOLERANCE = 0.30

# drain geometry of the charge devices (base, more area, more perimeter)
BASE_AREA = 0.5e-12
BASE_PERIMETER = 2e-6
AREA_STEP = 1e-12
PERIMETER_STEP = 4e-6

DECK = """\
* output devices of lo_tspc_dfsbp_1 on their own
.lib {models}/cornerMOSlv.lib mos_tt
.temp {temp}
.param vdd={vdd}

* on-current over the output swing, both drains at the sweep voltage
vout out 0 0
vgate gate 0 {{vdd}}
vsupply supply 0 {{vdd}}
vsensen out dn 0
vsensep out dp 0
Xn dn gate 0 0 sg13_lv_nmos w=0.74u l=0.13u
Xp dp 0 supply supply sg13_lv_pmos w=1.12u l=0.13u

* drain charge of off devices while the drain falls from vdd to vdd/2
vramp ramp 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{vdd/2}})
vqn0 ramp qn0 0
vqn1 ramp qn1 0
vqn2 ramp qn2 0
vqp0 ramp qp0 0
vqp1 ramp qp1 0
vqp2 ramp qp2 0
Xqn0 qn0 0 0 0 sg13_lv_nmos w=0.74u l=0.13u ad={a0} pd={p0} as=0.2p ps=1u
Xqn1 qn1 0 0 0 sg13_lv_nmos w=0.74u l=0.13u ad={a1} pd={p0} as=0.2p ps=1u
Xqn2 qn2 0 0 0 sg13_lv_nmos w=0.74u l=0.13u ad={a0} pd={p1} as=0.2p ps=1u
Xqp0 qp0 supply supply supply sg13_lv_pmos w=1.12u l=0.13u ad={a0} pd={p0} as=0.2p ps=1u
Xqp1 qp1 supply supply supply sg13_lv_pmos w=1.12u l=0.13u ad={a1} pd={p0} as=0.2p ps=1u
Xqp2 qp2 supply supply supply sg13_lv_pmos w=1.12u l=0.13u ad={a0} pd={p1} as=0.2p ps=1u

.control
set num_threads=1
dc vout 0 {vdd} {step}
let idn = i(vsensen)
let idp = -i(vsensep)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt idn idp
tran 10p 2n
meas tran qn0 integ i(vqn0) from=1n to=2n
meas tran qn1 integ i(vqn1) from=1n to=2n
meas tran qn2 integ i(vqn2) from=1n to=2n
meas tran qp0 integ i(vqp0) from=1n to=2n
meas tran qp1 integ i(vqp1) from=1n to=2n
meas tran qp2 integ i(vqp2) from=1n to=2n
echo "@charge nmos $&qn0 $&qn1 $&qn2"
echo "@charge pmos $&qp0 $&qp1 $&qp2"
.endc
.end
"""
SWEEP_STEP = 0.01

# the point of the stage run (ns, pF), and the net that drives the last stage
STAGE_SLEW = 0.02
STAGE_LOAD = 0.001
STAGE_INPUT = "cn"
# the stage run repeats the Liberty's figure at that point
RERUN_TOLERANCE = 0.01

ERROR = re.compile(r"^\s*error\b|\berror:|failed!|\bsingular\b|timestep too small|aborted", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class HandError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing; run make")
    return path.read_text()


def finite(word):
    try:
        value = float(word)
    except ValueError:
        raise HandError(f"not a number: {word!r}")
    if not math.isfinite(value):
        raise HandError(f"not a finite number: {word!r}")
    return value


# Liberty, through the reader of char/specify.py

def library(text):
    try:
        return specify.parse_liberty(text, LIBERTY.name)
    except CharError as error:
        raise HandError(str(error)) from None


def table(text, cell, pin, related, kind):
    """index_1, index_2 and rows of one rising_edge table of the pin."""
    try:
        found = specify.Cell(library(text), cell, LIBERTY.name).table(pin, "rising_edge", related, kind)
    except CharError as error:
        raise HandError(str(error)) from None
    slews, loads = [float(x) for x in found.index_1], [float(x) for x in found.index_2 or []]
    for name, values in (("index_1", slews), ("index_2", loads)):
        if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise HandError(f"{pin} {kind} {name} is not ascending: {values}")
    return slews, loads, [[float(x) for x in row] for row in found.rows]


def slopes(slews, loads, rows):
    """d(delay)/d(load) between the two largest loads for every input slew, in ohm."""
    return [(row[-1] - row[-2]) * 1e-9 / ((loads[-1] - loads[-2]) * 1e-12) for row in rows]


# extracted netlist

def value(word):
    match = VALUE.match(word)
    if not match:
        raise HandError(f"not a SPICE value: {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(text, net, switching, per_area, per_perimeter):
    """Drain junction and wiring capacitance on net, with what was counted.

    A coupling capacitor to the switching input counts twice, since that net swings the other way.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    junction, wiring, counted = 0.0, 0.0, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) >= 6:
            drain, gate, source, _ = words[1:5]
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(words[5])
            if kind is None or net not in (drain, gate, source):
                continue
            if gate == net:
                raise HandError(f"{words[0]} has its gate on {net}; the sum counts drains only")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            for terminal, side in ((drain, "d"), (source, "s")):
                if terminal == net:
                    if f"a{side}" not in params or f"p{side}" not in params:
                        raise HandError(f"{words[0]} has no a{side}/p{side}")
                    area, perimeter = value(params[f"a{side}"]), value(params[f"p{side}"])
                    junction += per_area[kind] * area + per_perimeter[kind] * perimeter
                    counted.append(words[0])
        elif words[0][0] in "Cc" and len(words) >= 4 and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            weight = 2 if other == switching else 1
            wiring += weight * value(words[3])
            counted.append(words[0])
    if not any(name[0] in "Xx" for name in counted):
        raise HandError(f"no device junction on {net}")
    return junction, wiring, counted


# ngspice

def run_devices(folder, vdd, temp):
    """Runs the device deck at vdd and temp and returns (returncode, log, sweep text)."""
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise HandError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    ngspice_dir = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (ngspice_dir / "models" / "cornerMOSlv.lib").is_file():
        raise HandError(f"no ihp-sg13g2 models under {ngspice_dir}")

    folder = Path(folder)
    shutil.copy(ngspice_dir / ".spiceinit", folder / ".spiceinit")
    (folder / "devices.sp").write_text(DECK.format(
        models=ngspice_dir / "models", temp=temp, vdd=vdd, step=SWEEP_STEP, a0=BASE_AREA,
        a1=BASE_AREA + AREA_STEP, p0=BASE_PERIMETER, p1=BASE_PERIMETER + PERIMETER_STEP))
    env = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=60)
    sweep = folder / "sweep.txt"
    return done.returncode, done.stdout + done.stderr, sweep.read_text() if sweep.is_file() else ""


class Devices:
    """On-current sweep and junction capacitance of the output devices, from one device run."""

    def __init__(self, returncode, log, sweep, vdd):
        errors = [line for line in log.splitlines() if ERROR.search(line)]
        if returncode != 0 or errors:
            raise HandError(f"ngspice exit {returncode}: {errors[:3]}")

        self.vdd = vdd
        self.points = []
        lines = sweep.splitlines()
        if not lines or lines[0].split()[1:] != ["idn", "idp"]:
            raise HandError("the sweep has no idn and idp columns")
        for line in lines[1:]:
            words = line.split()
            if len(words) != 3:
                raise HandError(f"sweep line {line!r}")
            self.points.append(tuple(finite(word) for word in words))
        if len(self.points) < 2 or abs(self.points[-1][0] - vdd) > 1e-9:
            raise HandError("the sweep does not reach vdd")

        charges = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] == "@charge":
                charges[words[1]] = [finite(word) for word in words[2:]]
        if set(charges) != {"nmos", "pmos"}:
            raise HandError(f"charge lines for {sorted(charges)} only")

        # the drain falls by vdd/2, so each charge is negative
        swing = -vdd / 2
        self.per_area, self.per_perimeter = {}, {}
        for kind, (base, area, perimeter) in charges.items():
            self.per_area[kind] = (area - base) / (AREA_STEP * swing)
            self.per_perimeter[kind] = (perimeter - base) / (PERIMETER_STEP * swing)
            if self.per_area[kind] <= 0 or self.per_perimeter[kind] <= 0:
                raise HandError(f"{kind} junction capacitance is not positive")

    def on_current(self, kind):
        """Drain current at |vgs| = |vds| = vdd."""
        return self.points[-1][1] if kind == "nmos" else self.points[0][2]

    def swing_time(self, kind, low, high):
        """Integral of dv / I(v) over the output from low to high, in ohm: seconds per farad of load."""
        column = 1 if kind == "nmos" else 2
        inside = [(point[0], point[column]) for point in self.points if low - 1e-9 <= point[0] <= high + 1e-9]
        if not inside or abs(inside[0][0] - low) > 1e-9 or abs(inside[-1][0] - high) > 1e-9:
            raise HandError(f"the sweep has no points at {low} and {high} V")
        if any(current <= 0 for _, current in inside):
            raise HandError(f"{kind} current is not positive between {low} and {high} V")
        return sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(inside, inside[1:]))


def agrees(characterised, hand, tolerance):
    return abs(characterised / hand - 1) <= tolerance


# fixtures

@pytest.fixture(scope="module")
def liberty():
    return read(LIBERTY)


@pytest.fixture(scope="module")
def corner(liberty):
    attributes = library(liberty).attributes
    return finite(attributes["nom_voltage"]), finite(attributes["nom_temperature"])


@pytest.fixture(scope="module")
def devices(tmp_path_factory, corner):
    vdd, temp = corner
    return Devices(*run_devices(tmp_path_factory.mktemp("devices"), vdd, temp), vdd)


# output swing of each table, as fractions of vdd
WINDOWS = {
    "cell_fall": ("nmos", 0.5, 1.0),
    "cell_rise": ("pmos", 0.0, 0.5),
    "fall_transition": ("nmos", 0.2, 0.8),
    "rise_transition": ("pmos", 0.2, 0.8),
}
OTHER = {"cell_fall": "cell_rise", "cell_rise": "cell_fall", "fall_transition": "rise_transition",
         "rise_transition": "fall_transition"}


def hand_slope(devices, kind):
    device, low, high = WINDOWS[kind]
    return devices.swing_time(device, low * devices.vdd, high * devices.vdd)


# the hand figures against the Liberty

def test_typical_corner(corner):
    assert corner == (1.2, 25.0)


@pytest.mark.parametrize("kind", WINDOWS)
def test_load_slope_meets_hand(liberty, devices, kind):
    hand = hand_slope(devices, kind)
    for slope in slopes(*table(liberty, CELL, "Q_N", "CLK", kind)):
        assert agrees(slope, hand, SLOPE_TOLERANCE), f"{kind}: {slope:.1f} ohm against {hand:.1f} ohm"


@pytest.mark.parametrize("kind", WINDOWS)
def test_load_slope_of_other_edge_misses(liberty, devices, kind):
    other = hand_slope(devices, OTHER[kind])
    for slope in slopes(*table(liberty, CELL, "Q_N", "CLK", kind)):
        assert not agrees(slope, other, SLOPE_TOLERANCE), f"{kind}: {slope:.1f} ohm against {other:.1f} ohm"


@pytest.mark.parametrize("kind", WINDOWS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_load_slope_off_by_two_misses(liberty, devices, kind, factor):
    hand = hand_slope(devices, kind)
    for slope in slopes(*table(liberty, CELL, "Q_N", "CLK", kind)):
        assert not agrees(factor * slope, hand, SLOPE_TOLERANCE)


# the last stage in the extracted netlist

def stage_deck(setting, netlist):
    """CLK to Q_N at one point as tables.delay_table drives it, Q unloaded, with the rise of cn probed."""
    try:
        cell = characteriser.cell_of(CELL, netlist)
        grid = characteriser.grid_of(CELL)
    except CharError as error:
        raise HandError(str(error)) from None
    sources = tables.clock_sources(cell)
    params = {"sclk": STAGE_SLEW * 1e-9, "sfast": grid.slews[0] * 1e-9, "cl": STAGE_LOAD * 1e-12}
    middle = setting["vdd"] / 2
    start = FIRST - STAGE_SLEW * 1e-9 / 1.2
    control = [
        TRAN.format(stop=f"{STOP:.6g}"),
        f"meas tran qn when v({cell.net(cell.qn)})={middle:.6g} fall=1 from={start:.6g}",
        f"meas tran input when v(xdut.{STAGE_INPUT})={middle:.6g} rise=1 from={start:.6g}",
        f"meas tran level find v({cell.net(cell.qn)}) at={tables.settled_first(grid):.6g}",
        'echo "@stage $&qn $&input $&level"',
    ]
    title = f"{CELL} {cell.clock} to {cell.qn} with {STAGE_INPUT} probed"
    return deck(title, setting, netlist, params, body(cell, sources, loads=("0", "{cl}")), control)


def read_stage(log, vdd):
    """Times (s) at which Q_N falls and cn rises through half vdd after the first clock edge."""
    try:
        found = [words for kind, words in sim.marks(log) if kind == "stage"]
        if len(found) != 1 or len(found[0]) != 3:
            raise HandError(f"the stage run printed {found}, not one line of three figures")
        fall, rise, level = (sim.number(word) for word in found[0])
    except CharError as error:
        raise HandError(str(error)) from None
    if not tables.holds("fall", level, vdd):
        raise HandError(f"Q_N stands at {level:.3g} V after its fall")
    if not FIRST < rise < fall:
        raise HandError(f"{STAGE_INPUT} rises at {rise:.4g} s and Q_N falls at {fall:.4g} s after the edge at "
                        f"{FIRST:.4g} s")
    return fall, rise


def run_stage(folder, setting):
    """Runs the stage deck on the extracted netlist and returns (Q_N fall, cn rise) in s."""
    read(NETLIST)
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on PATH")
    try:
        log, _ = sim.run(folder, stage_deck(setting, NETLIST))
    except CharError as error:
        raise HandError(str(error)) from None
    return read_stage(log, setting["vdd"])


@pytest.fixture(scope="module")
def stage(tmp_path_factory, corner):
    try:
        setting = sim.corner("typ")
    except CharError as error:
        raise HandError(str(error)) from None
    if (setting["vdd"], setting["temp"]) != corner:
        raise HandError(f"the typ corner is {setting['vdd']} V and {setting['temp']} C, the Liberty's {corner}")
    return run_stage(tmp_path_factory.mktemp("stage"), setting)


def test_stage_run_repeats_the_liberty(liberty, stage):
    slews, loads, rows = table(liberty, CELL, "Q_N", "CLK", "cell_fall")
    assert (slews[0], loads[0]) == (STAGE_SLEW, STAGE_LOAD)
    fall, _ = stage
    assert agrees((fall - FIRST) * 1e9, rows[0][0], RERUN_TOLERANCE)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "R_eff x (junction + wiring + load) on Q_N gives 5.29 ps, and Q_N falls 30.45 ps after cn rises through half "
    "vdd at 1 fF: at this load the stage follows the 52 ps rise of cn, which a step-input model leaves out, and "
    "Q_N only starts to fall once cn is past 0.72 V"))
def test_intrinsic_delay_meets_hand(devices, stage):
    junction, wiring, _ = net_capacitance(read(NETLIST), "Q_N", STAGE_INPUT, devices.per_area,
                                          devices.per_perimeter)
    slope = hand_slope(devices, "cell_fall")
    fall, rise = stage
    share = fall - rise
    hand = slope * (junction + wiring + STAGE_LOAD * 1e-12)
    assert agrees(share, hand, INTRINSIC_TOLERANCE), f"{share * 1e12:.2f} ps against {hand * 1e12:.2f} ps"


def test_net_q_n_sums_both_drains_and_its_wiring():
    _, _, counted = net_capacitance(read(NETLIST), "Q_N", STAGE_INPUT, PER_AREA, PER_PERIMETER)
    assert sorted(counted) == sorted(["X0", "X3", "Cw23", "Cw28", "Cw29", "Cw30", "Cw31"])


# the check and its parsers

@pytest.mark.parametrize("ratio, verdict", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False), (2.0, False), (0.5, False),
])
def test_agreement_limits(ratio, verdict):
    assert agrees(ratio * 3000.0, 3000.0, SLOPE_TOLERANCE) is verdict


SMALL_NETLIST = """\
.subckt small A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=2u as=9p ps=9u w=0.74u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos ad=9p pd=9u as=0.5p
+ ps=3u w=1.12u l=0.13u
X2 VDD A b VDD sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=1.12u l=0.13u
Cw0 A Y 1e-16
Cw1 VSS Y 2e-16
Cw2 A b 5e-16
.ends
"""
PER_AREA = {"nmos": 1e-3, "pmos": 2e-3}
PER_PERIMETER = {"nmos": 1e-11, "pmos": 3e-11}


def test_sum_takes_drain_and_source_sides():
    junction, wiring, counted = net_capacitance(SMALL_NETLIST, "Y", "A", PER_AREA, PER_PERIMETER)
    assert junction == pytest.approx(1e-3 * 1e-12 + 1e-11 * 2e-6 + 2e-3 * 0.5e-12 + 3e-11 * 3e-6)
    assert wiring == pytest.approx(2 * 1e-16 + 2e-16)
    assert sorted(counted) == ["Cw0", "Cw1", "X0", "X1"]


@pytest.mark.parametrize("changes", [
    pytest.param([("X0 Y A VSS", "X0 VSS Y A")], id="gate-on-net"),
    pytest.param([("ad=1p", "ad=1q")], id="garbled-value"),
    pytest.param([("ad=1p pd=2u", "pd=2u")], id="no-area"),
    pytest.param([("X0 Y A VSS", "X0 n1 A VSS"), ("X1 VDD A Y", "X1 VDD A n2")], id="no-device"),
])
def test_garbled_netlist_fails(changes):
    text = SMALL_NETLIST
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(HandError):
        net_capacitance(text, "Y", "A", PER_AREA, PER_PERIMETER)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandError):
        read(tmp_path / "lo_tspc_dfsbp_1.spice")


def test_liberty_tables_are_told_apart(liberty):
    fall = table(liberty, CELL, "Q_N", "CLK", "cell_fall")
    assert fall[0] == [0.02, 0.05, 0.1, 0.2, 0.4] and fall[1] == [0.001, 0.004, 0.01, 0.02, 0.04]
    assert len(fall[2]) == 5 and all(len(row) == 5 for row in fall[2])
    others = [table(liberty, CELL, "Q_N", "CLK", "cell_rise"), table(liberty, CELL, "Q", "CLK", "cell_fall"),
              table(liberty, CELL, "Q_N", "CLK", "fall_transition")]
    assert all(other[2] != fall[2] for other in others)


@pytest.mark.parametrize("change", [
    pytest.param(("pin (Q_N)", "pin (QN)"), id="no-pin"),
    pytest.param(('"0.14846, ', '"0.14846x, '), id="garbled-value"),
    pytest.param(('"0.14846, ', '"nan, '), id="not-finite"),
    pytest.param(('"0.14846, 0.15817, ', '"0.14846, '), id="short-row"),
    pytest.param(('index_2 ("0.001, 0.004, 0.01, 0.02, 0.04")', 'index_2 ("0.001, 0.004, 0.01, 0.04, 0.02")'),
                 id="descending-loads"),
    pytest.param(('related_pin : "CLK";\n        timing_sense : non_unate;',
                  'related_pin : "CLKX";\n        timing_sense : non_unate;'), id="no-clk-arc"),
])
def test_garbled_liberty_fails(liberty, change):
    assert change[0] in liberty
    with pytest.raises(HandError):
        table(liberty.replace(*change), CELL, "Q_N", "CLK", "cell_fall")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(HandError):
        read(tmp_path / LIBERTY.name)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError):
        run_devices(tmp_path, 1.2, 25)
    with pytest.raises(HandError):
        run_stage(tmp_path, {"process": "tt", "vdd": 1.2, "temp": 25})


STAGE_LOG = "Circuit: * stage\n@stage 1.1485E-09 1.1180E-09 2.1E-03\n"


def test_stage_log_reads():
    fall, rise = read_stage(STAGE_LOG, 1.2)
    assert (fall - rise) * 1e12 == pytest.approx(30.5)


def test_stage_deck_probes_cn():
    text = stage_deck(sim.corner("typ"), NETLIST)
    assert "v(xdut.cn)=0.6 rise=1" in text and "cq_n q_n 0 {cl}" in text and "cq q 0 0" in text
    assert "set num_threads=1" in text


@pytest.mark.parametrize("old, new", [
    pytest.param("@stage ", "@point ", id="no-stage-line"),
    pytest.param("1.1180E-09", "1.1180E-0x", id="garbled-time"),
    pytest.param("1.1180E-09", "nan", id="not-finite"),
    pytest.param(" 2.1E-03", "", id="short-line"),
    pytest.param("2.1E-03\n", "2.1E-03\n@stage 1.1485E-09 1.1180E-09 2.1E-03\n", id="twice"),
    pytest.param("2.1E-03", "0.7", id="not-settled"),
    pytest.param("1.1180E-09", "1.2E-09", id="input-after-output"),
    pytest.param("1.1180E-09", "0.9E-09", id="input-before-edge"),
    pytest.param("2.1E-03\n", "2.1E-03\nError: measure qn failed!\n", id="error-line"),
])
def test_garbled_stage_log_fails(old, new):
    assert old in STAGE_LOG
    with pytest.raises(HandError):
        read_stage(STAGE_LOG.replace(old, new), 1.2)


SWEEP = " v-sweep idn idp\n 0.0 1e-11 2e-4\n 0.6 2.5e-4 1.9e-4\n 1.2 2.9e-4 -1e-11\n"
CHARGES = "@charge nmos -5e-16 -9.5e-16 -5.5e-16\n@charge pmos -5.7e-16 -1e-15 -6.5e-16\n"


def test_device_log_reads():
    devices = Devices(0, CHARGES, SWEEP, 1.2)
    assert devices.on_current("nmos") == 2.9e-4 and devices.on_current("pmos") == 2e-4
    assert devices.per_area["nmos"] == pytest.approx(0.45e-15 / (1e-12 * 0.6))
    assert devices.per_perimeter["pmos"] == pytest.approx(0.8e-16 / (4e-6 * 0.6))
    assert devices.swing_time("nmos", 0.6, 1.2) == pytest.approx(0.6 * (1 / 2.5e-4 + 1 / 2.9e-4) / 2)


@pytest.mark.parametrize("returncode, log, sweep", [
    pytest.param(1, CHARGES, SWEEP, id="exit-status"),
    pytest.param(0, CHARGES + "Error: no such vector qn2\n", SWEEP, id="error-line"),
    pytest.param(0, CHARGES.splitlines()[0], SWEEP, id="no-pmos-charge"),
    pytest.param(0, CHARGES.replace("-9.5e-16", "-9.5e-16x"), SWEEP, id="garbled-charge"),
    pytest.param(0, CHARGES.replace("-9.5e-16", "-4e-16"), SWEEP, id="negative-capacitance"),
    pytest.param(0, CHARGES, SWEEP.rsplit("\n", 2)[0] + "\n", id="sweep-short-of-vdd"),
    pytest.param(0, CHARGES, "", id="no-sweep"),
])
def test_garbled_device_run_fails(returncode, log, sweep):
    with pytest.raises(HandError):
        Devices(returncode, log, sweep, 1.2)


def test_window_off_the_sweep_fails():
    with pytest.raises(HandError):
        Devices(0, CHARGES, SWEEP, 1.2).swing_time("nmos", 0.5, 1.2)


def test_window_through_zero_current_fails():
    with pytest.raises(HandError):
        Devices(0, CHARGES, SWEEP, 1.2).swing_time("pmos", 0.6, 1.2)
