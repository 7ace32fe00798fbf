#!/usr/bin/env python3
"""The Gray counter of demo/gray7, extracted cells and routed wiring, through a full cycle at one corner and rate."""

import argparse
import bisect
import math
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from toggle_rate import ToggleError, simulate, study_header  # noqa: E402
from waves import WaveError, read_waves  # noqa: E402

VERILOG = ROOT / "demo" / "gray7" / "gray7.v"
SIGNOFF = ROOT / "signoff" / "localclockcells.toml"
EXTRACTED = ROOT / "build" / "extracted"
CONVERTER = "lo_cml2cmos_1"

BITS = 7
CODES = 2 ** BITS
# input periods: PRE_B rises at RELEASE, in the clock's low phase, and the first counted edge is at START
RELEASE = 1.75
START = 2
STEPS = 130
# a code is read this share of an input period before the next rising input crossing
LEAD = 0.05
RAIL = 0.1
PRESET_EDGE = 30e-12
STEPS_PER_PERIOD = 50

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class Gray7Error(Exception):
    pass


def gray(count):
    return count ^ (count >> 1)


def binary(code):
    count = 0
    while code:
        count ^= code
        code >>= 1
    return count


# structural Verilog

def expand(declaration):
    """Net names of one declaration's list, a vector given bit by bit."""
    found = re.fullmatch(r"\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([\w\s,]+)", declaration)
    if not found:
        return None
    names = [name.strip() for name in found.group(3).split(",")]
    if not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in names):
        return None
    if found.group(1) is None:
        return [(name, [name]) for name in names]
    high, low = sorted((int(found.group(1)), int(found.group(2))), reverse=True)
    return [(name, [f"{name}[{index}]" for index in range(low, high + 1)]) for name in names]


