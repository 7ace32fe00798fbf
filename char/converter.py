"""Tables of a converter whose input pair switches between CML levels: Y's delay, slew and energy, the pin
capacitance of the pair and the power of both static states.

The pair starts with INP low and INN high. At 1 ns both ramp across, so Y rises, and at 3 ns they ramp back.
Input slews are 20 to 80% of the level swing, delays are taken from the crossing of the pair (half the swing) to
Y at half the supply, and the output slew is 20 to 80% of the supply. The levels and the bias fixture are those
of the cell's [[cell]] entry in signoff/localclockcells.toml, so both simulate the same circuit.
"""

import ast
import math
import operator
import tomllib
from dataclasses import dataclass

from . import sim
from .tables import Table, deck, holds

CONFIG = sim.ROOT / "signoff" / "localclockcells.toml"

RISE = 1.0e-9
FALL = 3.0e-9
STOP = 4.6e-9
QUIET = 0.2e-9
SETTLE_STOP = 4e-9
SETTLE_AVERAGE = 0.5e-9
TRAN = "tran 1p {stop} 0 50p"


@dataclass
class Cell:
    name: str
    ports: list
    pair: list
    output: str
    levels: list
    fixture: list
    bias: list

    def net(self, port):
        return port.lower()


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def level(text, vdd):
    """A level as signoff's configuration writes it ("vdd - 0.3", 0.9) in volts."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return finite(float(text), text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise sim.CharError(f"level {text!r} is not a number or an expression of vdd")

    if not isinstance(text, str):
        raise sim.CharError(f"level {text!r} is not a number or an expression of vdd")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise sim.CharError(f"level {text!r} does not parse") from None
    return finite(value(tree.body), text)


def finite(value, text):
    if not math.isfinite(value):
        raise sim.CharError(f"level {text!r} is not a finite number")
    return value


def entry(name, config=CONFIG):
    """The cell's [[cell]] entry of the sign-off configuration."""
    found = [cell for cell in tomllib.loads(config.read_text()).get("cell", []) if cell.get("name") == name]
    if len(found) != 1:
        raise sim.CharError(f"{config.name} has {len(found)} [[cell]] entries named {name}, not one")
    return found[0]


def cell_of(name, netlist, description, config=CONFIG):
    pair = description.get("pair")
    output = description.get("output")
    if not isinstance(pair, list) or len(pair) != 2 or not isinstance(output, str):
        raise sim.CharError(f"cells/{name}/char.toml: a converter needs pair = [INP, INN] and one output")
    found = entry(name, config)
    levels = found.get("levels", {})
    if any(pin not in levels for pin in pair) or levels[pair[0]] != levels[pair[1]]:
        raise sim.CharError(f"{config.name}: {name} needs the same levels for {pair[0]} and {pair[1]}")
    if not isinstance(levels[pair[0]], list) or len(levels[pair[0]]) != 2:
        raise sim.CharError(f"{config.name}: the levels of {pair[0]} are not [low, high]")
    fixture = found.get("fixture", "")
    ports = sim.subckt_ports(netlist, name)
    if any(pin not in ports for pin in pair + [output]):
        raise sim.CharError(f"{name}: the netlist's ports {ports} lack {pair + [output]}")
    bias = [port for port in ports if port not in pair + [output] + ["VDD", "VSS"]]
    return Cell(name=name, ports=ports, pair=pair, output=output, levels=list(levels[pair[0]]),
                fixture=[line for line in fixture.splitlines() if line.strip()], bias=bias)


def swing(cell, setting):
    low, high = (level(text, setting["vdd"]) for text in cell.levels)
    if not low < high:
        raise sim.CharError(f"{cell.name}: the input levels {cell.levels} do not rise")
    if low < 0 or high > setting["vdd"]:
        raise sim.CharError(f"{cell.name}: the input levels {cell.levels} leave 0 to vdd at {setting['vdd']} V")
    return low, high


def pair_sources(cell, setting, events):
    """Sources of the pair: INP from low to high at each rising event, INN the other way; events are
    (t50, "rise" or "fall", slew parameter)."""
    low, high = swing(cell, setting)
    texts = []
    for pin, start, end in ((cell.pair[0], low, high), (cell.pair[1], high, low)):
        points = ["0", f"{start:.6g}"]
        now = start
        for t50, sense, slew in events:
            new = end if sense == "rise" else start
            points += [f"{{{t50}-({slew})/1.2}}", f"{now:.6g}", f"{{{t50}+({slew})/1.2}}", f"{new:.6g}"]
            now = new
        texts.append((pin, "pwl(" + " ".join(points) + ")"))
    return texts


