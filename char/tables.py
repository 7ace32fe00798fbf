"""The decks of one cell's tables, and what their runs printed.

Every deck drives the cell through the same timeline. PRE_B is released at 0.3 ns unless the table holds it,
the first clock edge at 1 ns stores the starting state, CLK falls at 2.5 ns, the side inputs take their levels at
3 ns, and the edge or pulse under test comes at 5 ns. Times are taken at half the supply, and slews are 20 to 80%
of a straight ramp, so a ramp lasts slew / 0.6.
"""

from dataclasses import dataclass, field

from . import sim

RELEASE = 0.3e-9
FIRST = 1.0e-9
FIRST_FALL = 2.5e-9
SIDE = 3.0e-9
EDGE = 5.0e-9
STOP = 6.2e-9
PIN_STOP = 7.0e-9
# where the output of a delay table must have settled
SETTLED = 6.1e-9
# A value stored in a search must still stand this long after the edge. Taken marginally, it decays within a few
# ns while CLK stays high: in lo_tspc_dfsbp_1 at hot, D falling 24 ps before the edge leaves Q high at 6.1 ns and
# low by 7.5 ns.
HELD = EDGE + 2.5e-9
SEARCH_STOP = HELD + 0.1e-9
# the searched time never moves an edge past the side inputs
REACH = 0.8e-9

TRAN = "tran 1p {stop} 0 100p"
PUSH_OUT = 1.1

# bisections: the first point of a table searches a wide bracket, each later one a bracket around its neighbour
MARGIN = 25e-12
MARGIN_PER_SLEW = 0.25
PULSE_PER_SLEW = 1.2
# moves of a bracket that holds no crossing
SHIFTS = 3
# A bracket is halved until it is this narrow, so the least pass lies within it above the crossing. The 200 ps
# bracket of a point 0.3 ns of slew from its neighbour took 6.25 ps steps in five halvings, more than the 2 ps that
# a table may be off by.
RESOLUTION = 1.6e-12


@dataclass
class Cell:
    name: str
    ports: list
    clock: str
    preset: str
    outputs: list
    data: str = ""

    def net(self, port):
        return port.lower()

    @property
    def q(self):
        return self.outputs[0]

    @property
    def qn(self):
        return self.outputs[1]


@dataclass
class Grid:
    slews: list
    loads: list
    constraint_slews: list


@dataclass
class Table:
    """One ngspice process: its deck and how to read what it printed."""
    name: str
    deck: str
    read: object
    meta: dict = field(default_factory=dict)


def ramp(t50, slew):
    """Start and end of a straight ramp whose 20 to 80% time is slew, as deck expressions."""
    return f"{{{t50}-({slew})/1.2}}", f"{{{t50}+({slew})/1.2}}"


def pwl(start, edges):
    """A source that starts at level start (a fraction of vdd, or a parameter) and ramps through edges.

    edges are (t50, level, slew); levels and times may be parameter names or numbers.
    """
    def level(value):
        return f"{{vdd*({value})}}"

    points = ["0", level(start)]
    now = start
    for t50, new, slew in edges:
        begin, end = ramp(t50, slew)
        points += [begin, level(now), end, level(new)]
        now = new
    return "pwl(" + " ".join(points) + ")"


def body(cell, sources, loads=("{cl}", "{cl}")):
    """Supplies, the input sources and the cell with a load (deck text) on each output."""
    lines = ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for port in cell.ports:
        if port in sources:
            lines.append(f"v{cell.net(port)} {cell.net(port)} 0 {sources[port]}")
    lines.append("xdut " + " ".join(cell.net(port) for port in cell.ports) + f" {cell.name}")
    for output, load in zip(cell.outputs, loads):
        lines.append(f"c{cell.net(output)} {cell.net(output)} 0 {load}")
    return "\n".join(lines) + "\n"


def deck(title, setting, netlist, params, lines, control):
    text = sim.header(title, setting, netlist)
    text += ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()) + "\n"
    text += lines
    text += ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def alter(values):
    return [f"alterparam {name} = {value:.6g}" for name, value in values.items()]


def fraction(setting, share):
    return f"{setting['vdd'] * share:.6g}"


# ---- delays, output slews and output energy

QUIET = (0.6e-9, 0.95e-9)


def settled_first(grid):
    """Where the first event of a delay table must have settled: before CLK starts to fall at the slowest slew."""
    return FIRST_FALL - max(grid.slews) * 1e-9 / 1.2 - 20e-12


def energy_windows(slew, grid):
    """Where each output event draws its energy; the first ends before CLK starts to fall at the slowest slew."""
    half = slew * 1e-9 / 1.2
    return ((FIRST - half, settled_first(grid)), (EDGE - half, STOP))


