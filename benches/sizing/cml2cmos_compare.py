#!/usr/bin/env python3
"""Converter candidates side by side on the schematic, with lo_tspc_div2_1 and its two loads on Y.

    python3 benches/sizing/cml2cmos_compare.py today topo_a [--corners typ slow] [--jobs 3]

A candidate is benches/sizing/cml2cmos/NAME.cdl holding `.SUBCKT NAME INP INN VBN Y VDD VSS`, with its own
wiring capacitors; the stage-1 loads are the rppd instances XR1 and XR2.
"""

import argparse
import concurrent.futures
import hashlib
import math
import re
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from cml_rates import CHAIN, DUTY_MAX, DUTY_MIN, GRID_GHZ, chain_passes, edge_delays  # noqa: E402
from toggle_rate import ToggleError, simulate, study_header  # noqa: E402
from waves import WaveError, divides, duty, full_swing_rises, read_waves  # noqa: E402

CANDIDATES = HERE / "cml2cmos"
DIVIDER = ROOT / "build" / "extracted" / "lo_tspc_div2_1.spice"
PORTS = ["INP", "INN", "VBN", "Y", "VDD", "VSS"]

# 50 uA a bias unit at typ, 40 uA at the 125 C corners (review M7)
REFERENCE = {"typ": "50u", "slow": "40u", "hot": "40u"}
DUTY_GHZ = {"typ": 5.0, "slow": 3.0, "hot": 5.0}
STEPS_PER_PERIOD = 100
LOADS = ("XR1", "XR2")
REUSE = True

# pin wiring kept out of the candidates, so that every one sees the same
PIN_WIRING = ["Cw_vbn vbn 0 9f", "Cw_inp inp 0 2f", "Cw_inn inn 0 2f"]

# input capacitance: the CML levels at 1 and 3 ns as char/converter.py steps them, then +-10 mV each side of
# the common mode at 7 and 9 ns
CIN_SLEW = 50e-12
CIN_EVENTS = {"level_rise": (1e-9, 2.95e-9), "level_fall": (3e-9, 4.95e-9),
              "small_rise": (7e-9, 8.95e-9), "small_fall": (9e-9, 11e-9)}


class CompareError(Exception):
    pass


def run(folder, text, inputs):
    """simulate() unless the folder holds a finished run of the same deck on the same netlists."""
    stamp = hashlib.sha256("\n".join([text, *(Path(path).read_text() for path in inputs)]).encode()).hexdigest()
    mark = folder / "stamp"
    if REUSE and mark.is_file() and mark.read_text() == stamp:
        return folder / "waves.txt"
    mark.unlink(missing_ok=True)
    waves = simulate(folder, text)
    mark.write_text(stamp)
    return waves


