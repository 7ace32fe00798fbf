"""lo_tspc_div2_1 layout: one NMOS run and two PMOS runs, with c, a and CLK bars on Metal2."""

import sys
from pathlib import Path

# run from the repository by klayout -zz, whose Python ignores PYTHONPATH
ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "localclockcells" / "__init__.py").exists() and str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from localclockcells.params import parse  # noqa: E402
from localclockcells.primitives import contact_column, poly_contact, row_frame, site_width  # noqa: E402
from localclockcells.tech import PSD_TOP, ROW_HEIGHT, RULES, TIE_PSD  # noqa: E402

NAME = "lo_tspc_div2_1"

N_BOTTOM = TIE_PSD + RULES["pSD.j"]
P_TOP = PSD_TOP - RULES["pSD.i"]
T1, T2, T3, T4 = 1.22, 1.56, 1.90, 2.24
M2_CLK = 2.29
M2_C = 2.72
M2_A = 3.13
# P supply contacts stay above this, clear of the CLK via pads
VDD_LOW = 2.65
PIN = 0.23
WIRE = RULES["M1.a"]
CAP = RULES["M1.c1"]
REACH = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
VIA = RULES["V1.a"]


def device_widths(values, params):
    """Finger width of every device, by name, from the parameter values and the fixed sizes of params.toml."""
    widths = {}
    for role in ("w_n", "w_p"):
        for device in params.devices.get(role, []):
            widths[device] = values[role]
    for device, fixed in params.devices.get("fixed", {}).items():
        widths[device] = parse("w_n", fixed if isinstance(fixed, str) else fixed[0])
    return widths