def clock_sources(cell):
    """Sources of a delay table: Q rises at the first edge and falls at the edge at 5 ns (D falls at 3 ns)."""
    sources = {
        cell.clock: pwl(0, [(FIRST, 1, "sclk"), (FIRST_FALL, 0, "sfast"), (EDGE, 1, "sclk")]),
        cell.preset: pwl(0, [(RELEASE, 1, "sfast")]),
    }
    if cell.data:
        sources[cell.data] = pwl(1, [(SIDE, 0, "sfast")])
    return sources


def delay_table(cell, setting, netlist, grid, output, energy=False):
    """CLK to one output over input slew and load: Q rises at the first edge and falls at the edge at 5 ns.

    With energy, both outputs carry the load and the supply's charge is integrated over each event.
    """
    vdd = setting["vdd"]
    sources = clock_sources(cell)
    out = cell.net(output)
    loads = ("{cl}", "{cl}") if energy else (("{cl}", "0") if output == cell.q else ("0", "{cl}"))
    lines = body(cell, sources, loads=loads)
    params = {"sclk": grid.slews[0] * 1e-9, "sfast": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12}
    # Q of the cell is the sense of the edge; Q_N moves the other way
    first, second = ("rise", "fall") if output == cell.q else ("fall", "rise")
    control = []
    points = []
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            points.append((i, j))
            half = slew * 1e-9 / 1.2
            control += alter({"sclk": slew * 1e-9, "cl": load * 1e-12})
            control += ["reset", TRAN.format(stop=f"{STOP:.6g}")]
            for tag, sense, start in (("a", first, FIRST - half), ("b", second, EDGE - half)):
                for share in (20, 50, 80):
                    control.append(f"meas tran {tag}{share} when v({out})={fraction(setting, share / 100)} "
                                   f"{sense}=1 from={start:.6g}")
            # a cell that works holds each new level until the next event
            control += [f"meas tran va find v({out}) at={settled_first(grid):.6g}",
                        f"meas tran vb find v({out}) at={SETTLED:.6g}"]
            values = "$&a20 $&a50 $&a80 $&b20 $&b50 $&b80 $&va $&vb"
            if energy:
                control.append(f"meas tran qleak integ i(vvdd) from={QUIET[0]:.6g} to={QUIET[1]:.6g}")
                for tag, (begin, end) in zip("ab", energy_windows(slew, grid)):
                    control.append(f"meas tran q{tag} integ i(vvdd) from={begin:.6g} to={end:.6g}")
                values += " $&qleak $&qa $&qb"
            control += [f'echo "@point {i} {j} {values}"', "destroy all"]
    meta = {"output": output, "first": first, "second": second, "energy": energy, "vdd": vdd, "points": points,
            "windows": {i: [end - begin for begin, end in energy_windows(slew, grid)]
                        for i, slew in enumerate(grid.slews)},
            "quiet": QUIET[1] - QUIET[0]}
    kind = "energy" if energy else f"delay_{cell.clock}_{output}"
    title = f"{cell.name} {kind}"
    return Table(f"{kind}".lower(), deck(title, setting, netlist, params, lines, control), read_delay, meta)


def read_delay(log, table, grid):
    """Delays and slews (ns) of both events at every point; energies (pJ) for an energy table."""
    meta = table.meta
    shape = (len(grid.slews), len(grid.loads))
    result = {}
    seen = set()
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        i, j = sim.index(words[0]), sim.index(words[1])
        numbers = [sim.number(word) for word in words[2:]]
        expected = 11 if meta["energy"] else 8
        if len(numbers) != expected:
            raise sim.CharError(f"{table.name}: point {i} {j} printed {len(numbers)} figures, not {expected}")
        seen.add((i, j))
        a20, a50, a80, b20, b50, b80, va, vb = numbers[:8]
        for sense, level in ((meta["first"], va), (meta["second"], vb)):
            if not holds(sense, level, meta["vdd"]):
                raise sim.CharError(f"{table.name}: point {i} {j} leaves {meta['output']} at {level:.3g} V after "
                                    f"its {sense}, so the cell does not work there")
        for tag, sense, t20, t50, t80, edge in (("a", meta["first"], a20, a50, a80, FIRST),
                                               ("b", meta["second"], b20, b50, b80, EDGE)):
            delay = (t50 - edge) * 1e9
            slew = (t80 - t20 if sense == "rise" else t20 - t80) * 1e9
            if delay <= 0 or slew <= 0:
                raise sim.CharError(f"{table.name}: point {i} {j} has a delay of {delay:.4g} ns and a slew of "
                                    f"{slew:.4g} ns for the {sense} of {meta['output']}")
            result.setdefault(f"cell_{sense}", _empty(shape))[i][j] = delay
            result.setdefault(f"{sense}_transition", _empty(shape))[i][j] = slew
        if meta["energy"]:
            qleak, qa, qb = numbers[8:]
            vdd = meta["vdd"]
            leak = -qleak / meta["quiet"]
            span_a, span_b = meta["windows"][i]
            load = grid.loads[j] * 1e-12
            # supply energy less leakage and the charge of the load that the event pulls up
            ea = vdd * (-qa - leak * span_a) - load * vdd * vdd
            eb = vdd * (-qb - leak * span_b) - load * vdd * vdd
            result.setdefault("rise_power", _empty(shape))[i][j] = ea * 1e12
            result.setdefault("fall_power", _empty(shape))[i][j] = eb * 1e12
    missing = [(i, j) for i in range(shape[0]) for j in range(shape[1]) if (i, j) not in seen]
    if missing:
        raise sim.CharError(f"{table.name}: no result at points {missing}")
    return result