def read_verilog(path):
    """Ports, nets and instances of a flat structural module.

    Returns (ports as {net: direction}, every net, instances as (cell, name, {pin: net})), a vector bit by bit;
    any statement outside declarations and named-pin instances fails.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Gray7Error(f"{path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/|//[^\n]*|`[^\n]*", " ", text, flags=re.S)
    module = re.search(r"\bmodule\s+\w+\s*\(([^)]*)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not module:
        raise Gray7Error(f"{path}: no module")
    listed = [name.strip() for name in module.group(1).split(",") if name.strip()]

    ports, nets, declared_ports, instances = {}, [], [], []
    for statement in module.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|inout|wire)\b(.*)", statement)
        if declared:
            names = expand(declared.group(2))
            if names is None:
                raise Gray7Error(f"{path}: cannot read '{statement}'")
            for name, bits in names:
                if declared.group(1) != "wire":
                    declared_ports.append(name)
                    ports |= {bit: declared.group(1) for bit in bits}
                nets += [bit for bit in bits if bit not in nets]
            continue
        placed = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if not placed:
            raise Gray7Error(f"{path}: cannot read '{statement}'")
        cell, name, body = placed.groups()
        pins = dict(re.findall(r"\.(\w+) ?\( ?([\w\[\]]+) ?\)", body))
        if re.sub(r"\.(\w+) ?\( ?([\w\[\]]+) ?\)|[ ,]", "", body):
            raise Gray7Error(f"{path}: {name}: cannot read the pins '{body}'")
        instances.append((cell, name, pins))

    unlisted = [name for name in listed if name not in declared_ports] + \
        [name for name in declared_ports if name not in listed]
    if unlisted:
        raise Gray7Error(f"{path}: port list and declarations differ on {', '.join(unlisted)}")
    for cell, name, pins in instances:
        unknown = [net for net in pins.values() if net not in nets]
        if unknown:
            raise Gray7Error(f"{path}: {name} connects undeclared or whole-vector nets {', '.join(unknown)}")
    names = [node(net) for net in nets] + list(SUPPLIES.values())
    clashes = sorted({name for name in names if names.count(name) > 1})
    if clashes:
        raise Gray7Error(f"{path}: deck nodes {', '.join(clashes)} stand for two nets")
    return ports, nets, instances


def node(net):
    """Deck node of a Verilog net: ripple[3] is ripple3, G[0] is g0."""
    name = re.sub(r"\[(\d+)\]$", r"\1", net).lower()
    if not re.fullmatch(r"[a-z_]\w*", name):
        raise Gray7Error(f"net {net} has no deck name")
    return name


def pin_counts(ports, instances):
    counts = {name: 1 for name in ports}
    for _, _, pins in instances:
        for net in pins.values():
            counts[net] = counts.get(net, 0) + 1
    return counts


# SPEF

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance of each *D_NET in F, by net name with the name map applied and escapes removed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Gray7Error(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*SPEF"):
        raise Gray7Error(f"{path}: not a SPEF file")

    unit, names, totals, mapping = None, {}, {}, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*NAME_MAP":
            mapping = True
            continue
        if mapping and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise Gray7Error(f"{path}:{number}: name map entry '{line.strip()}'")
            names[words[0]] = unescape(words[1])
            continue
        mapping = False
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise Gray7Error(f"{path}:{number}: unit '{line.strip()}'")
            try:
                unit = float(words[1]) * UNITS[words[2].upper()]
            except ValueError:
                raise Gray7Error(f"{path}:{number}: unit '{line.strip()}'") from None
        elif words[0] == "*D_NET":
            try:
                total = float(words[2]) if len(words) == 3 else None
            except ValueError:
                total = None
            if total is None or not 0 <= total < math.inf:
                raise Gray7Error(f"{path}:{number}: cannot read '{line.strip()}'")
            if words[1].startswith("*") and words[1] not in names:
                raise Gray7Error(f"{path}:{number}: {words[1]} is not in the name map")
            net = names.get(words[1], unescape(words[1]))
            if net in totals:
                raise Gray7Error(f"{path}:{number}: {net} twice")
            totals[net] = total

    if unit is None:
        raise Gray7Error(f"{path}: no *C_UNIT")
    if not totals:
        raise Gray7Error(f"{path}: no *D_NET")
    return {net: total * unit for net, total in totals.items()}


def wiring(ports, nets, instances, totals, spef="SPEF"):
    """Each net's routed capacitance in F, and the nets left out of the SPEF because they reach one pin.

    A net with one pin has no wire, so the router writes no *D_NET for it (ripple_n[6], b6's open Q_N). Any other
    net of the Verilog missing from the SPEF, or a SPEF net the Verilog lacks, fails.
    """
    counts = pin_counts(ports, instances)
    missing = [net for net in nets if net not in totals]
    unrouted = [net for net in missing if counts.get(net, 0) == 1 and net not in ports]
    lost = [net for net in missing if net not in unrouted]
    if lost:
        raise Gray7Error(f"{spef}: no *D_NET for {', '.join(lost)}")
    extra = [net for net in totals if net not in nets]
    if extra:
        raise Gray7Error(f"{spef}: nets {', '.join(extra)} are not in the Verilog; the routed block differs")
    return {net: totals[net] for net in nets if net in totals}, unrouted


# deck

def subckt_ports(path, cell):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise Gray7Error(f"{path} is missing: run signoff extract signoff/localclockcells.toml {cell}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise Gray7Error(f"{path}: no subcircuit {cell}")


def converter_fixture(config=SIGNOFF):
    """Input levels and VBN fixture of the converter, as signoff's [[cell]] entry gives them."""
    cells = {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text()).get("cell", [])}
    entry = cells.get(CONVERTER, {})
    if "fixture" not in entry or not {"INP", "INN"} <= set(entry.get("levels", {})):
        raise Gray7Error(f"{config}: {CONVERTER} has no fixture or no INP and INN levels")
    return entry["levels"], entry["fixture"].strip()


def stimulus(ports, levels, fixture, period):
    """CML sines, INN the inverse of INP, so the clock rises at every whole input period; PRE_B low until
    RELEASE."""
    needed = ["INP", "INN", "VBN", "PRE_B"]
    absent = [name for name in needed if ports.get(name) != "input"]
    if absent:
        raise Gray7Error(f"no input {', '.join(absent)}")
    freq = 1 / period
    lines = ["* VBN from the converter's sign-off fixture", *fixture.splitlines()]
    for name, sign in (("INP", ""), ("INN", "-")):
        low, high = levels[name]
        lines.append(f"V{name.lower()} {node(name)} 0 sin({{({low} + {high})/2}} {{{sign}(({high}) - ({low}))/2}}"
                     f" {freq:.6g})")
    release = RELEASE * period
    lines.append(f"Vpre {node('PRE_B')} 0 pwl(0 0 {release:.6g} 0 {release + PRESET_EDGE:.6g} {{vdd}})")
    return lines