def candidate(name, folder=CANDIDATES):
    """The candidate's subcircuit with M cards as X cards for the kit's models."""
    path = folder / f"{name}.cdl"
    if not path.is_file():
        raise CompareError(f"no {path}")
    text = path.read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found or found.group(1).upper().split() != PORTS:
        raise CompareError(f"{path.name}: needs .SUBCKT {name} {' '.join(PORTS)}")
    return re.sub(r"(?im)^M", "XM", text)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if found:
        try:
            return float(found.group(1)) * scale.get(found.group(2), 1)
        except ValueError:
            pass
    raise CompareError(f"not a number: {text}")


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def loads(text):
    """(name, top node, bottom node, geometry) of the stage-1 rppd loads."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in LOADS and "rppd" in (word.lower() for word in words):
            geometry = " ".join(word for word in words[4:] if "=" in word)
            found.append((words[0], words[1], words[2], geometry))
    if found and len(found) != len(LOADS):
        raise CompareError(f"{' '.join(load[0] for load in found)} alone: the stage-1 loads are "
                           f"{' and '.join(LOADS)} on rppd")
    return found


def area(text):
    """Sum of w*l over MOS and rppd (um2), MOS fingers, total MOS width (um)."""
    surface, fingers, width = 0.0, 0, 0.0
    # continuation lines joined, and blanks about = closed
    text = re.sub(r"\s*=\s*", "=", re.sub(r"\n\+", " ", text))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "MX":
            continue
        models = [word.lower() for word in words if "=" not in word]
        mos = any(re.fullmatch(r"sg13_[lh]v_[np]mos", model) for model in models)
        if not mos and "rppd" not in models:
            continue
        values = parameters(words)
        if "w" not in values or "l" not in values:
            raise CompareError(f"{words[0]}: no w or no l")
        count = int(values.get("m", 1))
        w, l = number(values["w"]) * 1e6, number(values["l"]) * 1e6
        surface += count * w * l
        if mos:
            fingers += count * int(values.get("ng", 1))
            width += count * w
    return surface, fingers, width


def fixture(corner, name, output_load):
    """Supplies, bias stand-in and the candidate; output_load is deck lines on net y."""
    return [
        ".param cm={vdd-0.2}",
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        f"IREF 0 vbn {REFERENCE[corner]}",
        "XMB vbn vbn 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=4 m=1",
        *PIN_WIRING,
        f"Xconv inp inn vbn y vdd vss {name}",
        *output_load,
    ]


DIVIDERS = [
    "Vpre pre_b 0 pulse(0 {vdd} {1.25/freq} 20p 20p 1 2)",
    "Xdut y pre_b q q_n vdd vss lo_tspc_div2_1",
    "Xload_q q pre_b q1 q1_n vdd vss lo_tspc_div2_1",
    "Xload_qn q_n pre_b q2 q2_n vdd vss lo_tspc_div2_1",
    *(f"Cw_{net} {net} 0 1.5f" for net in ("y", "q", "q_n", "q1", "q1_n", "q2", "q2_n")),
]


def includes(folder, name, text):
    (folder / "candidate.spice").write_text(text)
    return [folder / "header.spice", folder / "candidate.spice", DIVIDER]


def point_deck(head, corner, name, ghz):
    period = 1e-9 / ghz
    step = period / STEPS_PER_PERIOD
    stop = (CHAIN["settle"] + CHAIN["judged"]) * period
    return "\n".join([
        f"* {name} at {corner}: CML sine at {ghz:.1f} GHz into the loaded divider",
        *(f".include {path}" for path in head),
        f".param freq={ghz * 1e9:.6g}",
        *fixture(corner, name, DIVIDERS),
        "Vinp inp 0 sin({cm} 0.1 {freq})",
        "Vinn inn 0 sin({cm} -0.1 {freq})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata waves.txt v(y) v(inp) v(inn) v(q) v(q1) v(q2) v(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def judge(path, ghz):
    """Y with full swing at the input rate and 45 to 55% duty over the chain's window; the divider as
    cml_rates.py chain judges it; and Y's duty."""
    period = 1e-9 / ghz
    start, stop = CHAIN["settle"] * period, (CHAIN["settle"] + CHAIN["judged"]) * period
    times, columns = read_waves(path, ["v(y)", "v(vdd)"])
    vdd = columns["v(vdd)"][0]
    y = columns["v(y)"]
    share = duty(times, y, vdd / 2, start, stop)
    rate = divides(full_swing_rises(times, y, vdd, start, stop), 1, period, CHAIN["judged"]) \
        and DUTY_MIN <= share <= DUTY_MAX
    return rate, chain_passes(path, ghz), share


def delays(path, ghz):
    """Mean input crossing to Y at half vdd, rising and falling, in s."""
    period = 1e-9 / ghz
    start, stop = CHAIN["settle"] * period, (CHAIN["settle"] + CHAIN["judged"]) * period
    times, columns = read_waves(path, ["v(y)", "v(inp)", "v(inn)", "v(vdd)"])
    difference = [plus - minus for plus, minus in zip(columns["v(inp)"], columns["v(inn)"])]
    vdd = columns["v(vdd)"][0]
    return tuple(edge_delays(times, columns["v(y)"], difference, vdd, period, start, stop, rising)
                 for rising in (True, False))