def holds(sense, level, vdd):
    """An output that rose stands above 90% of vdd, one that fell below 10%."""
    return level > 0.9 * vdd if sense == "rise" else level < 0.1 * vdd


def _empty(shape):
    return [[None] * shape[1] for _ in range(shape[0])]


# ---- delays from the preset, over every static CLK and D

def side_states(cell):
    states = [{"ck": clock} for clock in (0, 1)]
    if cell.data:
        states = [state | {"dk": data} for state in states for data in (0, 1)]
    return states


def state_text(cell, state):
    words = [f"{cell.clock}={state['ck']}"]
    if "dk" in state:
        words.append(f"{cell.data}={state['dk']}")
    return " ".join(words)


def preset_sources(cell):
    """Sources of a preset table: PRE_B falls at 5 ns with Q high, CLK and D static at ck and dk."""
    sources = {
        cell.clock: pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, "ck", "sfast")]),
        cell.preset: pwl(0, [(RELEASE, 1, "sfast"), (EDGE, 0, "spre")]),
    }
    if cell.data:
        sources[cell.data] = pwl(1, [(SIDE, "dk", "sfast")])
    return sources


def preset_table(cell, setting, netlist, grid, output):
    """PRE_B falling with Q high, at every side state; the cell's delay is that of the slowest state."""
    sources = preset_sources(cell)
    loads = ("{cl}", "0") if output == cell.q else ("0", "{cl}")
    lines = body(cell, sources, loads=loads)
    params = {"spre": grid.slews[0] * 1e-9, "sfast": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12, "ck": 0}
    if cell.data:
        params["dk"] = 1
    sense = "fall" if output == cell.q else "rise"
    out = cell.net(output)
    states = side_states(cell)
    control = []
    for i, slew in enumerate(grid.slews):
        half = slew * 1e-9 / 1.2
        for j, load in enumerate(grid.loads):
            for k, state in enumerate(states):
                control += alter({"spre": slew * 1e-9, "cl": load * 1e-12} | state)
                control += ["reset", TRAN.format(stop=f"{STOP:.6g}")]
                for share in (20, 50, 80):
                    control.append(f"meas tran t{share} when v({out})={fraction(setting, share / 100)} {sense}=1 "
                                   f"from={EDGE - half:.6g}")
                control += [f'echo "@point {i} {j} {k} $&t20 $&t50 $&t80"', "destroy all"]
    meta = {"output": output, "sense": sense, "states": [state_text(cell, state) for state in states]}
    name = f"delay_{cell.preset}_{output}".lower()
    return Table(name, deck(f"{cell.name} {name}", setting, netlist, params, lines, control), read_preset, meta)


def read_preset(log, table, grid):
    meta = table.meta
    shape = (len(grid.slews), len(grid.loads))
    runs = {}
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        i, j, k = (sim.index(word) for word in words[:3])
        numbers = [sim.number(word) for word in words[3:]]
        if len(numbers) != 3:
            raise sim.CharError(f"{table.name}: point {i} {j} {k} printed {len(numbers)} figures, not 3")
        t20, t50, t80 = numbers
        delay = (t50 - EDGE) * 1e9
        slew = (t80 - t20 if meta["sense"] == "rise" else t20 - t80) * 1e9
        if delay <= 0 or slew <= 0:
            raise sim.CharError(f"{table.name}: point {i} {j} from {meta['states'][k]} has a delay of "
                                f"{delay:.4g} ns and a slew of {slew:.4g} ns")
        runs.setdefault((i, j), {})[k] = (delay, slew)
    sense = meta["sense"]
    result = {f"cell_{sense}": _empty(shape), f"{sense}_transition": _empty(shape)}
    result["state"] = _empty(shape)
    for i in range(shape[0]):
        for j in range(shape[1]):
            found = runs.get((i, j), {})
            if sorted(found) != list(range(len(meta["states"]))):
                raise sim.CharError(f"{table.name}: point {i} {j} has {len(found)} of {len(meta['states'])} "
                                    "side states")
            k = slowest(found)
            result[f"cell_{sense}"][i][j], result[f"{sense}_transition"][i][j] = found[k]
            result["state"][i][j] = meta["states"][k]
    return result