def body(cell, sources, load="{cl}"):
    lines = ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{cell.net(pin)} {cell.net(pin)} 0 {text}" for pin, text in sources]
    lines += cell.fixture
    lines.append("xdut " + " ".join(cell.net(port) for port in cell.ports) + f" {cell.name}")
    if load is not None:
        lines.append(f"c{cell.net(cell.output)} {cell.net(cell.output)} 0 {load}")
    return "\n".join(lines) + "\n"


def windows(slew, grid):
    """The supply charge of each event is taken from its input ramp to just before the next one starts."""
    half = slew * 1e-9 / 1.2
    last = max(grid.slews) * 1e-9 / 1.2
    return (RISE - half, FALL - last - 20e-12), (FALL - half, STOP)


def delay_table(cell, setting, netlist, grid):
    """Y over input slew and load, both edges in one transient, with the supply and input charge of each."""
    vdd = setting["vdd"]
    low, high = swing(cell, setting)
    lines = body(cell, pair_sources(cell, setting, [(RISE, "rise", "tin"), (FALL, "fall", "tin")]))
    params = {"tin": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12}
    out = cell.net(cell.output)
    sources = [f"v{cell.net(pin)}" for pin in cell.pair]
    control = []
    points = []
    spans = {}
    for i, slew in enumerate(grid.slews):
        half = slew * 1e-9 / 1.2
        (a0, a1), (b0, b1) = windows(slew, grid)
        spans[i] = (a1 - a0, b1 - b0)
        for j, load in enumerate(grid.loads):
            points.append((i, j))
            control += [f"alterparam tin = {slew * 1e-9:.6g}", f"alterparam cl = {load * 1e-12:.6g}", "reset",
                        TRAN.format(stop=f"{STOP:.6g}")]
            for tag, sense, start in (("a", "rise", RISE - half), ("b", "fall", FALL - half)):
                for share in (20, 50, 80):
                    control.append(f"meas tran {tag}{share} when v({out})={vdd * share / 100:.6g} {sense}=1 "
                                   f"from={start:.6g}")
            control += [f"meas tran va find v({out}) at={a1:.6g}", f"meas tran vb find v({out}) at={STOP:.6g}",
                        f"meas tran qa integ i(vvdd) from={a0:.6g} to={a1:.6g}",
                        f"meas tran qb integ i(vvdd) from={b0:.6g} to={b1:.6g}",
                        f"meas tran sa avg i(vvdd) from={a1 - QUIET:.6g} to={a1:.6g}",
                        f"meas tran sb avg i(vvdd) from={b1 - QUIET:.6g} to={b1:.6g}"]
            charges = []
            for k, source in enumerate(sources):
                control += [f"meas tran c{k}a integ i({source}) from={a0:.6g} to={a1:.6g}",
                            f"meas tran c{k}b integ i({source}) from={b0:.6g} to={b1:.6g}"]
                charges += [f"$&c{k}a", f"$&c{k}b"]
            values = "$&a20 $&a50 $&a80 $&b20 $&b50 $&b80 $&va $&vb $&qa $&qb $&sa $&sb " + " ".join(charges)
            control += [f'echo "@point {i} {j} {values}"', "destroy all"]
    meta = {"output": cell.output, "pair": cell.pair, "vdd": vdd, "swing": high - low, "points": points,
            "spans": spans}
    name = f"delay_{cell.pair[0]}_{cell.output}".lower()
    return Table(name, deck(f"{cell.name} {name}", setting, netlist, params, lines, control), read_delay, meta)


