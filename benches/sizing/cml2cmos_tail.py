"""Tail of lo_cml2cmos_1 against review R5: the tail node with both inputs at the common mode, on the schematic and
on the extracted netlist, and the overdrive of the tail device at 260 uA (65 uA a bias unit).

    python3 benches/sizing/cml2cmos_tail.py [--corner slow] --out build/sizing/cml2cmos_tail

The extracted netlist is the one `make build/extracted/lo_cml2cmos_1.spice` writes.
"""

import argparse
import re
import subprocess
from pathlib import Path

from common import CORNERS, ROOT, environment, spiceinit

CELL = "lo_cml2cmos_1"
RES = {"typ": "res_typ", "slow": "res_wcs", "hot": "res_bcs"}
UNIT = "w=5.1u l=0.2u ng=4 m=1"
TAIL = "w=20.4u l=0.2u ng=16 m=1"

DECK = """* lo_cml2cmos_1 tail at {name}: equal inputs at vdd - 0.2 V, and the tail device at 260 uA
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib {res}
.temp {temp}
.param vdd={vdd}
.include schematic.sp
.include {extracted}
Vsup vdd 0 {{vdd}}
Vinp inp 0 {{vdd-0.2}}
Vinn inn 0 {{vdd-0.2}}
* VBN from an ideal 50 uA into one bias unit, for each copy
Iref 0 vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos {unit}
Xlayout inp inn vbn y vdd 0 {cell}
Irefs 0 vbns 50u
XMBs vbns vbns 0 0 sg13_lv_nmos {unit}
Xschematic inp inn vbns ys vdd 0 {cell}_schematic
* the whole tail (three units for the pair, one for the hysteresis pair) at 65 uA a unit, drain at 0.35 V
Iref2 0 g2 65u
XMB2 g2 g2 0 0 sg13_lv_nmos {unit}
Vd2 d2 0 0.35
XMT d2 g2 0 0 sg13_lv_nmos {tail}
.control
set num_threads=1
op
let tail_layout = v(xlayout.tail)
let tail_schematic = v(xschematic.tail)
let tail_ua = -1e6 * i(vd2)
let overdrive = @n.xmt.nsg13_lv_nmos[vgs] - @n.xmt.nsg13_lv_nmos[vth]
let vdss = @n.xmt.nsg13_lv_nmos[vdss]
print tail_layout tail_schematic tail_ua overdrive vdss
.endc
.end
"""


def schematic():
    """The hand-written CDL, renamed, with its M cards as X cards for the kit's subcircuit models."""
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    text = re.sub(r"(?m)^M", "XM", text)
    text = re.sub(rf"(?m)^\.SUBCKT {CELL} ", f".SUBCKT {CELL}_schematic ", text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="slow", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, help="run folder, under build/")
    args = parser.parse_args()
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not extracted.is_file():
        raise SystemExit(f"no {extracted.relative_to(ROOT)}: run make build/extracted/{CELL}.spice first")
    corner = CORNERS[args.corner]
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schematic.sp").write_text(schematic())
    (folder / ".spiceinit").write_text(spiceinit().read_text())
    models = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (folder / "tail.sp").write_text(DECK.format(
        name=args.corner, models=models, process=corner["process"], res=RES[args.corner], temp=corner["temp"],
        vdd=corner["vdd"], extracted=extracted.resolve(), unit=UNIT, tail=TAIL, cell=CELL))
    run = subprocess.run(["ngspice", "-b", "tail.sp"], cwd=folder, env=environment(), capture_output=True,
                         text=True)
    figures = dict(re.findall(r"(?m)^(tail_layout|tail_schematic|tail_ua|overdrive|vdss) = (\S+)$", run.stdout))
    if run.returncode or len(figures) != 5:
        raise SystemExit(run.stdout[-2000:] + run.stderr[-2000:])
    for name, value in figures.items():
        print(f"{name} = {float(value):.4g}")


if __name__ == "__main__":
    main()