def slowest(found):
    """Key of the largest delay in {key: (delay, slew)}; the slew goes with that delay."""
    return max(found, key=lambda key: found[key][0])


# ---- constraints and pulse widths, by bisection inside one ngspice process

@dataclass
class Search:
    """What one bisection stores and how it is judged.

    judge is "store1", "store0" (the output must take that value by the push-out deadline and hold it) or
    "keep0" (the output must never leave 0: no capture and no glitch). More time (a larger tx) always passes.
    """
    name: str
    sources: dict
    judge: str
    first: tuple
    floor: float = -REACH


def search_table(cell, setting, netlist, grid, search, points):
    """One table of bisections; points are dicts of parameter values, in an order where each is near the last."""
    vdd = setting["vdd"]
    out = cell.net(cell.q)
    lines = body(cell, search.sources)
    params = {"sfast": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12, "tx": REACH}
    for point in points:
        for name in point:
            params.setdefault(name, point[name])
    tran = TRAN.format(stop=f"{SEARCH_STOP:.6g}")
    if search.judge == "keep0":
        judge = [f"meas tran vtop max v({out}) from={EDGE - 0.35e-9:.6g} to={SEARCH_STOP:.6g}",
                 f"let ok = vtop lt {vdd * 0.1:.6g}"]
    else:
        test = "gt" if search.judge == "store1" else "lt"
        end = vdd * (0.9 if search.judge == "store1" else 0.1)
        judge = [f"meas tran vdead find v({out}) at=$dead",
                 f"meas tran vend find v({out}) at={HELD:.6g}",
                 f"let ok = (vdead {test} {vdd / 2:.6g}) and (vend {test} {end:.6g})"]
    control = []
    widths = "sp" in points[0]
    sense = "rise" if search.judge == "store1" else "fall"

    def attempt(k, at):
        return [f"alterparam tx = {at}", "reset", tran, *judge, f'echo "@try {k} {at} $&ok"']

    for k, point in enumerate(points):
        # Every point takes its deadline from a reference run at its own slews. A slow PRE_B ramp that ends 0.47 ns
        # before the edge still moves CLK to Q by 4 ps (lo_tspc_dfsbp_1 at hot), and the crossing by 20 ps.
        control += alter(point | {"tx": REACH})
        if search.judge != "keep0":
            control += ["reset", tran,
                        f"meas tran tref when v({out})={vdd / 2:.6g} {sense}=1 from={EDGE - 0.35e-9:.6g}",
                        f"let dead = {EDGE:.6g} + {PUSH_OUT} * (tref - {EDGE:.6g})",
                        'set dead = "$&dead"', f'echo "@ref {k} $&tref"', "destroy all"]
        if k == 0:
            control += [f"set lo = {search.first[0]:.6g}", f"set hi = {search.first[1]:.6g}"]
        else:
            moved = sum(abs(value - points[k - 1].get(name, value)) for name, value in point.items()
                        if name.startswith("s"))
            if widths:
                # a pulse must outlast more of its slower ramps, so its bracket reaches up
                below, above = MARGIN, MARGIN + PULSE_PER_SLEW * moved
            else:
                below = above = MARGIN + MARGIN_PER_SLEW * moved
            control += [f"let lo = $res - {below:.6g}", f"let hi = $res + {above:.6g}",
                        f"if lo lt {search.floor:.6g}", f"let lo = {search.floor:.6g}", "end",
                        f"if hi gt {REACH:.6g}", f"let hi = {REACH:.6g}", "end",
                        'set lo = "$&lo"', 'set hi = "$&hi"']
        control += ['set low = "$lo"', 'set high = "$hi"', "set done = 0", f"repeat {1 + SHIFTS}",
                    "if $done eq 0",
                    'set lo = "$low"', 'set hi = "$high"', f'echo "@bracket {k} $lo $hi"',
                    "set passes = 0", "set fails = 0"]
        control += ["let gap = $hi - $lo", f"while gap gt {RESOLUTION:.6g}",
                    "let mid = ($lo + $hi) / 2", 'set mid = "$&mid"', *attempt(k, "$mid"),
                    "if ok", 'set hi = "$mid"', "set passes = 1", "else", 'set lo = "$mid"', "set fails = 1", "end",
                    "destroy all", "let gap = $hi - $lo", "end", "set done = 1"]
        # An end is tried only when every step went the same way, to show that the bracket holds the crossing.
        # Where the end goes the same way too, the crossing lies beyond it, and the bracket moves past that end
        # at twice its width, up to SHIFTS times and never past the floor or REACH.
        control += ["let span = $high - $low",
                    "if $fails eq 0", *attempt(k, "$low"),
                    "if ok", 'set hi = "$low"', "let next = $low - 2 * span", f"if next lt {search.floor:.6g}",
                    f"let next = {search.floor:.6g}", "end",
                    "if next lt $low", "set done = 0", 'set high = "$low"', 'set low = "$&next"', "end",
                    "end", "destroy all", "end",
                    "if $passes eq 0", *attempt(k, "$high"),
                    "if ok eq 0", "let next = $high + 2 * span", f"if next gt {REACH:.6g}", f"let next = {REACH:.6g}",
                    "end",
                    "if next gt $high", "set done = 0", 'set low = "$high"', 'set high = "$&next"', "end",
                    "end", "destroy all", "end",
                    "end", "end",
                    'set res = "$hi"', f'echo "@res {k} $res"']
    meta = {"points": points, "judge": search.judge, "floor": search.floor}
    title = f"{cell.name} {search.name}"
    return Table(search.name, deck(title, setting, netlist, params, lines, control), read_search, meta)