def read_delay(log, table, grid):
    """Delays and slews (ns), energies (pJ) of Y's edges, and the pin capacitance (pF) of each input."""
    meta = table.meta
    vdd = meta["vdd"]
    shape = (len(grid.slews), len(grid.loads))
    result = {key: [[None] * shape[1] for _ in range(shape[0])] for key in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    charge = {pin: [] for pin in meta["pair"]}
    seen = set()
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        i, j = sim.index(words[0]), sim.index(words[1])
        numbers = [sim.number(word) for word in words[2:]]
        if len(numbers) != 16:
            raise sim.CharError(f"{table.name}: point {i} {j} printed {len(numbers)} figures, not 16")
        if (i, j) in seen or i >= shape[0] or j >= shape[1]:
            raise sim.CharError(f"{table.name}: point {i} {j} is printed twice or lies off the grid")
        seen.add((i, j))
        a20, a50, a80, b20, b50, b80, va, vb, qa, qb, sa, sb = numbers[:12]
        for sense, settled in (("rise", va), ("fall", vb)):
            if not holds(sense, settled, vdd):
                raise sim.CharError(f"{table.name}: point {i} {j} leaves {meta['output']} at {settled:.3g} V after "
                                    f"its {sense}, so the cell does not work there")
        load = grid.loads[j] * 1e-12
        span_a, span_b = meta["spans"][i]
        for sense, t20, t50, t80, edge, drawn, quiet, span, pulled in (
                ("rise", a20, a50, a80, RISE, qa, sa, span_a, load * vdd * vdd),
                ("fall", b20, b50, b80, FALL, qb, sb, span_b, 0.0)):
            delay = (t50 - edge) * 1e9
            slew = (t80 - t20 if sense == "rise" else t20 - t80) * 1e9
            if delay <= 0 or slew <= 0:
                raise sim.CharError(f"{table.name}: point {i} {j} has a delay of {delay:.4g} ns and a slew of "
                                    f"{slew:.4g} ns for the {sense} of {meta['output']}")
            result[f"cell_{sense}"][i][j] = delay
            result[f"{sense}_transition"][i][j] = slew
            # supply energy of the event less the static current of the state it leaves the cell in
            energy = vdd * (-drawn + quiet * span) - pulled
            result[f"{sense}_power"][i][j] = energy * 1e12
        if j == 0:
            for k, pin in enumerate(meta["pair"]):
                charge[pin] += [abs(numbers[12 + 2 * k]), abs(numbers[13 + 2 * k])]
    missing = [(i, j) for i in range(shape[0]) for j in range(shape[1]) if (i, j) not in seen]
    if missing:
        raise sim.CharError(f"{table.name}: no result at points {missing}")
    result["capacitance"] = {pin: sum(values) / len(values) / meta["swing"] * 1e12 for pin, values in charge.items()}
    return result


def leakage_table(cell, setting, netlist, grid):
    """The static power of both states of the pair; the fixture's reference is not counted.

    Each state is held from a start at zero (uic) until it has settled, and the power is the mean over the last
    SETTLE_AVERAGE. An operating point would do the same, but at the slow corner ngspice first finds the PSP
    models' noise nodes singular and gets there only by gmin stepping.
    """
    vdd = setting["vdd"]
    low, high = swing(cell, setting)
    params = {"vp": low, "vn": high, "cl": grid.loads[0] * 1e-12}
    sources = [(cell.pair[0], "{vp}"), (cell.pair[1], "{vn}")]
    lines = body(cell, sources)
    states = [(high, low), (low, high)]
    control = []
    for k, (vp, vn) in enumerate(states):
        control += [f"alterparam vp = {vp:.6g}", f"alterparam vn = {vn:.6g}", "reset",
                    f"tran 1p {SETTLE_STOP:.6g} 0 50p uic"]
        for name, (value, source) in zip(("pdd", "pp", "pn"), (
                (vdd, "vvdd"), (vp, f"v{cell.net(cell.pair[0])}"), (vn, f"v{cell.net(cell.pair[1])}"))):
            control.append(f"meas tran {name} avg i({source}) from={SETTLE_STOP - SETTLE_AVERAGE:.6g} "
                           f"to={SETTLE_STOP:.6g}")
        control += [f"let p = -({vdd:.6g} * pdd + {vp:.6g} * pp + {vn:.6g} * pn)",
                    f"meas tran y find v({cell.net(cell.output)}) at={SETTLE_STOP:.6g}",
                    f'echo "@leak {k} $&p $&y"', "destroy all"]
    first, second = cell.pair
    meta = {"states": [f"{first}&!{second}", f"!{first}&{second}"], "levels": [1, 0], "vdd": vdd}
    return Table("leakage", deck(f"{cell.name} static power", setting, netlist, params, lines, control),
                 read_leakage, meta)


def read_leakage(log, table, grid=None):
    """Power (pW) of each state, as {when: value}; Y must stand at the state's rail."""
    meta = table.meta
    found = {}
    for kind, words in sim.marks(log):
        if kind != "leak":
            continue
        if len(words) != 3:
            raise sim.CharError(f"{table.name}: a static power line reads {' '.join(words)!r}")
        k = sim.index(words[0])
        power, y = sim.number(words[1]), sim.number(words[2])
        if k >= len(meta["states"]) or k in found:
            raise sim.CharError(f"{table.name}: state {k} is not one of {len(meta['states'])}, or is printed twice")
        if not holds("rise" if meta["levels"][k] else "fall", y, meta["vdd"]):
            raise sim.CharError(f"{table.name}: Y stands at {y:.3g} V in the state {meta['states'][k]}")
        found[k] = power * 1e12
    if sorted(found) != list(range(len(meta["states"]))):
        raise sim.CharError(f"{table.name}: states {sorted(found)} of {len(meta['states'])} printed")
    return {meta["states"][k]: found[k] for k in range(len(found))}


def plan(cell, setting, netlist, grid):
    return [delay_table(cell, setting, netlist, grid), leakage_table(cell, setting, netlist, grid)]
