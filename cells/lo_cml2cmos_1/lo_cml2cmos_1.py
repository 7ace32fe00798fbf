"""lo_cml2cmos_1 layout: two halves mirrored about the VDD rail, each one side of the converter.

Stage 1 stands in an NWell window with tall NMOS fingers and its rppd load above the tail; stage 2 follows in
the NWell, the mirror first, then the inverters.
"""

import sys
from pathlib import Path

# run from the repository by klayout -zz, whose Python ignores PYTHONPATH
ROOT = Path(__file__).resolve().parents[2]
if (ROOT / "localclockcells" / "__init__.py").exists() and str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from localclockcells.cml import (MIDDLE, N_BAR, PAD, REACH, TRACKS, Half, chain, of, riser,  # noqa: E402
                                 track, via)
from localclockcells.params import parse, rppd_length  # noqa: E402
from localclockcells.primitives import dh_frame, poly_contact, rppd, site_width, via1, via2  # noqa: E402
from localclockcells.tech import DH_HEIGHT, ROW_HEIGHT, RULES, VBN_Y  # noqa: E402

NAME = "lo_cml2cmos_1"

STAGE1 = 0.2
LENGTH = 0.13
RPPD_WIDTH = 0.5
RPPD_Y = 2.70
P_GATE = 2.20
# ltail joins the tail and the hysteresis pair on Metal2, under the Metal3 tail track
LTAIL_Y = 0.575
WINDOW_EDGE = 0.62
T1, T2, T3, T4, T5 = (TRACKS[name] for name in ("t1", "t2", "t3", "t4", "t5"))
WELL = RULES["NW.d"]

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


class _Null:
    """A canvas that draws nothing, for taking positions before drawing."""

    def box(self, *args):
        pass

    def label(self, *args):
        pass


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


def halved(size, device):
    if size[1] % 2:
        raise ValueError(f"{device} has {size[1]} fingers, which the two halves cannot share")
    return size[0], size[1] // 2