def read_search(log, table, grid=None):
    """The least passing time (ns) at every point.

    A point needs a pass and a fail among its tries, or its bracket held no crossing. The answer is the least
    passing time above every failing one; a pass below a fail is a cell that is not monotonic in time, which no
    bisection can handle, and fails too.
    """
    tries = {}
    printed = {}
    for kind, words in sim.marks(log):
        if kind == "try":
            if len(words) != 3:
                raise sim.CharError(f"{table.name}: a try reads {' '.join(words)!r}")
            outcome = sim.number(words[2])
            if outcome not in (0.0, 1.0):
                raise sim.CharError(f"{table.name}: a try outcome reads {words[2]!r}")
            tries.setdefault(sim.index(words[0]), []).append((sim.number(words[1]), outcome == 1.0))
        elif kind == "res":
            printed[sim.index(words[0])] = sim.number(words[1])
    results = []
    for k in range(len(table.meta["points"])):
        found = tries.get(k, [])
        if len(found) < 2:
            raise sim.CharError(f"{table.name}: point {k} has {len(found)} tries")
        results.append(least_passing(found, f"{table.name} point {k}", table.meta.get("floor")) * 1e9)
        if k not in printed or abs(printed[k] * 1e9 - results[-1]) > 1e-5:
            raise sim.CharError(f"{table.name}: point {k} printed {printed.get(k)}, not the least pass")
    return results


def least_passing(tries, where, floor=None):
    """Least passing time of [(time, passed)], which must hold a crossing.

    A search that passes at its floor has no crossing to find, and the floor is then a bound of the answer.
    """
    passing = [time for time, passed in tries if passed]
    failing = [time for time, passed in tries if not passed]
    if passing and not failing and floor is not None and abs(min(passing) - floor) < 1e-15:
        return floor
    if not passing or not failing:
        times = sorted(time for time, _ in tries)
        raise sim.CharError(f"{where}: every try from {times[0] * 1e12:.1f} to {times[-1] * 1e12:.1f} ps "
                            f"{'passes' if passing else 'fails'}, so the bracket holds no crossing")
    if min(passing) <= max(failing):
        raise sim.CharError(f"{where}: passes at {min(passing) * 1e12:.1f} ps but fails later, at "
                            f"{max(failing) * 1e12:.1f} ps")
    return min(passing)


def pulse(base, start, width, slew):
    """PWL points of a pulse away from level base (0 or 1) whose half-supply crossings are start and start + width.

    A pulse narrower than its ramps becomes a triangle that turns back at its mid point.
    """
    top = 1 - base
    half = f"min(({slew})/1.2, ({width})/2-0.1p)"
    peak = f"min(1, 0.5+0.3*({width})/({slew}))"
    level_peak = f"{{vdd*({base}+({top}-{base})*{peak})}}"
    return [f"{{{start}-({slew})/1.2}}", f"{{vdd*{base}}}", f"{{{start}+{half}}}", level_peak,
            f"{{{start}+({width})-{half}}}", level_peak, f"{{{start}+({width})+({slew})/1.2}}", f"{{vdd*{base}}}"]


def with_pulse(start_level, before, base, start, width, slew):
    """A source that ramps through the edges before, then pulses."""
    text = pwl(start_level, before)
    return text[:-1] + " " + " ".join(pulse(base, start, width, slew)) + ")"