def draw(canvas, values, params):
    length = values["l"]
    size = device_widths(values, params)
    step = length / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2

    def apart(clearance):
        return max(clearance, step)

    # columns, left to right (d: diffusion, g: gate)
    x = {}
    order = [("dL", 0), ("g0", step), ("d0", step), ("g1", step), ("d1", apart(0.375)), ("g2", apart(0.39)),
             ("d2", step), ("g3", step), ("d3", step), ("g4", step), ("d4", apart(0.34)), ("g5", apart(0.34)),
             ("d5", apart(0.39)), ("g6", step), ("d6", step), ("g7", apart(0.41)), ("d7", step), ("g8", step),
             ("d8", apart(0.34)), ("g9", step), ("d9", step), ("g10", step), ("d10", step), ("g16", step),
             ("d16", apart(0.365)), ("d17", 0.51), ("g11", step), ("d11", step), ("g12", step), ("d12", step), ("g13", step), ("d13", step),
             ("g14", apart(0.375)), ("d14", step), ("g15", apart(0.365)), ("d15", apart(0.365))]
    position = 0.26
    for name, gap in order:
        position += gap
        x[name] = position
    # pSD runs 0.07 past the cell's edge and must enclose the last Activ by pSD.c
    width = site_width(x["d15"] + REACH + RULES["pSD.c"] - 0.07)
    row_frame(canvas, width)

    # device under each gate column, NMOS and PMOS, or None
    columns = {
        "g0": (None, "MP6"), "g1": ("MN1", "MP3"), "g2": ("MN2", "MP2A"), "g3": ("MN4A", "MP1A"),
        "g4": ("MN3A", "MP1B"), "g5": ("MN3B", "MP2B"), "g6": ("MN4B", None), "g7": ("MN6A", "MP4"),
        "g8": ("MN5A", "MP5"), "g9": ("MN5B", "MP5"), "g10": ("MN6B", None), "g11": ("MN7", "MP7"),
        "g12": ("MN7", "MP7"), "g13": ("MN8", "MP8"), "g14": ("MN8", "MP8"), "g15": ("MN10", "MP10"),
        "g16": ("MN11", "MP11"),
    }

    # diffusion runs: NMOS d0..d16 and d17..d15, PMOS dL..d5, d6..d16 (d9 to d10 without a gate) and d17..d15
    n_run = ["d0", "g1", "d1", "g2", "d2", "g3", "d3", "g4", "d4", "g5", "d5", "g6", "d6", "g7", "d7", "g8",
             "d8", "g9", "d9", "g10", "d10", "g16", "d16"]
    out_run = ["d17", "g11", "d11", "g12", "d12", "g13", "d13", "g14", "d14", "g15", "d15"]
    p_runs = [["dL", "g0", "d0", "g1", "d1", "g2", "d2", "g3", "d3", "g4", "d4", "g5", "d5"],
              ["d6", "g7", "d7", "g8", "d8", "g9", "d9", "link", "d10", "g16", "d16"], out_run]

    def activ(kind, run):
        """Activ of each finger, and the contact height of each diffusion column.  A finger taller than
        its neighbour ends Act.c past its gate, so that the neighbour's poly end keeps Gat.d."""
        heights = {}
        for name in run:
            if name == "link":
                heights[name] = min(size["MP5"], size["MP11"])
            elif name.startswith("g"):
                heights[name] = size[columns[name][0 if kind == "n" else 1]]
        spans = {}
        for index, name in enumerate(run):
            if name not in heights:
                continue
            tall = heights[name]
            left, right = run[index - 1], run[index + 1]
            before = heights.get(run[index - 2]) if index >= 2 else None
            after = heights.get(run[index + 2]) if index + 2 < len(run) else None
            if name == "link":
                x1, x2 = x[left] - REACH, x[right] + REACH
            else:
                x1 = x[name] - length / 2 - RULES["Act.c"] if before is not None and before < tall else x[left] - REACH
                x2 = x[name] + length / 2 + RULES["Act.c"] if after is not None and after < tall else x[right] + REACH
            if kind == "n":
                canvas.box("Activ", x1, N_BOTTOM, x2, N_BOTTOM + tall)
            else:
                canvas.box("Activ", x1, P_TOP - tall, x2, P_TOP)
            for column in (left, right):
                spans[column] = min(spans.get(column, tall), tall)
        return spans

    n_height = activ("n", n_run)
    n_height.update(activ("n", out_run))
    p_height = {}
    for run in p_runs:
        p_height.update(activ("p", run))

    def n_contacts(name):
        top = N_BOTTOM + n_height[name]
        return contact_column(canvas, x[name], N_BOTTOM + RULES["Cnt.c"], top - RULES["Cnt.c"])

    def p_contacts(name, low=None):
        bottom = P_TOP - p_height[name]
        if low is not None:
            bottom = max(bottom, low)
        return contact_column(canvas, x[name], bottom + RULES["Cnt.c"], P_TOP - RULES["Cnt.c"])

    n_span = {name: n_contacts(name) for name in ("d0", "d2", "d4", "d6", "d8", "d10", "d11", "d12", "d13",
                                                  "d14", "d15", "d16", "d17")}
    p_span = {name: p_contacts(name) for name in ("dL", "d0", "d1", "d5", "d6", "d8", "d11", "d12", "d13",
                                                  "d14", "d15", "d16", "d17")}
    for name in ("d3", "d7", "d9", "d10"):
        p_span[name] = p_contacts(name, VDD_LOW)

    # gates: shared columns run from the NMOS edge to the PMOS edge; split ones stop at their contacts
    n_outer, p_outer = N_BOTTOM - RULES["Gat.c"], P_TOP + RULES["Gat.c"]
    half = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]

    def gate(name, y1, y2):
        left = x[name] - length / 2
        canvas.box("GatPoly", left, y1, left + length, y2)

    for name in ("g1", "g2", "g3", "g7", "g8", "g9", "g11", "g12", "g13", "g14", "g15", "g16"):
        gate(name, n_outer, p_outer)
    gate("g0", T4 + 0.26 - length / 2, p_outer)
    gate("g4", n_outer, T1 + half)
    gate("g4", T4 - length / 2, p_outer)
    gate("g5", n_outer, T1 + length / 2)
    gate("g5", T4 - half, p_outer)
    gate("g6", n_outer, T1 + length / 2)
    gate("g10", n_outer, T4 + half)

    def bridge(first, second, y):
        canvas.box("GatPoly", x[first] - length / 2, y - length / 2, x[second] + length / 2, y + length / 2)

    bridge("g0", "g1", T4 + 0.26)
    bridge("g3", "g4", T4)
    bridge("g4", "g5", T1)
    bridge("g6", "g7", T1)
    bridge("g8", "g9", T3)
    bridge("g11", "g12", T3)
    bridge("g13", "g14", T2)

    def vertical(x_at, y1, y2, width=WIRE):
        canvas.box("Metal1", x_at - width / 2, y1, x_at + width / 2, y2)

    def horizontal(x1, x2, y):
        canvas.box("Metal1", x1, y - WIRE / 2, x2, y + WIRE / 2)

    def to_vss(name):
        vertical(x[name], 0, n_span[name][1] + CAP)

    def to_vdd(name):
        vertical(x[name], p_span[name][0] - CAP, ROW_HEIGHT)

    def via(x_at, y, sideways=False):
        """Via1 with its Metal1 pad (end caps left and right, or above and below) and Metal2 pad."""
        ends = RULES["V1.c1"]
        canvas.box("Via1", x_at - VIA / 2, y - VIA / 2, x_at + VIA / 2, y + VIA / 2)
        if sideways:
            canvas.box("Metal1", x_at - VIA / 2 - ends, y - VIA / 2 - 0.01, x_at + VIA / 2 + ends, y + VIA / 2 + 0.01)
        else:
            canvas.box("Metal1", x_at - VIA / 2 - 0.01, y - VIA / 2 - ends, x_at + VIA / 2 + 0.01, y + VIA / 2 + ends)
        canvas.box("Metal2", x_at - VIA / 2 - ends, y - RULES["Mn.a"] / 2, x_at + VIA / 2 + ends,
                   y + RULES["Mn.a"] / 2)

    def contact(name, y, sideways=True):
        """Poly contact with its Metal1 (end caps left and right, or above and below)."""
        poly_contact(canvas, x[name], y)
        if sideways:
            horizontal(x[name] - WIRE / 2 - CAP, x[name] + WIRE / 2 + CAP, y)
        else:
            vertical(x[name], y - WIRE / 2 - CAP, y + WIRE / 2 + CAP)

    # supplies
    for name in ("d2", "d6", "d10", "d12", "d14", "d17"):
        to_vss(name)
    for name in ("d0", "d3", "d7", "d9", "d10", "d12", "d14", "d17"):
        to_vdd(name)

    # a: first-stage outputs to the stage-2 NMOS gates
    vertical(x["d0"], n_span["d0"][0] - CAP, T1 + WIRE / 2)
    horizontal(x["d0"] - WIRE / 2, x["g4"], T1)
    contact("g4", T1, sideways=False)
    vertical(x["d1"], T1 - WIRE / 2, p_span["d1"][1] + CAP)
    # a strap long enough for M1.d with the narrowest PMOS
    vertical(x["d5"], min(p_span["d5"][0] - CAP, M2_A - 0.33), p_span["d5"][1] + CAP)
    via(x["d1"], M2_A)
    via(x["d5"], M2_A)
    canvas.box("Metal2", x["d1"], M2_A - 0.10, x["d5"], M2_A + 0.10)

    # b: stage-2 outputs to the stage-3 gates
    vertical(x["d4"], n_span["d4"][0] - CAP, T3 + WIRE / 2)
    horizontal(x["d4"] - WIRE / 2, x["g8"], T3)
    contact("g8", T3, sideways=False)
    vertical(x["d6"], T3 - WIRE / 2, p_span["d6"][1] + CAP)

    # c: stage-3 node to the stage-1 gates and the cn inverter
    vertical(x["d8"], n_span["d8"][0] - CAP, p_span["d8"][1] + CAP)
    vertical(x["dL"], M2_C - VIA / 2 - CAP, p_span["dL"][1] + CAP)
    for name in ("g2", "g5"):
        contact(name, T4)
        vertical(x[name], T4, M2_C)
    for name in ("dL", "g2", "g5", "d8"):
        via(x[name], M2_C)
    canvas.box("Metal2", x["dL"], M2_C - 0.10, x["g15"], M2_C + 0.10)

    # c over Metal2 to the cn inverter
    contact("g15", T4, sideways=False)
    vertical(x["g15"], T4, M2_C)
    via(x["g15"], M2_C)

    # CLK: pin on the stage-1 column, bar over the stage-2 and stage-3 clocked gates
    contact("g3", T2)
    vertical(x["g3"], T2 - WIRE / 2, M2_CLK, PIN)
    for name in ("g7", "g10"):
        contact(name, T4)
    for name in ("g3", "g7", "g10"):
        via(x[name], M2_CLK, sideways=True)
    # the merged contact and via pads are short of M1.d; they grow away from the b strap
    for name in ("g7", "g10"):
        canvas.box("Metal1", x[name], T4 - WIRE / 2, x[name] + 0.25, M2_CLK + VIA / 2 + 0.01)
    canvas.box("Metal2", x["g3"], M2_CLK - 0.10, x["g10"], M2_CLK + 0.10)

    # PRE_B
    contact("g1", T3, sideways=False)
    vertical(x["g1"], T2, T3 + WIRE / 2 + CAP, PIN)

    # Q and Q_N
    vertical(x["d11"], n_span["d11"][0] - CAP, p_span["d11"][1] + CAP, PIN)
    vertical(x["d13"], n_span["d13"][0] - CAP, p_span["d13"][1] + CAP, PIN)

    # cn to the Q_N inverter, and over Metal2 to the y inverter
    vertical(x["d15"], n_span["d15"][0] - CAP, p_span["d15"][1] + CAP)
    horizontal(x["g14"], x["d15"], T2)
    contact("g14", T2, sideways=False)
    contact("g16", T2, sideways=False)
    for name in ("g16", "d15"):
        via(x[name], T2)
    # a pad tall enough for M1.d
    canvas.box("Metal1", x["g16"] - VIA / 2 - 0.01, T2 - 0.225, x["g16"] + VIA / 2 + 0.01, T2 + 0.225)
    canvas.box("Metal2", x["g16"], T2 - 0.10, x["d15"], T2 + 0.10)

    # y to the Q inverter; the pad sits left of g11, clear of the Q strap
    vertical(x["d16"], n_span["d16"][0] - CAP, p_span["d16"][1] + CAP)
    pad = x["g11"] - 0.17
    poly_contact(canvas, x["g11"], T3, pad_x=pad)
    canvas.box("GatPoly", pad, T3 - length / 2, x["g11"], T3 + length / 2)
    horizontal(x["d16"], pad + WIRE / 2 + CAP, T3)

    for layer in ("Activ", "GatPoly", "Metal1", "Metal2"):
        canvas.merge(layer)

    for text, name, y in (("PRE_B", "g1", T3), ("CLK", "g3", T2), ("Q", "d11", T3), ("Q_N", "d13", T3)):
        canvas.label("Metal1.text", text, x[name], y)


if __name__ == "__main__":
    from localclockcells.library import run_from_klayout

    run_from_klayout(NAME, globals())