def draw(canvas, values, params):
    size = sizes(values, params)
    tail, htail = halved(size["MN3"], "MN3"), halved(size["MN6"], "MN6")
    length_r = rppd_length(values["rload"], RPPD_WIDTH)

    # stage 1: the tail run (pair tail, then hysteresis tail), the hysteresis pair, the input pair
    def stage1(half, nets, devices, x):
        pair, hyst = size[devices["pair"]], size[devices["hyst"]]
        return chain(half, "n", x, [
            (tail[0], STAGE1, "VBN", "VSS", "tail", tail[1], "VSS"),
            (htail[0], STAGE1, "VBN", "VSS", "ltail", htail[1]),
            (hyst[0], LENGTH, nets["x"], "ltail", nets["d"], hyst[1], "ltail"),
            (pair[0], STAGE1, nets["in"], "tail", nets["d"], pair[1], "tail"),
        ])

    def mirror_p(half, nets, devices, x):
        diode, out = size[devices["diode_p"]], size[devices["out_p"]]
        return chain(half, "p", x, [
            (diode[0], LENGTH, nets["m"], "VDD", nets["m"], diode[1], nets["m"]),
            (out[0], LENGTH, nets["m"], "VDD", nets["s2"], out[1]),
        ])

    def mirror_n(half, nets, devices, x):
        diode, out = size[devices["diode_n"]], size[devices["out_n"]]
        return chain(half, "n", x, [
            (diode[0], LENGTH, nets["d"], "VSS", nets["m"], diode[1], nets["m"]),
            (out[0], LENGTH, nets["x"], "VSS", nets["s2"], out[1]),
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

    # positions, from a dry run of the lower half; the upper half mirrors them
    dry = Half(_Null(), False)
    x_first = WINDOW_EDGE + WELL + REACH
    runs = stage1(dry, NETS[False], DEVICES[False], x_first)
    tail_run, hyst_run, pair_run = runs
    vss = [column[0] for column in tail_run.of("VSS")]
    if len(vss) < 5:
        raise ValueError("the tail run needs five VSS columns for the wires between the halves")
    x_tail, x_vbn, x_ltail = vss[1], vss[2], vss[-2]
    window = (WINDOW_EDGE, pair_run.end + REACH + WELL)
    p_last = pair_run.end
    x_op, x_on = p_last + 0.52, p_last + 0.98
    x_mirror = x_on + 0.50
    mirror_dry = mirror_p(dry, NETS[False], DEVICES[False], x_mirror)[-1]
    mirror_end = mirror_dry.end
    # the mirror NMOS's m column rises under the second m column of the PMOS, so both share one Metal2
    x_m = mirror_dry.of(NETS[False]["m"])[1][0]
    x_diode_gate = x_m - 0.50
    x_out_gate = mirror_n(dry, NETS[False], DEVICES[False], x_m)[-1].end + 0.50
    x_b = max(x_out_gate, mirror_end) + 0.50
    x_a = x_b + 0.46
    x_inv = x_a + 0.50
    n_dry = inverters(dry, NETS[False], DEVICES[False], x_inv)[0]
    x_y2 = x_inv - 0.45
    x_s2 = n_dry[-2].columns[-1][0]
    x_buf_gate = n_dry[-1].end + 0.45
    width = site_width(x_buf_gate + 0.40)
    dh_frame(canvas, width, window)

    for upper in (False, True):
        half = Half(canvas, upper)
        nets, devices = NETS[upper], DEVICES[upper]
        d, x, m, s2, y1, y2, out = (nets[key] for key in ("d", "x", "m", "s2", "y1", "y2", "out"))

        # stage 1
        runs = stage1(half, nets, devices, x_first)
        tail_run, hyst_run, pair_run = runs
        tail_run.to_rail("VSS")
        tails = [x_c for run in runs for x_c in run.drop("tail", T1)]
        ds = [x_c for run in runs for x_c in run.drop(d, T2)]
        ltails = [x_c for run in runs for x_c in run.drop("ltail", LTAIL_Y, stack=False)]
        track(half, min(tails), max(tails), T1)
        track(half, min(ltails + [x_ltail]), max(ltails), LTAIL_Y, "Metal2")
        track(half, min(ds), x_diode_gate, T2)

        # gate bars above each run; the pair's bar is the input pin
        bars = {}
        for run in runs:
            for net in {gate[1] for gate in run.gates}:
                bars[net] = max(gate[4] for gate in run.gates_of(net)) + 0.32
                run.bar(net, bars[net])
        # the VBN wire between the halves lands on the tails' bar over a VSS column
        y_vbn = bars["VBN"]
        via(half, x_vbn, y_vbn, stack=False, across=True, alone=False)
        # the hysteresis gate rises between its own columns' pads, so its Metal2 reaches upwards only
        x_hyst = hyst_run.gates_of(x)[-1][0]
        y_hyst = bars[x]
        via(half, x_hyst, y_hyst, stack=False, across=True, m2_across=True)
        half.box("Metal2", x_hyst - 0.145, y_hyst - 0.145, x_hyst + 0.145, T3 + 0.25)
        via2(half, x_hyst, T3)
        half.label("Metal1.text", nets["in"], pair_run.gates[0][0], bars[nets["in"]])

        # rppd load above the tail run: its VDD head reaches the rail, its other head the first d column of the pair
        x_head = pair_run.of(d)[0][0]
        left, right, pad = rppd(half, x_head - 0.28 - length_r, RPPD_Y, RPPD_WIDTH, length_r)
        half.box("Metal1", left[0] - pad[0], left[1], left[0] + pad[0], ROW_HEIGHT)
        via1(half, right[0], right[1])
        riser(half, right[0], T2, right[1])

        # mirror PMOS: the diode fingers' drains reach the gate bar
        mirror = mirror_p(half, nets, devices, x_mirror)[0]
        mirror.to_rail("VDD")
        for column in mirror.of(m):
            mirror.stub(column, P_GATE)
        mirror.drop(m, T4)
        mirror.drop(s2, T5)
        bar_left = mirror.bar(m, P_GATE)[0] - PAD
        half.box("Metal1", mirror.of(m)[0][0] - 0.08, P_GATE - 0.105, bar_left, P_GATE + 0.105)

        # mirror NMOS: the diode side's gate is d, the output side's x, each contacted beside its run
        mirror_ns = mirror_n(half, nets, devices, x_m)
        for run in mirror_ns:
            run.to_rail("VSS")
        for run, net, x_contact, level in ((mirror_ns[0], d, x_diode_gate, T2), (mirror_ns[-1], x, x_out_gate, T3)):
            run.bar(net, contacts=[x_contact])
            via(half, x_contact, N_BAR, stack=False, across=True)
            riser(half, x_contact, level, N_BAR)
            via2(half, x_contact, level)
        for net, level in ((m, T4), (s2, T5)):
            for x_column in [x_c for run in mirror_ns for x_c in run.drop(net, T2, stack=False)]:
                riser(half, x_column, T2, level)
                via2(half, x_column, level)
        track(half, min(c[0] for c in mirror.of(m)), max(c[0] for c in mirror.of(m)), T4)
        track(half, min(c[0] for c in mirror.of(s2)), x_s2, T5)
        track(half, x_hyst, x_out_gate, T3)

        # inverters: y1 from s2 (two fingers) and from y2 (the weak cross-coupled finger), then the output
        n_runs, p_runs = inverters(half, nets, devices, x_inv)
        for run in n_runs:
            run.to_rail("VSS")
        for run in p_runs:
            run.to_rail("VDD")
        for net in (y1, out):
            for n_column, p_column in zip(of(n_runs, net), of(p_runs, net), strict=True):
                half.box("Metal1", n_column[0] - 0.08, n_column[2][0] - 0.05, n_column[0] + 0.08,
                         p_column[2][1] + 0.05)
        for x_column in [c[0] for c in of(n_runs, y1)]:
            via(half, x_column, T1)
        # gates joined in GatPoly across the middle, each group contacted beside its run
        for net, x_contact, pad_alone in ((y2, x_y2, False), (s2, x_s2, True), (y1, x_buf_gate, True)):
            n_gates = [gate for run in n_runs for gate in run.gates_of(net)]
            p_gates = [gate for run in p_runs for gate in run.gates_of(net)]
            centres = [gate[0] for gate in n_gates]
            half.box("GatPoly", min(centres + [x_contact]) - 0.065, MIDDLE - PAD,
                     max(centres + [x_contact]) + 0.065, MIDDLE + PAD)
            for n_gate, p_gate in zip(n_gates, p_gates, strict=True):
                half.box("GatPoly", n_gate[0] - 0.065, n_gate[4], n_gate[0] + 0.065, p_gate[3])
            poly_contact(half, x_contact, MIDDLE)
            if pad_alone:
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

    # wires between the halves on Metal2: tail, VBN and ltail over VSS columns of the tail runs, op and on beside
    # the pair, the y1 of each half to the y2 gate of the other beside the inverters
    lower = Half(canvas, False)

    def line(x_wire, low, high, vias=(True, True)):
        canvas.box("Metal2", x_wire - 0.10, low - 0.145, x_wire + 0.10, high + 0.145)
        for y, wanted in zip((low, high), vias):
            if wanted:
                via2(lower, x_wire, y)

    line(x_tail, T1, DH_HEIGHT - T1)
    line(x_vbn, VBN_Y, DH_HEIGHT - y_vbn, (True, False))
    line(x_ltail, LTAIL_Y, DH_HEIGHT - LTAIL_Y, (False, False))
    line(x_op, T2, DH_HEIGHT - T3)
    line(x_on, T3, DH_HEIGHT - T2)
    line(x_a, T1, DH_HEIGHT - MIDDLE, (True, False))
    line(x_b, MIDDLE, DH_HEIGHT - T1, (False, True))

    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
        canvas.merge(layer)


if __name__ == "__main__":
    from localclockcells.library import run_from_klayout

    run_from_klayout(NAME, globals())