def searches(cell):
    """Every bisection of a cell, as (Search, kind of points) with kind "constraint" or "pulse"."""
    clock, data, preset = cell.clock, cell.data, cell.preset
    clocked = [(FIRST, 1, "sfast"), (FIRST_FALL, 0, "sfast")]
    released = pwl(0, [(RELEASE, 1, "sfast")])
    edge = f"{EDGE:.6g}"
    found = []
    if data:
        test_clock = pwl(0, clocked + [(edge, 1, "sc")])
        found += [
            (Search("setup_rise", {clock: test_clock, data: pwl(0, [(f"{edge}-tx", 1, "sd")]), preset: released},
                    "store1", (-0.3e-9, 0.5e-9)), "constraint"),
            (Search("setup_fall", {clock: test_clock, data: pwl(1, [(f"{edge}-tx", 0, "sd")]), preset: released},
                    "store0", (-0.3e-9, 0.5e-9)), "constraint"),
            (Search("hold_rise", {clock: test_clock, preset: released,
                                  data: pwl(1, [(SIDE, 0, "sfast"), (f"{edge}+tx", 1, "sd")])},
                    "store0", (-0.3e-9, 0.5e-9)), "constraint"),
            (Search("hold_fall", {clock: test_clock, preset: released,
                                  data: pwl(0, [(SIDE, 1, "sfast"), (f"{edge}+tx", 0, "sd")])},
                    "store1", (-0.3e-9, 0.5e-9)), "constraint"),
        ]
    # Two histories before the release: a clock edge during the preset discharges b, while a preset taken with
    # the clock idle keeps b precharged. MTSPC precharges b only once a has fallen after the release, so the
    # histories give different times there, and Liberty takes the worse.
    test_clock = pwl(0, clocked + [(edge, 1, "sc")])
    idle_clock = pwl(0, [(edge, 1, "sc")])
    high = {data: pwl(1, [])} if data else {}
    for sign, name, judge in (("-", "recovery", "store1"), ("+", "removal", "keep0")):
        found += [
            (Search(name, {clock: test_clock, preset: pwl(0, [(f"{edge}{sign}tx", 1, "sd")])} | high,
                    judge, (-0.3e-9, 0.5e-9)), "constraint"),
            (Search(f"{name}_idle", {clock: idle_clock, preset: pwl(1, [(FIRST, 0, "sfast"),
                                                                       (f"{edge}{sign}tx", 1, "sd")])} | high,
                    judge, (-0.3e-9, 0.5e-9)), "constraint"),
        ]
    for value in (1, 0):
        if data:
            side = {data: pwl(1 - value, [(SIDE, value, "sfast")]), preset: released}
        else:
            # a divider toggles at the first edge; released after it, the edge under test stores 1 instead of 0
            side = {preset: released if value == 0 else pwl(0, [(SIDE, 1, "sfast")])}
        judge = f"store{value}"
        found += [
            (Search(f"width_high_{value}", {clock: with_pulse(0, clocked, 0, edge, "tx", "sp")} | side,
                    judge, (10e-12, 0.6e-9), floor=5e-12), "pulse"),
            (Search(f"width_low_{value}", {clock: with_pulse(0, [(FIRST, 1, "sfast")], 1, f"{edge}-tx", "tx", "sp")}
                    | side, judge, (10e-12, 0.6e-9), floor=5e-12), "pulse"),
        ]
    for k, state in enumerate(side_states(cell)):
        sources = {clock: pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, state["ck"], "sfast")]),
                   preset: with_pulse(0, [(RELEASE, 1, "sfast")], 1, edge, "tx", "sp")}
        if data:
            sources[data] = pwl(1, [(SIDE, state["dk"], "sfast")])
        found.append((Search(f"width_preset_{k}", sources, "store0", (10e-12, 0.6e-9), floor=5e-12), "pulse"))
    return found


def snake(first, second):
    """Points of a grid in an order where each is next to the last."""
    order = []
    for i, a in enumerate(first):
        row = [(i, j, a, b) for j, b in enumerate(second)]
        order += row if i % 2 == 0 else row[::-1]
    return order


def search_points(kind, grid):
    """Parameter values and (i, j) places of a search's points, in bisection order."""
    slews = [slew * 1e-9 for slew in grid.constraint_slews]
    if kind == "pulse":
        return [{"sp": slew} for slew in slews], [(i,) for i in range(len(slews))]
    order = snake(slews, slews)
    return [{"sd": a, "sc": b} for _, _, a, b in order], [(i, j) for i, j, _, _ in order]


# ---- input pins: internal energy and capacitance

PIN_FALL = EDGE + 0.9e-9
PIN_QUIET = (4.3e-9, 4.6e-9)


def pin_states(cell, pin):
    """Static states in which pin toggles and no output moves.

    A divider's outputs follow every clock edge unless the preset holds them, so its clock toggles only then.
    """
    if pin == cell.clock:
        if not cell.data:
            return [{"pk": 0}]
        return [{"pk": 1, "dk": 0}, {"pk": 1, "dk": 1}, {"pk": 0, "dk": 0}, {"pk": 0, "dk": 1}]
    if pin == cell.data:
        return [{"ck": 0, "qk": 0}, {"ck": 1, "qk": 0}, {"ck": 0, "qk": 1}, {"ck": 1, "qk": 1}]
    if not cell.data:
        return [{"ck": 0}, {"ck": 1}]
    return [{"ck": 0, "dk": 0}, {"ck": 1, "dk": 0}, {"ck": 0, "dk": 1}, {"ck": 1, "dk": 1}]


