"""lo_cml2cmos_1 layout: two halves mirrored about the VDD rail, each one side of the converter."""

import sys
from pathlib import Path

# run from the repository by klayout -zz, whose Python ignores PYTHONPATH
ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "localclockcells" / "__init__.py").exists() and str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from localclockcells.cml import (BREAK, MIDDLE, N_BAR, PAD, TRACKS, Half, chain, of, riser, track,  # noqa: E402
                                 via)
from localclockcells.params import parse, rppd_length  # noqa: E402
from localclockcells.primitives import dh_frame, poly_contact, rppd, site_width, via1, via2  # noqa: E402
from localclockcells.tech import DH_HEIGHT, ROW_HEIGHT, VBN_Y  # noqa: E402

NAME = "lo_cml2cmos_1"

STAGE1 = 0.2
LENGTH = 0.13
RPPD_WIDTH = 0.5
RPPD_Y = 2.30
P_GATE = 2.20
T1, T2, T3, T4, T5 = (TRACKS[name] for name in ("t1", "t2", "t3", "t4", "t5"))

# nets of each half by the part they play; the upper half is the INP side
NETS = {
    False: {"in": "INN", "d": "op", "x": "on", "m": "m7", "s2": "s2p", "y1": "yb", "y2": "ya", "out": "Y"},
    True: {"in": "INP", "d": "on", "x": "op", "m": "m8", "s2": "s2n", "y1": "ya", "y2": "yb", "out": "yd"},
}
DEVICES = {
    False: {"pair": "MN2", "hyst": "MN5", "diode_p": "MP71", "out_p": "MP72", "diode_n": "MN71", "out_n": "MN72",
            "inv_n": "MN9", "inv_p": "MP9", "cross_n": "MN11", "cross_p": "MP11", "buf_n": "MN13", "buf_p": "MP13"},
    True: {"pair": "MN1", "hyst": "MN4", "diode_p": "MP81", "out_p": "MP82", "diode_n": "MN81", "out_n": "MN82",
           "inv_n": "MN10", "inv_p": "MP10", "cross_n": "MN12", "cross_p": "MP12", "buf_n": "MN14", "buf_p": "MP14"},
}


def sizes(values, params):
    """(finger width, fingers) of every device; stage 1 scales with itail."""
    units = round(values["itail"] / parse("itail", params.unit["itail"]))
    found = {}
    for device, (finger, fingers) in params.devices["itail"].items():
        found[device] = (parse("w_n", finger), fingers * units)
    for device, size in params.devices["fixed"].items():
        finger, fingers = (size, 1) if isinstance(size, str) else size
        found[device] = (parse("w_n", finger), fingers)
    return found


def halved(count, device):
    if count % 2:
        raise ValueError(f"{device} has {count} fingers, which the two halves cannot share")
    return count // 2