def walk(folder, head, corner, name):
    """Up the grid until rate and chain have both failed and the duty point is passed."""
    points = {}
    rate_failed = chain_failed = False
    for ghz in GRID_GHZ:
        waves = run(folder / f"{ghz:.1f}", point_deck(head, corner, name, ghz), head)
        points[ghz] = judge(waves, ghz)
        if ghz == GRID_GHZ[0]:
            # a Y that passes the rate has the edges a delay needs
            points["delay"] = delays(waves, ghz) if points[ghz][0] else None
        rate_failed |= not points[ghz][0]
        chain_failed |= not points[ghz][1]
        if rate_failed and chain_failed and ghz >= DUTY_GHZ[corner]:
            break
    return points


DC = """
* inputs: vd is INP - INN
Vcm cm 0 {{cm}}
Vd d 0 dc 0.2 pwl(0 0.2 3n 0.2 3.1n 0 8n 0 8.1n -0.2 11n -0.2 11.1n 0 16n 0)
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5

* load replicas, each held at its load's voltage
{replicas}
.control
set num_threads=1
op
let value = v(y)
set y_high = "$&value"
let value = {tail}
set tail_ua = "$&value"
let value = -1e6*v(vdd)*i(vsup)
set p_high = "$&value"
let value = v(vdd)/2
set half = "$&value"
alter vd dc = -0.2
op
let value = v(y)
set y_low = "$&value"
let value = -1e6*v(vdd)*i(vsup)
set p_low = "$&value"

* inputs brought to equal from INP above and from INP below
alter vd dc = 0.2
tran 10p 16n 0 20p
meas tran above_max max v(y) from=7n to=8n
meas tran above_min min v(y) from=7n to=8n
meas tran below_max max v(y) from=15n to=16n
meas tran below_min min v(y) from=15n to=16n

let rail = 2*$half
let polarity = ($y_high gt 0.9*rail) and ($y_low lt 0.1*rail)
let swing_frac = ($y_high - $y_low)/rail
let tail_ua = $tail_ua
let p_high_uw = $p_high
let p_low_uw = $p_low
let idle_above = (above_max lt 0.1*rail) or (above_min gt 0.9*rail)
let idle_below = (below_max lt 0.1*rail) or (below_min gt 0.9*rail)
let idle_ok = idle_above and idle_below
let idle_above_v = above_min
let idle_below_v = below_max
print polarity swing_frac tail_ua p_high_uw p_low_uw idle_ok idle_above_v idle_below_v

if polarity
  dc vd -0.2 0.2 0.5m
  meas dc vd_up find v(d) when v(y)=$half rise=1
  let value = vd_up
  set vd_up = "$&value"
  dc vd 0.2 -0.2 -0.5m
  meas dc vd_down find v(d) when v(y)=$half fall=1
  let hyst_mv = 1000*($vd_up - vd_down)
  let trip_up_mv = 1000*$vd_up
  let trip_down_mv = 1000*vd_down
  print hyst_mv trip_up_mv trip_down_mv
end
.endc
.end
"""


def dc_deck(head, corner, name, text):
    replicas, currents = [], []
    for index, (load, top, bottom, geometry) in enumerate(loads(text)):
        ends = ["vdd" if node.upper() == "VDD" else f"xconv.{node}" for node in (top, bottom)]
        replicas += [f"Ea{index} ra{index} 0 {ends[0]} 0 1", f"XRr{index} ra{index} rr{index} 0 rppd {geometry}",
                     f"Vr{index} rr{index} rb{index} 0", f"Eb{index} rb{index} 0 {ends[1]} 0 1"]
        currents.append(f"i(vr{index})")
    tail = "1e6*(" + " + ".join(currents) + ")" if currents else "0"
    return "\n".join([f"* {name} at {corner}: static levels, supply, idle state and hysteresis",
                      *(f".include {path}" for path in head),
                      *fixture(corner, name, ["Cy y 0 10f"])]) + DC.format(replicas="\n".join(replicas),
                                                                          tail=tail)