def pin_table(cell, setting, netlist, grid, pin):
    """pin rises at 5 ns and falls 0.9 ns later, at every slew and state: supply energy and pin charge."""
    clock, data, preset = cell.clock, cell.data, cell.preset
    toggle = [(EDGE, 1, "sp"), (PIN_FALL, 0, "sp")]
    if pin == clock:
        sources = {clock: pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, 0, "sfast")] + toggle),
                   preset: pwl(0, [(RELEASE, "pk", "sfast")]), data: pwl("dk", [])}
    elif pin == data:
        sources = {clock: pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, "ck", "sfast")]),
                   preset: pwl(0, [(RELEASE, 1, "sfast")]), data: pwl("qk", [(SIDE, 0, "sfast")] + toggle)}
    else:
        # with no D to store 0 at the first edge, a divider's clock stands still from the start, so Q stays 0
        steady = pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, "ck", "sfast")]) if data else pwl("ck", [])
        sources = {clock: steady,
                   preset: pwl(0, [(RELEASE, 1, "sfast"), (EDGE, 0, "sp"), (PIN_FALL, 1, "sp")]),
                   data: pwl(0, [(SIDE, "dk", "sfast")])}
    sources = {port: text for port, text in sources.items() if port}
    states = pin_states(cell, pin)
    params = {"sfast": grid.slews[0] * 1e-9, "sp": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12}
    for state in states:
        for name in state:
            params.setdefault(name, state[name])
    source = f"v{cell.net(pin)}"
    control = []
    spans = {}
    last = max(grid.slews) * 1e-9 / 1.2
    for i, slew in enumerate(grid.slews):
        half = slew * 1e-9 / 1.2
        windows = ((EDGE - half, PIN_FALL - last - 20e-12), (PIN_FALL - half, PIN_STOP))
        spans[i] = [end - begin for begin, end in windows]
        for k, state in enumerate(states):
            control += alter({"sp": slew * 1e-9} | state)
            control += ["reset", TRAN.format(stop=f"{PIN_STOP:.6g}"),
                        f"meas tran qleak integ i(vvdd) from={PIN_QUIET[0]:.6g} to={PIN_QUIET[1]:.6g}"]
            for tag, (begin, end), t50 in zip("ab", windows, (EDGE, PIN_FALL)):
                control += [f"meas tran q{tag} integ i(vvdd) from={begin:.6g} to={end:.6g}",
                            f"meas tran c{tag} integ i({source}) from={t50 - half:.6g} to={t50 + half:.6g}"]
            control += [f'echo "@point {i} {k} $&qleak $&qa $&qb $&ca $&cb"', "destroy all"]
    lines = body(cell, sources)
    meta = {"pin": pin, "states": len(states), "spans": spans, "vdd": setting["vdd"],
            "quiet": PIN_QUIET[1] - PIN_QUIET[0]}
    name = f"pin_{pin}".lower()
    return Table(name, deck(f"{cell.name} {name}", setting, netlist, params, lines, control), read_pin, meta)


def read_pin(log, table, grid):
    """Mean over states of the rise and fall energy (pJ) at each slew, and of the rise and fall capacitance (pF)."""
    meta = table.meta
    vdd = meta["vdd"]
    runs = {}
    for kind, words in sim.marks(log):
        if kind != "point":
            continue
        i, k = sim.index(words[0]), sim.index(words[1])
        numbers = [sim.number(word) for word in words[2:]]
        if len(numbers) != 5:
            raise sim.CharError(f"{table.name}: point {i} {k} printed {len(numbers)} figures, not 5")
        qleak, qa, qb, ca, cb = numbers
        leak = -qleak / meta["quiet"]
        span_a, span_b = meta["spans"][i]
        runs.setdefault(i, {})[k] = (vdd * (-qa - leak * span_a) * 1e12, vdd * (-qb - leak * span_b) * 1e12,
                                     abs(ca) / vdd * 1e12, abs(cb) / vdd * 1e12)
    result = {"rise_power": [], "fall_power": [], "rise_capacitance": [], "fall_capacitance": []}
    for i in range(len(grid.slews)):
        found = runs.get(i, {})
        if sorted(found) != list(range(meta["states"])):
            raise sim.CharError(f"{table.name}: slew {i} has {len(found)} of {meta['states']} states")
        for place, key in enumerate(result):
            result[key].append(sum(values[place] for values in found.values()) / len(found))
    for key in ("rise_capacitance", "fall_capacitance"):
        result[key] = sum(result[key]) / len(result[key])
    return result


# ---- leakage: each state is reached in a transient, then solved at DC from there

