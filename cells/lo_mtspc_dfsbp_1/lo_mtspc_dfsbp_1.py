"""lo_mtspc_dfsbp_1 layout: three diffusion runs (stages 1 and 2, stage 3 and the cn inverter, output buffers)."""

import sys
from pathlib import Path

# run from the repository by klayout -zz, whose Python ignores PYTHONPATH
ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "localclockcells" / "__init__.py").exists() and str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from localclockcells.params import parse  # noqa: E402
from localclockcells.primitives import (diffusion_contacts, mos_stack, poly_contact, row_frame,  # noqa: E402
                                        site_width, via1)
from localclockcells.tech import PSD_TOP, ROW_HEIGHT, RULES, TIE_PSD  # noqa: E402

NAME = "lo_mtspc_dfsbp_1"

N_BOTTOM = TIE_PSD + RULES["pSD.j"]
P_TOP = PSD_TOP - RULES["pSD.i"]
TRACK = {1: 1.22, 2: 1.56, 3: 1.90, 4: 2.24}
M2_CLK = 2.24
M2_PRE_B = 2.72
PIN = 0.23
WIRE = RULES["M1.a"]
CAP = RULES["M1.c1"]


def draw(canvas, values, params):
    length = values["l"]
    w_n, w_p = values["w_n"], values["w_p"]
    out_n = parse("w_n", params.devices["drive"]["MN7"])
    out_p = parse("w_p", params.devices["drive"]["MP7"])
    drive = values["drive"]
    step = length / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2

    def apart(clearance):
        return max(clearance, step)

    # columns, left to right
    c0 = 0.26
    g1 = c0 + apart(0.375)
    c1 = g1 + apart(0.375)
    g2 = c1 + apart(0.375)
    c2 = g2 + step
    g3 = c2 + step
    c3 = g3 + step
    g4 = c3 + step
    g9 = g4 + 2 * step
    c4 = g9 + apart(0.39)
    c5 = c4 + 0.51
    g5 = c5 + step
    c6 = g5 + apart(0.39)
    g6 = c6 + apart(0.615)
    c7 = g6 + step
    # MN10 and MP10 share c7; the c contact on g10 clears the CLK pad by Gat.b
    g10 = g6 + 0.68
    cn = g10 + apart(0.39)
    c8 = cn + 0.51
    if drive == 1:
        g7 = [c8 + step]
        c9 = g7[0] + step
        g8 = [c9 + step]
        c10 = g8[0] + apart(0.425)
        q_contacts = [c8, c9, c10]
        q_n_contacts = None
        end = c10
    else:
        # two fingers each: Q strap, c, supply, c, Q strap; then Q_N strap, cn, supply, cn, Q_N strap
        g7 = [c8 + step, c8 + 3 * step]
        c9 = c8 + 2 * step
        q_end = c8 + 4 * step
        c10 = q_end + 0.51
        g8 = [c10 + step, c10 + 3 * step]
        c11 = c10 + 2 * step
        end = c10 + 4 * step
        q_contacts = [c8, c9, q_end]
        q_n_contacts = [c10, c11, end]
    width = site_width(end + 0.255)
    row_frame(canvas, width)

    n_top, p_bottom = N_BOTTOM + w_n, P_TOP - w_p
    out_n_top, out_p_bottom = N_BOTTOM + out_n, P_TOP - out_p
    n_outer, p_outer = N_BOTTOM - RULES["Gat.c"], P_TOP + RULES["Gat.c"]
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    t1, t2, t3, t4 = TRACK[1], TRACK[2], TRACK[3], TRACK[4]

    # stages 1 and 2
    # MN4 lies under MP4 rather than MP1 to keep n2 short; the long region after the D gate is VSS
    n1 = mos_stack(canvas, "n", N_BOTTOM, n_top, length, [g1, g2, g4, g9], [c0, None, c2, None, c4], p_outer)
    p1 = mos_stack(canvas, "p", p_bottom, P_TOP, length, [g1, g2, g3, g4, g9], [c0, c1, None, c3, None, c4],
                   [n_outer, n_outer, t4, n_outer, n_outer])
    # stage 3 and the cn inverter
    n2 = mos_stack(canvas, "n", N_BOTTOM, n_top, length, [g5, g6, g10], [c5, None, c7, cn],
                   [p_outer, t2 + pad, p_outer])
    p2 = mos_stack(canvas, "p", p_bottom, P_TOP, length, [g5, g6, g10], [c5, c6, c7, cn],
                   [n_outer, t4 - pad, n_outer])
    # output buffers
    if drive == 1:
        n3 = mos_stack(canvas, "n", N_BOTTOM, out_n_top, length, g7 + g8, q_contacts, p_outer)
        p3 = mos_stack(canvas, "p", out_p_bottom, P_TOP, length, g7 + g8, q_contacts, n_outer)
    else:
        n3 = mos_stack(canvas, "n", N_BOTTOM, out_n_top, length, g7, q_contacts, p_outer)
        p3 = mos_stack(canvas, "p", out_p_bottom, P_TOP, length, g7, q_contacts, n_outer)
        n4 = mos_stack(canvas, "n", N_BOTTOM, out_n_top, length, g8, q_n_contacts, p_outer)
        p4 = mos_stack(canvas, "p", out_p_bottom, P_TOP, length, g8, q_n_contacts, n_outer)

    def to_vss(x, span):
        canvas.box("Metal1", x - WIRE / 2, 0, x + WIRE / 2, span[1] + CAP)

    def to_vdd(x, span):
        canvas.box("Metal1", x - WIRE / 2, span[0] - CAP, x + WIRE / 2, ROW_HEIGHT)

    def vertical(x, y1, y2, width=WIRE):
        canvas.box("Metal1", x - width / 2, y1, x + width / 2, y2)

    def horizontal(x1, x2, y):
        canvas.box("Metal1", x1, y - WIRE / 2, x2, y + WIRE / 2)

    # supplies
    to_vdd(c0, p1[0])
    to_vdd(c3, p1[3])
    to_vdd(c5, p2[0])
    to_vdd(c7, p2[2])
    to_vdd(c9, p3[1])
    if drive == 2:
        to_vdd(c11, p4[1])
        to_vss(c11, n4[1])
    to_vss(c2, n1[2])
    to_vss(c7, n2[2])
    to_vss(c9, n3[1])

    # a
    vertical(c0, n1[0][0] - CAP, t1 + WIRE / 2)
    vertical(c1, t1 - WIRE / 2, p1[1][1] + CAP)
    horizontal(c0 - WIRE / 2, g9 + WIRE / 2 + CAP, t1)
    poly_contact(canvas, g9, t1)

    # b
    vertical(c4, n1[4][0] - CAP, p1[5][1] + CAP)
    horizontal(c4 - WIRE / 2, g5 + WIRE / 2 + CAP, t3)
    poly_contact(canvas, g5, t3)

    # c, to g10 and on through poly under the cn and Q straps
    vertical(c5, n2[0][0] - CAP, t1 + WIRE / 2)
    vertical(c6, t1 - WIRE / 2, p2[1][1] + CAP)
    horizontal(c5 - WIRE / 2, g10 + WIRE / 2 + CAP, t1)
    poly_contact(canvas, g10, t1)
    # poly filled from the pad up to the bar, which would otherwise leave a notch under Gat.b
    canvas.box("GatPoly", g10 - pad, t1, g10 + pad, t2 + length / 2)
    canvas.box("GatPoly", g10, t2 - length / 2, g7[-1], t2 + length / 2)

    # cn, to the Q_N gates over Metal2
    via_reach = RULES["V1.a"] / 2 + RULES["V1.c1"]
    vertical(cn, n2[3][0] - CAP, p2[3][1] + CAP)
    vertical(cn, t2 - via_reach, t2 + via_reach, 0.21)
    via1(canvas, cn, t2)
    if drive == 1:
        feed = g8[0]
    else:
        # the g8 fingers share one poly plate, contacted between them
        feed = c11
        canvas.box("GatPoly", g8[0], t2 - pad, g8[-1], t2 + pad)
    poly_contact(canvas, feed, t2)
    # a pad 0.35 tall meets M1.d
    vertical(feed, t2 - 0.175, t2 + 0.175, WIRE + 2 * CAP)
    via1(canvas, feed, t2)
    canvas.box("Metal2", cn, t2 - 0.10, feed, t2 + 0.10)

    # Q and Q_N
    vertical(c8, n3[0][0] - CAP, p3[0][1] + CAP, PIN)
    if drive == 1:
        vertical(c10, n3[2][0] - CAP, p3[2][1] + CAP, PIN)
    else:
        vertical(q_end, n3[2][0] - CAP, p3[2][1] + CAP, PIN)
        horizontal(c8, q_end, t3)
        vertical(c10, n4[0][0] - CAP, p4[0][1] + CAP, PIN)
        vertical(end, n4[2][0] - CAP, p4[2][1] + CAP, PIN)
        # above the cn pad on c11
        horizontal(c10, end, t3 + 0.10)

    # D
    poly_contact(canvas, g2, t3)
    vertical(g2, t2 - WIRE / 2, t3 + WIRE / 2 + CAP, PIN)

    # PRE_B, to the preset PMOS over Metal2
    poly_contact(canvas, g1, t3)
    via_top = M2_PRE_B + RULES["V1.a"] / 2 + RULES["V1.c1"]
    vertical(g1, t2 - WIRE / 2, via_top, PIN)
    via1(canvas, g1, M2_PRE_B)
    preset = g6 - 0.215
    poly_contact(canvas, g6, t4, pad_x=preset)
    vertical(preset, t4 - WIRE / 2 - CAP, via_top, 0.21)
    via1(canvas, preset, M2_PRE_B)
    canvas.box("Metal2", g1, M2_PRE_B - 0.10, preset, M2_PRE_B + 0.10)

    # CLK: stage-2 devices by a poly bridge, stage-3 NMOS over Metal2
    poly_contact(canvas, g3, t4)
    canvas.box("GatPoly", g3, t4 - length / 2, g4 + length / 2, t4 + length / 2)
    clk_top = M2_CLK + RULES["V1.a"] / 2 + RULES["V1.c1"]
    vertical(g3, t2 - WIRE / 2, clk_top, PIN)
    via1(canvas, g3, M2_CLK)
    clock = g6 + 0.2
    poly_contact(canvas, g6, t2, pad_x=clock)
    vertical(clock, t2 - WIRE / 2, clk_top, WIRE + 2 * CAP)
    via1(canvas, clock, M2_CLK)
    canvas.box("Metal2", g3, M2_CLK - 0.10, clock, M2_CLK + 0.10)

    for layer in ("Activ", "GatPoly", "Metal1", "Metal2"):
        canvas.merge(layer)

    for text, x, y in (("D", g2, t3), ("CLK", g3, t3), ("PRE_B", g1, t3), ("Q", c8, t3), ("Q_N", c10, t3)):
        canvas.label("Metal1.text", text, x, y)


if __name__ == "__main__":
    from localclockcells.library import run_from_klayout

    run_from_klayout(NAME, globals())
