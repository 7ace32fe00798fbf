"""Drawing of the CML cells on the double-height site: halves, runs of fingers, gate bars and via stacks."""

from .primitives import CONT, diffusion_contacts, poly_contact, snap, via1, via2
from .tech import DH_HEIGHT, PSD_TOP, ROW_HEIGHT, RULES, TIE_PSD

# NMOS and PMOS diffusion of a half, in the lower half's coordinates
N_BOTTOM = TIE_PSD + RULES["pSD.j"]
P_TOP = PSD_TOP - RULES["pSD.i"]
# gate bars of NMOS and PMOS, and the Metal3 tracks of a half
N_BAR = 1.60
P_BAR = 2.08
TRACKS = {"t1": 0.72, "t2": 1.14, "t3": 2.34, "t4": 2.76, "t5": 3.18}
# gate contacts between the NMOS and PMOS of a CMOS column
MIDDLE = 1.84

WIRE = RULES["M1.a"]
CAP = RULES["M1.c1"]
PAD = CONT / 2 + RULES["Cnt.d"]
BAR = 0.21
# Metal1 around a Via1: endcap along the long side, V1.c across it
VIA_LONG = RULES["V1.a"] / 2 + RULES["V1.c1"]
VIA_SHORT = RULES["V1.a"] / 2 + 0.01
REACH = CONT / 2 + RULES["Cnt.c"]
M1_LONG = 0.22
M2_LONG = 0.25
# column to column across a break in the diffusion
BREAK = 2 * REACH + RULES["Act.b"]


class Half:
    """One half of a double-height cell, drawn in the lower half's coordinates.

    The upper half is the lower one flipped about the VDD rail, so a script draws both halves with the same code
    and the same y values.
    """

    def __init__(self, canvas, upper):
        self.canvas = canvas
        self.upper = upper

    def y(self, y):
        return DH_HEIGHT - y if self.upper else y

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, self.y(y1), x2, self.y(y2))

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.y(y))


def pitch(length):
    """Gate centre to contact centre in a run of contacted fingers."""
    return snap(length / 2 + RULES["Cnt.f"] + CONT / 2)


class Run:
    """Fingers in one diffusion run, every column contacted; segments may differ in width and length.

    NMOS sits on N_BOTTOM, PMOS hangs from P_TOP. Columns and gates keep their nets, so the script routes by net.
    """

    def __init__(self, half, kind, x, net):
        self.half = half
        self.kind = kind
        self.columns = [[x, net, None]]
        self.gates = []
        self.width = None

    def edge(self, width):
        return (N_BOTTOM, N_BOTTOM + width) if self.kind == "n" else (P_TOP - width, P_TOP)

    def add(self, width, length, gates, nets):
        """Fingers with the gate nets `gates`, each followed by a column of the net in `nets`."""
        bottom, top = self.edge(width)
        step = pitch(length)
        x = self.columns[-1][0]
        start = x
        for gate, net in zip(gates, nets, strict=True):
            self.gates.append([x + step, gate, length, bottom, top])
            x += 2 * step
            self.columns.append([x, net, None])
        self.half.box("Activ", start - REACH, bottom, x + REACH, top)
        outer = bottom - RULES["Gat.c"] if self.kind == "n" else top + RULES["Gat.c"]
        inner = top + RULES["Gat.c"] if self.kind == "n" else bottom - RULES["Gat.c"]
        for centre, *_ in self.gates[-len(gates):]:
            left = snap(centre - length / 2)
            self.half.box("GatPoly", left, outer, left + length, inner)
        for column in self.columns:
            if column[0] >= start - 1e-6 and column[2] is None:
                column[2] = diffusion_contacts(self.half, column[0], bottom, top)
        self.width = width
        return self

    @property
    def end(self):
        return self.columns[-1][0]

    def of(self, net):
        return [column for column in self.columns if column[1] == net]

    def gates_of(self, net):
        return [gate for gate in self.gates if gate[1] == net]

    def stub(self, column, y1=None, y2=None, width=WIRE):
        """Metal1 on a column from its contacts out to y1..y2."""
        x, _, (low, high) = column
        low, high = low - CAP, high + CAP
        self.half.box("Metal1", x - width / 2, low if y1 is None else min(y1, low), x + width / 2,
                      high if y2 is None else max(y2, high))

    def to_rail(self, net):
        for column in self.of(net):
            self.stub(column, *((0, None) if self.kind == "n" else (None, ROW_HEIGHT)))

    def drop(self, net, y, stack=True):
        """Each column of net reaches a Via1 at y, and with stack a Via2 onto Metal3 as well."""
        xs = []
        for column in self.of(net):
            self.stub(column, y - VIA_LONG, y + VIA_LONG)
            # a short column with its pad would still fall under M1.d, so its pad grows downwards
            if column[2][1] - column[2][0] < 0.3:
                self.half.box("Metal1", column[0] - VIA_SHORT, y + VIA_LONG - 2 * M1_LONG, column[0] + VIA_SHORT,
                              y + VIA_LONG)
            via(self.half, column[0], y, stack, alone=False)
            xs.append(column[0])
        return xs

    def bar(self, net, y=None, contacts=None, metal=True):
        """A GatPoly bar across the gates of net, on the far side of the diffusion, contacted with Metal1.

        Contacts default to the end gates and may lie beyond them, where the bar is drawn out to reach them.
        """
        gates = self.gates_of(net)
        y = (N_BAR if self.kind == "n" else P_BAR) if y is None else y
        for centre, _, length, bottom, top in gates:
            left = snap(centre - length / 2)
            self.half.box("GatPoly", left, top if self.kind == "n" else y, left + length,
                          y if self.kind == "n" else bottom)
        xs = contacts if contacts is not None else sorted({gates[0][0], gates[-1][0]})
        left = min(snap(gates[0][0] - gates[0][2] / 2), min(xs) - PAD)
        right = max(snap(gates[-1][0] - gates[-1][2] / 2) + gates[-1][2], max(xs) + PAD)
        self.half.box("GatPoly", left, y - PAD, right, y + PAD)
        for x in xs:
            poly_contact(self.half, x, y)
        if metal:
            self.half.box("Metal1", min(xs) - PAD, y - BAR / 2, max(xs) + PAD, y + BAR / 2)
        return xs