def deck(corner, mhz, header, ports, instances, capacitance, extracted, fixture):
    period = 1e-6 / mhz
    stop = (START + STEPS) * period
    step = period / STEPS_PER_PERIOD
    cells = sorted({cell for cell, _, _ in instances})
    lines = [f"* gray7 at {corner}, {mhz:g} MHz CML input, extracted cells with the routed wiring lumped",
             f".include {header}",
             *(f".include {Path(extracted) / f'{cell}.spice'}" for cell in cells),
             "Vsup vdd 0 {vdd}",
             "Vgnd vss 0 0",
             *stimulus(ports, *fixture, period)]

    lines.append("* cells")
    for cell, name, pins in instances:
        order = subckt_ports(Path(extracted) / f"{cell}.spice", cell)
        nets = {pin.upper(): node(net) for pin, net in pins.items()} | SUPPLIES
        open_pins = [pin for pin in order if pin.upper() not in nets]
        unknown = [pin for pin in pins if pin.upper() not in map(str.upper, order)]
        if open_pins or unknown:
            raise Gray7Error(f"{name} ({cell}): pins {', '.join(open_pins + unknown)} differ from its netlist")
        lines.append(f"X{name} " + " ".join(nets[pin.upper()] for pin in order) + f" {cell}")

    lines.append("* routed wiring, each net's total to ground")
    lines += [f"Cw_{node(net)} {node(net)} 0 {farads:.6g}" for net, farads in capacitance.items()]

    columns = [f"v(g{index})" for index in range(BITS)] + ["v(vdd)"] + \
        [f"v(ripple{index})" for index in range(BITS)] + [f"v(tog{index})" for index in range(BITS - 1)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              "wrdata waves.txt " + " ".join(columns),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# judge

def level_at(times, wave, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0:
        return wave[0]
    before, after = times[index - 1], times[index]
    return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - before) / (after - before)


def sample_times(period):
    return [(START + count - LEAD) * period for count in range(STEPS + 1)]


def codes_at(times, columns, names, vdd, moments):
    """The word the named columns hold at each moment, G[0] first, or None where one is off the rails;
    with the (moment index, column, volts) of each such level."""
    codes, off = [], []
    for count, moment in enumerate(moments):
        code = 0
        for index, name in enumerate(names):
            value = level_at(times, columns[name], moment)
            if value < RAIL * vdd:
                continue
            if value > (1 - RAIL) * vdd:
                code |= 1 << index
            else:
                off.append((count, name, value))
                code = None
                break
        codes.append(code)
    return codes, off


def judge(path, mhz):
    """Figures and failures of one run's waves: every G at a rail at each sample, 0 right after preset, one bit a
    step along n ^ (n >> 1), and every code seen."""
    period = 1e-6 / mhz
    names = [f"v(g{index})" for index in range(BITS)]
    times, columns = read_waves(path, names + ["v(vdd)"])
    stop = (START + STEPS) * period
    if times[-1] < stop - 1e-3 * period:
        raise WaveError(f"{path}: ends at {times[-1]:.4g} s, before {stop:.4g} s")
    vdd = columns["v(vdd)"][0]
    if not vdd > 0:
        raise WaveError(f"{path}: no supply")

    moments = sample_times(period)
    codes, off = codes_at(times, columns, names, vdd, moments)
    failures = [f"{name} at {value:.3f} V, off the rails, at {moments[count] * 1e9:.3f} ns (step {count})"
                for count, name, value in off]

    if codes[0] != 0:
        failures.append(f"code after preset is {format_code(codes[0])}, not 0000000")
    bad_steps = 0
    for count in range(1, len(codes)):
        before, after = codes[count - 1], codes[count]
        if before is None or after is None or after != gray((binary(before) + 1) % CODES):
            bad_steps += 1
            if before is not None and after is not None:
                changed = [f"G[{index}]" for index in range(BITS) if (before ^ after) >> index & 1]
                failures.append(f"step {count} at {moments[count] * 1e9:.3f} ns: {format_code(before)} to "
                                f"{format_code(after)}, changed {' '.join(changed) or 'nothing'}")
    wrong = [count for count, code in enumerate(codes) if code != gray(count % CODES)]
    if wrong and not failures:
        failures.append(f"{len(wrong)} codes differ from n ^ (n >> 1), the first at step {wrong[0]}")
    seen = {code for code in codes if code is not None}
    if len(seen) < CODES:
        failures.append(f"{CODES - len(seen)} of the {CODES} codes never seen")
    figures = {"gray7_steps": len(codes) - 1, "gray7_codes": len(seen), "gray7_bad_steps": bad_steps,
               "gray7_bad_levels": len(off), "gray7_wrong_codes": len(wrong)}
    return figures, failures


def format_code(code):
    return "off-rail" if code is None else format(code, f"0{BITS}b")


def inner_worst(path, mhz):
    """The ripple's and toggle stages' own outputs, which the judge does not see through the buffers: the largest
    distance from a rail at a sample as a share of vdd, with its column and step."""
    names = [f"v(ripple{index})" for index in range(BITS)] + [f"v(tog{index})" for index in range(BITS - 1)]
    times, columns = read_waves(path, names + ["v(vdd)"])
    vdd = columns["v(vdd)"][0]
    worst = (0.0, names[0], 0)
    for count, moment in enumerate(sample_times(1e-6 / mhz)):
        for name in names:
            value = level_at(times, columns[name], moment)
            worst = max(worst, (min(abs(value), abs(vdd - value)) / vdd, name, count))
    return worst


def lost_state(path, mhz):
    """Where each ripple bit and each G first departs from the count, for a failed run's report."""
    period = 1e-6 / mhz
    header = Path(path).read_text().split("\n", 1)[0].split()
    ripple = [f"v(ripple{index})" for index in range(BITS)]
    outputs = [f"v(g{index})" for index in range(BITS)]
    names = [name for name in ripple + outputs if name in header]
    times, columns = read_waves(path, names + ["v(vdd)"])
    vdd = columns["v(vdd)"][0]
    moments = sample_times(period)
    notes = []
    for name in names:
        expected_bit = int(name[8:-1] if name.startswith("v(ripple") else name[3:-1])
        for count, moment in enumerate(moments):
            value = level_at(times, columns[name], moment)
            expected = (count % CODES if name.startswith("v(ripple") else gray(count % CODES)) >> expected_bit & 1
            if (value > vdd / 2) != bool(expected):
                notes.append(f"{name} first wrong at step {count}, {moment * 1e9:.3f} ns ({value:.3f} V, "
                             f"expected {expected})")
                break
    return notes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", type=float, default=600.0, help="input frequency")
    parser.add_argument("--corner", default="hot")
    parser.add_argument("--spef", default="build/block/6_final.spef")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default="build/gray7/run")
    options = parser.parse_args(arguments)

    try:
        folder = Path(options.out).resolve() / f"{options.corner}_{options.mhz:g}mhz"
        ports, nets, instances = read_verilog(VERILOG)
        capacitance, unrouted = wiring(ports, nets, instances, read_spef(options.spef), options.spef)
        header = study_header(options.corner, folder)
        text = deck(options.corner, options.mhz, header, ports, instances, capacitance,
                    Path(options.extracted).resolve(), converter_fixture())

        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        began = time.monotonic()
        waves = simulate(folder, text)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime

        figures, failures = judge(waves, options.mhz)
        inner, column, step = inner_worst(waves, options.mhz)
        print(f"gray7_input_mhz = {options.mhz:g}")
        for name, value in figures.items():
            print(f"{name} = {value}")
        print(f"gray7_inner_worst_frac = {inner:.3f}")
        print(f"gray7_wired_nets = {len(capacitance)}")
        print(f"gray7_wire_ff = {sum(capacitance.values()) * 1e15:.2f}")
        print(f"gray7_cpu_s = {cpu:.1f}")
        print(f"gray7_wall_s = {time.monotonic() - began:.1f}")
        if unrouted:
            print(f"note: no wire on {', '.join(unrouted)} (one pin each)")
        if inner > RAIL:
            failures.append(f"{column} is {inner:.0%} of vdd off its rail at step {step}; the ripple and toggle "
                            "outputs are held to the 10% band of the fmin bench, although the buffers restore G")
        if failures:
            for line in failures[:12]:
                print(f"fail: {line}", file=sys.stderr)
            if len(failures) > 12:
                print(f"fail: and {len(failures) - 12} more", file=sys.stderr)
            for line in lost_state(waves, options.mhz):
                print(f"lost: {line}", file=sys.stderr)
            print(f"gray7 FAIL at {options.corner}, {options.mhz:g} MHz; waves in {waves}", file=sys.stderr)
            return 1
        print(f"gray7 PASS at {options.corner}, {options.mhz:g} MHz")
        return 0
    except (Gray7Error, ToggleError, WaveError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