def cin_deck(head, corner, name):
    half = CIN_SLEW / 1.2
    rise, fall = CIN_EVENTS["level_rise"][0], CIN_EVENTS["level_fall"][0]
    small_rise, small_fall = CIN_EVENTS["small_rise"][0], CIN_EVENTS["small_fall"][0]

    def source(sign):
        low, high = ("{cm-0.1}", "{cm+0.1}")[::sign], ("{cm-0.01}", "{cm+0.01}")[::sign]
        points = [(0, low[0]), (rise - half, low[0]), (rise + half, low[1]), (fall - half, low[1]),
                  (fall + half, low[0]), (5e-9, low[0]), (5.1e-9, high[0]), (small_rise - half, high[0]),
                  (small_rise + half, high[1]), (small_fall - half, high[1]), (small_fall + half, high[0])]
        return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"

    measures = []
    for event, (start, stop) in CIN_EVENTS.items():
        measures.append(f"meas tran q_{event} integ i(vinp) from={start - half:.6g} to={stop:.6g}")
    return "\n".join([
        f"* {name} at {corner}: charge drawn by INP over CML and small steps",
        *(f".include {path}" for path in head),
        *fixture(corner, name, ["Cy y 0 10f"]),
        f"Vinp inp 0 {source(1)}",
        f"Vinn inn 0 {source(-1)}",
        ".control",
        "set num_threads=1",
        "tran 1p 11n 0 20p",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def values(log):
    found = {}
    for name, text in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{name} = {text}: not a number")
        found[name.lower()] = value
    return found


def run_deck(folder, text, inputs):
    run(folder, text, inputs)
    return values((folder / "run.log").read_text())


def tasks_for(names, corners, out, source):
    tasks = []
    for name in names:
        text = candidate(name, source)
        for corner in corners:
            folder = out / name / corner
            study_header(corner, folder)
            head = includes(folder, name, text)
            tasks.append(((name, corner, "walk"), walk, (folder / "walk", head, corner, name)))
            tasks.append(((name, corner, "dc"), run_deck, (folder / "dc", dc_deck(head, corner, name, text), head)))
            if corner == "typ":
                tasks.append(((name, corner, "cin"), run_deck, (folder / "cin", cin_deck(head, corner, name), head)))
    # the long walks first
    return sorted(tasks, key=lambda task: task[0][2] != "walk")


def highest(points, column):
    rate = 0.0
    for ghz in GRID_GHZ:
        if ghz not in points or not points[ghz][column]:
            break
        rate = ghz
    return rate


def figures(found, name, corner, loaded=True):
    points = found[name, corner, "walk"]
    dc = found[name, corner, "dc"]
    if dc["polarity"] and not {"hyst_mv", "trip_up_mv", "trip_down_mv"} <= set(dc):
        raise CompareError(f"{name} at {corner}: polarity holds, but the log has no trip points")
    at = DUTY_GHZ[corner]
    rows = {
        "rate, Y full swing and 45-55% duty (GHz)": f"{highest(points, 0):.1f}",
        "chain, loaded divider divides (GHz)": f"{highest(points, 1):.1f}",
        "delay, slower edge at 1 GHz (ps)": "-",
        "delay, Y rise / Y fall (ps)": "-",
        "Y duty at " + ", ".join(f"{DUTY_GHZ[other]:g} GHz {other}" for other in DUTY_GHZ) + " (%)":
            (f"{100 * points[at][2]:.1f}" + ("" if points[at][0] else " (fails)")) if at in points else "-",
        "Y duty at 1 GHz (%)": f"{100 * points[GRID_GHZ[0]][2]:.1f}",
    }
    if points["delay"]:
        rise, fall = points["delay"]
        rows["delay, slower edge at 1 GHz (ps)"] = f"{1e12 * max(rise, fall):.0f}"
        rows["delay, Y rise / Y fall (ps)"] = f"{1e12 * rise:.0f} / {1e12 * fall:.0f}"
    cin = found.get((name, corner, "cin"))
    if cin is not None:
        level = (abs(cin["q_level_rise"]) + abs(cin["q_level_fall"])) / 2 / 0.2
        small = (abs(cin["q_small_rise"]) + abs(cin["q_small_fall"])) / 2 / 0.02
        rows["input capacitance of INP, CML step (fF)"] = f"{1e15 * level:.1f}"
        rows["input capacitance of INP, +-10 mV step (fF)"] = f"{1e15 * small:.1f}"
    else:
        rows["input capacitance of INP, CML step (fF)"] = "-"
        rows["input capacitance of INP, +-10 mV step (fF)"] = "-"
    rows.update({
        "hysteresis, differential (mV)": f"{dc['hyst_mv']:.1f}" if "hyst_mv" in dc else "-",
        "trip points up / down (mV)": (f"{dc['trip_up_mv']:.1f} / {dc['trip_down_mv']:.1f}"
                                       if "trip_up_mv" in dc else "-"),
        "idle at a rail from above / below": (f"{'yes' if dc['idle_ok'] else 'no'} "
                                              f"({dc['idle_above_v']:.2f} / {dc['idle_below_v']:.2f} V)"),
        "static power, Y high / Y low (uW)": f"{dc['p_high_uw']:.0f} / {dc['p_low_uw']:.0f}",
        "polarity, swing share at +-100 mV": f"{dc['polarity']:.0f}, {dc['swing_frac']:.3f}",
        "stage-1 load current (uA)": f"{dc['tail_ua']:.1f}" if loaded else "- (no rppd loads)",
    })
    return rows


def table(names, corners, found, command, cpu, source):
    columns = [(name, corner) for name in names for corner in corners]
    lines = [
        "# Converter candidates on the schematic",
        "",
        f"Made by `{command}`.",
        "",
        "Y drives lo_tspc_div2_1 (build/extracted) with 1.5 fF on its clock, whose Q and Q_N each clock another.",
        "Bias stand-in " + ", ".join(f"{REFERENCE[corner]}A at {corner}" for corner in corners)
        + " into one unit; 9 fF on VBN, 2 fF on INP and INN.",
        "Each grid point is one run of 10 periods to settle and 16 judged; rate, chain, duty and the 1 GHz delay",
        "all come from these runs. The input capacitance is the charge INP draws over a step divided by the step",
        "(the CML levels, 200 mV, as char/converter.py; and 20 mV about the common mode). Static figures use",
        "10 fF on Y and exclude the reference current.",
        "",
        "| figure | " + " | ".join(f"{name} {corner}" for name, corner in columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    loaded = {name: bool(loads(candidate(name, source))) for name in names}
    rows = {(name, corner): figures(found, name, corner, loaded[name]) for name, corner in columns}
    for label in rows[columns[0]]:
        lines.append(f"| {label} | " + " | ".join(rows[column][label] for column in columns) + " |")
    sizes = {name: area(candidate(name, source)) for name in names}
    lines.append("| area: sum of w*l of MOS and rppd (um2), MOS fingers, MOS width (um) | "
                 + " | ".join("{:.1f}, {}, {:.1f}".format(*sizes[name]) for name, corner in columns) + " |")
    lines += ["", f"ngspice CPU time of this run {cpu / 60:.1f} min (runs already in OUT are reused)."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("names", nargs="+", help="candidates in benches/sizing/cml2cmos")
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=sorted(REFERENCE))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", default="build/sizing/cml2cmos_compare", help="run folder")
    parser.add_argument("--report", help="markdown file (default OUT/compare.md)")
    parser.add_argument("--candidates", help="folder of the CDL files, for sweeps (default benches/sizing/cml2cmos)")
    parser.add_argument("--fresh", action="store_true", help="run every deck again, even where OUT holds its run")
    options = parser.parse_args(arguments)
    global REUSE
    REUSE = not options.fresh
    source = Path(options.candidates).resolve() if options.candidates else CANDIDATES
    command = " ".join(["python3 benches/sizing/cml2cmos_compare.py",
                        *(sys.argv[1:] if arguments is None else arguments)])
    out = Path(options.out).resolve()
    try:
        if not DIVIDER.is_file():
            raise CompareError(f"no {DIVIDER.relative_to(ROOT)}: run signoff extract for lo_tspc_div2_1")
        tasks = tasks_for(options.names, options.corners, out, source)
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            futures = {key: pool.submit(job, *args) for key, job, args in tasks}
            found = {key: future.result() for key, future in futures.items()}
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = table(options.names, options.corners, found, command, used.ru_utime + used.ru_stime, source)
    except (CompareError, ToggleError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report = Path(options.report) if options.report else out / "compare.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(text, end="")
    print(f"written to {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