def via(half, x, y, stack=True, across=False, alone=True, m2_across=False):
    """Via1 with its Metal1 pad (long side along y, or along x with across), and Via2 onto Metal3 with stack.

    A pad that stands alone is long enough for the least Metal1 area (M1.d); one on a column's Metal1 is not.
    The Metal2 pad is long enough for the least Metal2 area (M2.d), along y or with m2_across along x.
    """
    long = M1_LONG if alone else VIA_LONG
    if across:
        half.box("Metal1", x - long, y - VIA_SHORT, x + long, y + VIA_SHORT)
    else:
        half.box("Metal1", x - VIA_SHORT, y - long, x + VIA_SHORT, y + long)
    via1(half, x, y)
    if m2_across:
        half.box("Metal2", x - M2_LONG, y - VIA_LONG, x + M2_LONG, y + VIA_LONG)
    else:
        half.box("Metal2", x - VIA_LONG, y - M2_LONG, x + VIA_LONG, y + M2_LONG)
    if stack:
        via2(half, x, y)


def track(half, x1, x2, y, layer="Metal3"):
    """A horizontal wire from x1 to x2 that covers the via pads at both ends."""
    side = RULES["Mn.a"] / 2
    half.box(layer, min(x1, x2) - VIA_LONG, y - side, max(x1, x2) + VIA_LONG, y + side)


def riser(half, x, y1, y2, end=M2_LONG):
    """A vertical Metal2 wire from y1 to y2 as wide as the via pads it joins, so it leaves no notch."""
    half.box("Metal2", x - VIA_LONG, min(y1, y2) - end, x + VIA_LONG, max(y1, y2) + end)


def chain(half, kind, x, devices):
    """Devices (width, length, gate, source, drain, fingers[, first column net]) in runs from x.

    A device continues the run when the last column is its source or drain; otherwise a new run starts past a
    break, on the device's first net (default its source). Returns the runs.
    """
    runs = []
    for width, length, gate, source, drain, count, *start in devices:
        # a column shared by two widths would put one device's gate beside the other's corner (Gat.d)
        if runs and runs[-1].columns[-1][1] in (source, drain) and not start and runs[-1].width == width:
            run = runs[-1]
        else:
            run = Run(half, kind, runs[-1].end + BREAK if runs else x, start[0] if start else source)
            runs.append(run)
        first = run.columns[-1][1]
        other = drain if first == source else source
        run.add(width, length, [gate] * count, [other if index % 2 == 0 else first for index in range(count)])
    return runs


def of(runs, net):
    return [column for run in runs for column in run.of(net)]