def draw(canvas, values, params):
    size = sizes(values, params)
    tail = size["MN3"][0], halved(size["MN3"][1], "MN3")
    htail = size["MN6"][0], halved(size["MN6"][1], "MN6")
    length_r = rppd_length(values["rload"], RPPD_WIDTH)

    # stage 1 of each half: tail fingers, pair, hysteresis pair, then the hysteresis tail past a break
    def stage1(half, nets, devices):
        pair, hyst = size[devices["pair"]], size[devices["hyst"]]
        return chain(half, "n", 0.30, [
            (tail[0], STAGE1, "VBN", "VSS", "tail", tail[1]),
            (pair[0], STAGE1, nets["in"], "tail", nets["d"], pair[1]),
            (hyst[0], LENGTH, nets["x"], "ltail", nets["d"], hyst[1]),
            (htail[0], STAGE1, "VBN", "VSS", "ltail", htail[1]),
        ])

    # x positions are the same in both halves; the lower half sets them
    probe = stage1(Half(_Null(), False), NETS[False], DEVICES[False])
    tail_run, pair_run = probe[0], probe[1]
    vss = [column[0] for column in tail_run.of("VSS")]
    if len(vss) < 5:
        raise ValueError("the tail run needs five VSS columns for the vertical wires")
    x_tail, x_op, x_on, x_vbn = vss[1:5]
    first_d = pair_run.of("op")[0][0]
    x_ltail = probe[-1].of("VSS")[0][0]
    stage1_end = probe[-1].end

    # stage 2: the mirror's NMOS, the y2 wires, the inverters and the output inverter; positions from a dry run
    def mirror_nmos(half, nets, devices, x):
        diode_n, out_n = size[devices["diode_n"]], size[devices["out_n"]]
        return chain(half, "n", x, [
            (diode_n[0], LENGTH, nets["d"], "VSS", nets["m"], diode_n[1], nets["m"]),
            (out_n[0], LENGTH, nets["x"], "VSS", nets["s2"], out_n[1]),
        ])

    def inverters(half, nets, devices, x):
        found = []
        for kind, rail in (("n", "VSS"), ("p", "VDD")):
            cross, inv, buf = (size[devices[f"{part}_{kind}"]] for part in ("cross", "inv", "buf"))
            found.append(chain(half, kind, x, [
                (cross[0], LENGTH, nets["y2"], rail, nets["y1"], cross[1], nets["y1"]),
                (inv[0], LENGTH, nets["s2"], rail, nets["y1"], inv[1]),
                (buf[0], LENGTH, nets["y1"], rail, nets["out"], buf[1], rail),
            ]))
        return found

    dry = Half(_Null(), False)
    x_diode_gate = stage1_end + 0.90
    x_m = x_diode_gate + 0.50
    mirror_end = mirror_nmos(dry, NETS[False], DEVICES[False], x_m)[-1].end
    x_out_gate = mirror_end + 0.50
    x_b = x_out_gate + 0.50
    x_a = x_b + 0.46
    x_inv = x_a + 0.50
    n_dry = inverters(dry, NETS[False], DEVICES[False], x_inv)[0]
    x_y2 = x_inv - 0.45
    x_s2 = n_dry[-2].columns[-1][0]
    x_buf_gate = n_dry[-1].end + 0.45
    width = site_width(x_buf_gate + 0.40)
    dh_frame(canvas, width)

    for upper in (False, True):
        half = Half(canvas, upper)
        nets, devices = NETS[upper], DEVICES[upper]
        d, x, m, s2, y1, y2, out = (nets[key] for key in ("d", "x", "m", "s2", "y1", "y2", "out"))

        # stage 1
        runs = stage1(half, nets, devices)
        for run in runs:
            run.to_rail("VSS")
        tails = [x_column for run in runs for x_column in run.drop("tail", T1)]
        ltails = [x_column for run in runs for x_column in run.drop("ltail", T1)]
        ds = [x_column for run in runs for x_column in run.drop(d, T2)]
        track(half, min(tails + [x_tail]), max(tails), T1)
        track(half, min(ltails), max(ltails + [x_ltail]), T1)
        track(half, min(ds + [x_op if not upper else x_on]), x_diode_gate, T2)

        # gate bars: the pair's is the input pin; the tails' reach VBN, the hysteresis pair's reaches x
        for net in ("VBN", nets["in"], x):
            for run in runs:
                if run.gates_of(net):
                    run.bar(net)
        vbn_drops = [runs[0].gates_of("VBN")[0][0], runs[-1].gates_of("VBN")[-1][0]]
        for x_drop in vbn_drops:
            half.box("Metal1", x_drop - 0.08, N_BAR, x_drop + 0.08, VBN_Y)
            via(half, x_drop, VBN_Y)
        if upper:
            track(half, vbn_drops[0], vbn_drops[1], VBN_Y)
        x_hyst = [gate[0] for run in runs for gate in run.gates_of(x)][-1]
        half.box("Metal1", x_hyst - 0.08, N_BAR, x_hyst + 0.08, T3)
        via(half, x_hyst, T3)
        half.label("Metal1.text", nets["in"], runs[1].gates_of(nets["in"])[0][0], N_BAR)

        # rppd load: its VDD head reaches the rail, its other head drops to the first d column
        body = first_d - 0.28 - length_r
        left, right, pad = rppd(half, body, RPPD_Y, RPPD_WIDTH, length_r)
        half.box("Metal1", left[0] - pad[0], left[1], left[0] + pad[0], ROW_HEIGHT)
        via1(half, right[0], right[1])
        riser(half, right[0], T2, right[1])

        # mirror PMOS: diode fingers first, their drains tied to the gate bar
        x_mirror = first_d + 1.0
        diode_p, out_p = size[devices["diode_p"]], size[devices["out_p"]]
        mirror = chain(half, "p", x_mirror, [
            (diode_p[0], LENGTH, m, "VDD", m, diode_p[1], m),
            (out_p[0], LENGTH, m, "VDD", s2, out_p[1]),
        ])[0]
        mirror.to_rail("VDD")
        for column in mirror.of(m):
            mirror.stub(column, P_GATE)
        mirror.drop(m, T4)
        mirror.drop(s2, T5)
        bar_left = mirror.bar(m, P_GATE)[0] - PAD
        half.box("Metal1", mirror.of(m)[0][0] - 0.08, P_GATE - 0.105, bar_left, P_GATE + 0.105)

        # mirror NMOS: the diode side's gate is d, the output side's x
        mirror_ns = mirror_nmos(half, nets, devices, x_m)
        for run in mirror_ns:
            run.to_rail("VSS")
        mirror_ns[0].bar(d, contacts=[x_diode_gate])
        via(half, x_diode_gate, N_BAR, stack=False, across=True)
        riser(half, x_diode_gate, T2, N_BAR)
        via2(half, x_diode_gate, T2)
        mirror_ns[-1].bar(x, contacts=[x_out_gate])
        half.box("Metal1", x_out_gate - 0.08, N_BAR, x_out_gate + 0.08, T3)
        via(half, x_out_gate, T3)
        for net, level in ((m, T4), (s2, T5)):
            for x_column in [x_c for run in mirror_ns for x_c in run.drop(net, T2, stack=False)]:
                riser(half, x_column, T2, level)
                via2(half, x_column, level)
        track(half, min(c[0] for c in mirror.of(m)), x_m, T4)
        track(half, min(c[0] for c in mirror.of(s2)), x_s2, T5)
        track(half, x_on if not upper else x_op, x_out_gate, T3)

        # inverters: y1 from s2 (two fingers) and from y2 (the weak cross-coupled finger)
        n_runs, p_runs = inverters(half, nets, devices, x_inv)
        for run in n_runs:
            run.to_rail("VSS")
        for run in p_runs:
            run.to_rail("VDD")
        for net in (y1, out):
            for n_column, p_column in zip(of(n_runs, net), of(p_runs, net)):
                half.box("Metal1", n_column[0] - 0.08, n_column[2][0] - 0.05, n_column[0] + 0.08,
                         p_column[2][1] + 0.05)
        for x_column in [c[0] for c in of(n_runs, y1)]:
            via(half, x_column, T1)
        # gates joined in GatPoly across the middle, each group contacted beside its run
        for net, x_contact, pad in ((y2, x_y2, False), (s2, x_s2, True), (y1, x_buf_gate, True)):
            n_gates = [gate for run in n_runs for gate in run.gates_of(net)]
            p_gates = [gate for run in p_runs for gate in run.gates_of(net)]
            centres = [gate[0] for gate in n_gates]
            half.box("GatPoly", min(centres + [x_contact]) - 0.065, MIDDLE - PAD,
                     max(centres + [x_contact]) + 0.065, MIDDLE + PAD)
            for n_gate, p_gate in zip(n_gates, p_gates, strict=True):
                half.box("GatPoly", n_gate[0] - 0.065, n_gate[4], n_gate[0] + 0.065, p_gate[3])
            poly_contact(half, x_contact, MIDDLE)
            if pad:
                half.box("Metal1", x_contact - 0.105, MIDDLE - 0.22, x_contact + 0.105, MIDDLE + 0.22)
        half.box("Metal1", x_b - 0.145, MIDDLE - 0.105, max(x_a + 0.145, x_y2 + 0.13), MIDDLE + 0.105)
        via1(half, x_s2, MIDDLE)
        riser(half, x_s2, MIDDLE, T5)
        via2(half, x_s2, T5)
        via1(half, x_buf_gate, MIDDLE)
        riser(half, x_buf_gate, T1, MIDDLE)
        via2(half, x_buf_gate, T1)
        track(half, x_a if not upper else x_b, x_buf_gate, T1)
        via1(half, x_b if not upper else x_a, MIDDLE)
        if not upper:
            half.label("Metal1.text", "Y", of(n_runs, out)[0][0], MIDDLE)

    # wires between the halves, Metal2 over VSS columns of the tail runs and beside the inverters
    def line(x_wire, low, high):
        canvas.box("Metal2", x_wire - 0.10, low - 0.145, x_wire + 0.10, high + 0.145)
        for y in (low, high):
            via2(canvas_half(canvas), x_wire, y)

    for x_wire, low, high in ((x_tail, T1, DH_HEIGHT - T1), (x_op, T2, DH_HEIGHT - T3), (x_on, T3, DH_HEIGHT - T2),
                              (x_vbn, VBN_Y, DH_HEIGHT - VBN_Y), (x_ltail, T1, DH_HEIGHT - T1)):
        line(x_wire, low, high)
    canvas.box("Metal2", x_a - 0.10, T1 - 0.145, x_a + 0.10, DH_HEIGHT - MIDDLE + 0.145)
    via2(canvas_half(canvas), x_a, T1)
    canvas.box("Metal2", x_b - 0.10, MIDDLE - 0.145, x_b + 0.10, DH_HEIGHT - T1 + 0.145)
    via2(canvas_half(canvas), x_b, DH_HEIGHT - T1)

    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
        canvas.merge(layer)


def canvas_half(canvas):
    return Half(canvas, False)


class _Null:
    """A canvas that draws nothing, for taking positions before drawing."""

    def box(self, *args):
        pass

    def label(self, *args):
        pass


if __name__ == "__main__":
    from localclockcells.library import run_from_klayout

    run_from_klayout(NAME, globals())