def leakage_states(cell):
    """Every static level of the inputs.

    With the clock stopped, the stored value is only charge on a dynamic node, and the DC solution from either
    value is the same (the runs show equal power to four digits), so a state names no output.
    """
    states = []
    for ck in (0, 1):
        for dk in ((0, 1) if cell.data else (0,)):
            for pk in (0, 1):
                states.append({"pk": pk, "ck": ck, "dk": dk, "qk": 0})
    return states


def when(cell, state):
    def term(pin, value):
        return pin if value else f"!{pin}"
    words = [term(cell.clock, state["ck"])]
    if cell.data:
        words.append(term(cell.data, state["dk"]))
    words.append(term(cell.preset, state["pk"]))
    return "&".join(words)


LEAK_AT = 6.0e-9


def settle_table(cell, setting, netlist, grid, nets):
    """Transients that reach each leakage state and print every net at 6 ns."""
    sources = {cell.clock: pwl(0, [(FIRST, 1, "sfast"), (FIRST_FALL, "ck", "sfast")]),
               cell.preset: pwl(0, [(RELEASE, "pk", "sfast")])}
    if cell.data:
        sources[cell.data] = pwl("qk", [(SIDE, "dk", "sfast")])
    states = leakage_states(cell)
    params = {"sfast": grid.slews[0] * 1e-9, "cl": grid.loads[0] * 1e-12, "ck": 0, "dk": 0, "qk": 0, "pk": 1}
    probes = [f"xdut.{net}" for net in nets] + [cell.net(output) for output in cell.outputs]
    control = []
    for k, state in enumerate(states):
        control += alter(state) + ["reset", TRAN.format(stop=f"{LEAK_AT + 0.1e-9:.6g}")]
        for index, probe in enumerate(probes):
            control.append(f"meas tran n{index} find v({probe}) at={LEAK_AT:.6g}")
        control += [f'echo "@state {k} ' + " ".join(f"$&n{index}" for index in range(len(probes))) + '"',
                    "destroy all"]
    lines = body(cell, sources)
    meta = {"probes": probes, "states": states}
    return Table("leakage_settle", deck(f"{cell.name} leakage states", setting, netlist, params, lines, control),
                 read_settle, meta)


def read_settle(log, table, grid=None):
    found = {}
    for kind, words in sim.marks(log):
        if kind == "state":
            values = [sim.number(word) for word in words[1:]]
            if len(values) != len(table.meta["probes"]):
                raise sim.CharError(f"{table.name}: state {words[0]} printed {len(values)} nets")
            found[sim.index(words[0])] = dict(zip(table.meta["probes"], values))
    if sorted(found) != list(range(len(table.meta["states"]))):
        raise sim.CharError(f"{table.name}: states {sorted(found)} printed")
    return [found[k] for k in range(len(found))]


def leakage_table(cell, setting, netlist, settled):
    """One DC solution for every state, each in its own copy of the cell, started from its transient's nets."""
    vdd = setting["vdd"]
    states = leakage_states(cell)
    lines = []
    control = ["op"]
    for k, (state, nets) in enumerate(zip(states, settled)):
        levels = {cell.clock: state["ck"], cell.preset: state["pk"]}
        if cell.data:
            levels[cell.data] = state["dk"]
        lines.append(f".subckt state{k}")
        lines.append(f"vvdd vdd 0 {vdd}")
        lines.append("vvss vss 0 0")
        for pin, level in levels.items():
            lines.append(f"v{cell.net(pin)} {cell.net(pin)} 0 {vdd * level}")
        lines.append("xdut " + " ".join(cell.net(port) for port in cell.ports) + f" {cell.name}")
        lines.append(".ends")
        lines.append(f"x{k} state{k}")
        for probe, value in nets.items():
            lines.append(f".nodeset v(x{k}.{probe})={value:.6g}")
        power = " ".join(f"- ({vdd * level}) * i(v.x{k}.v{cell.net(pin)})" for pin, level in
                         [("vdd", 1)] + list(levels.items()) if pin == "vdd" or level)
        control += [f"let p{k} = {power}", f'echo "@leak {k} $&p{k}"']
    text = sim.header(f"{cell.name} leakage", setting, netlist) + "\n".join(lines) + "\n"
    text += ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    return Table("leakage", text, read_leakage, {"states": [when(cell, state) for state in states]})


def read_leakage(log, table, grid=None):
    """Power (pW) of every state, as {when: value}."""
    found = {}
    for kind, words in sim.marks(log):
        if kind == "leak":
            if len(words) != 2:
                raise sim.CharError(f"{table.name}: a leakage line reads {' '.join(words)!r}")
            found[sim.index(words[0])] = sim.number(words[1]) * 1e12
    states = table.meta["states"]
    if sorted(found) != list(range(len(states))):
        raise sim.CharError(f"{table.name}: states {sorted(found)} of {len(states)} printed")
    return {states[k]: found[k] for k in range(len(states))}
