"""Cut layers of a cell's GDS in its LEF: the step after Magic's lef write, and the check of the result.

Magic writes the metal of a cell's pins and obstructions but no Via1 to TopVia2 cut, so a router cannot keep its
own vias clear of ours. `add` copies every cut of the GDS into the LEF, as port geometry of the pin whose metal it
joins or as OBS, and `check` reads the LEF back and holds it to the GDS.

    python -m localclockcells.lefcuts add CELL GDS LEF
    python -m localclockcells.lefcuts check CELL GDS LEF
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# LEF cut layer: GDS layer, routing layers below and above.  Cont is left out as in the kit's LEF: it lies under
# Metal1, which the LEF carries whole, and no router places it.
CUTS = {
    "Via1": ((19, 0), "Metal1", "Metal2"),
    "Via2": ((29, 0), "Metal2", "Metal3"),
    "Via3": ((49, 0), "Metal3", "Metal4"),
    "Via4": ((66, 0), "Metal4", "Metal5"),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1"),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2"),
}
ROUTING = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
DBU = 0.001


class LefError(ValueError):
    pass


# LEF reading

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"
RECT = re.compile(rf"^RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
SKIPPED = ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "DIRECTION", "USE", "SHAPE", "ANTENNA",
           "PROPERTY")


def read_macro(text, cell):
    """{owner: {layer: [box in nm]}} of MACRO cell, owner a pin name or "OBS"; any other geometry line fails."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = lines.index(f"MACRO {cell}")
        end = lines.index(f"END {cell}", start)
    except ValueError:
        raise LefError(f"no MACRO {cell} ... END {cell} in the LEF") from None
    shapes = {}
    owner = layer = None
    for number, line in enumerate(lines[start + 1:end], start + 2):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        head = words[0]
        if head == "PIN" and len(words) == 2 and owner is None:
            owner = words[1]
            shapes.setdefault(owner, {})
        elif head == "OBS" and len(words) == 1 and owner is None:
            owner = "OBS"
            shapes.setdefault(owner, {})
        elif head == "END" and len(words) == 2 and words[1] == owner:
            owner = layer = None
        elif head == "END" and len(words) == 1 and owner is not None:
            layer = None
            if owner == "OBS":
                owner = None
        elif head == "PORT" and len(words) == 1 and owner not in (None, "OBS"):
            layer = None
        elif head == "LAYER" and len(words) == 3 and words[2] == ";" and owner is not None:
            layer = words[1]
        elif head == "RECT":
            match = RECT.match(line)
            if not match or owner is None or layer is None:
                raise LefError(f"line {number}: {line!r} does not parse as a RECT of a layer")
            left, bottom, right, top = (round(float(value) / DBU) for value in match.groups())
            if left >= right or bottom >= top:
                raise LefError(f"line {number}: {line!r} is an empty rectangle")
            shapes[owner].setdefault(layer, []).append(db.Box(left, bottom, right, top))
        elif head in SKIPPED or head.startswith("ANTENNA"):
            continue
        else:
            raise LefError(f"line {number}: {line!r} is not understood")
    if owner is not None:
        raise LefError(f"{owner} of MACRO {cell} has no END")
    return shapes


def lef_region(shapes, layer, owners=None):
    region = db.Region()
    for owner, layers in shapes.items():
        if owners is None or owner in owners:
            for box in layers.get(layer, []):
                region.insert(box)
    return region


# GDS reading

def gds_cuts(path, cell):
    """{LEF cut layer: [box in nm]} of the cell; a cut that is not a rectangle fails."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: {error}") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{path}: database unit {layout.dbu}, not {DBU}")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path} has no cell {cell}")
    cuts = {}
    for name, (gds_layer, _, _) in CUTS.items():
        index = layout.find_layer(*gds_layer)
        if index is None:
            continue
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if not polygon.is_box():
                raise LefError(f"{path}: a {name} cut at {polygon.bbox()} is not a rectangle")
            cuts.setdefault(name, []).append(polygon.bbox())
    return cuts


# the step after Magic

def rect_line(box):
    return f"        RECT {box.left * DBU:.3f} {box.bottom * DBU:.3f} {box.right * DBU:.3f} {box.top * DBU:.3f} ;"


def owner_of(shapes, name, box):
    """The pin whose metal below or above the cut overlaps it, or OBS."""
    _, below, above = CUTS[name]
    cut = db.Region(box)
    owners = {owner for owner, layers in shapes.items() if owner != "OBS"
              for layer in (below, above)
              if not (lef_region({owner: layers}, layer) & cut).is_empty()}
    if len(owners) > 1:
        raise LefError(f"{name} cut at {box} joins pins {sorted(owners)}")
    return owners.pop() if owners else "OBS"


def add(text, cell, cuts):
    """The LEF text with every cut added; a LEF that already lists a cut layer fails."""
    shapes = read_macro(text, cell)
    for layers in shapes.values():
        listed = set(layers) & set(CUTS)
        if listed:
            raise LefError(f"the LEF already lists {sorted(listed)}")
    extra = {}
    for name in CUTS:
        for box in sorted(cuts.get(name, []), key=lambda box: (box.left, box.bottom)):
            extra.setdefault(owner_of(shapes, name, box), {}).setdefault(name, []).append(box)

    def geometry(owner):
        lines = []
        for name, boxes in extra.pop(owner, {}).items():
            lines.append(f"      LAYER {name} ;")
            lines.extend(rect_line(box) for box in boxes)
        return lines

    out = []
    inside = False
    owner = None
    for line in text.splitlines():
        words = line.split()
        if words == ["MACRO", cell]:
            inside = True
        elif not inside:
            pass
        elif words[:1] == ["PIN"] and len(words) == 2:
            owner = words[1]
        elif words == ["OBS"]:
            owner = "OBS"
        elif words == ["END"] and owner is not None:
            out.extend(geometry(owner))
            if owner == "OBS":
                owner = None
        elif words == ["END", owner]:
            owner = None
        elif words == ["END", cell]:
            if "OBS" in extra:
                out.extend(["  OBS", *geometry("OBS"), "  END"])
            inside = False
        out.append(line)
    if extra:
        raise LefError(f"no place in the LEF for the cuts of {sorted(extra)}")
    return "\n".join(out) + "\n"


# the check

def check(text, cell, cuts):
    """Problems found; empty when every cut of the GDS lies under the LEF's, and no LEF cut lies elsewhere."""
    shapes = read_macro(text, cell)
    if not cuts:
        return [f"the GDS of {cell} has no shape on {', '.join(CUTS)}: nothing was checked"]
    problems = []
    for owner, layers in shapes.items():
        for layer in layers:
            if layer not in CUTS and layer not in ROUTING:
                problems.append(f"{owner} has geometry on {layer}, which is neither a cut nor a routing layer")
    for name, (_, below, above) in CUTS.items():
        drawn = db.Region()
        for box in cuts.get(name, []):
            drawn.insert(box)
        listed = lef_region(shapes, name)
        for polygon in (drawn - listed).merged().each():
            problems.append(f"{name} at {polygon.bbox().to_dtype(DBU)} of the GDS is not in the LEF")
        for polygon in (listed - drawn).merged().each():
            problems.append(f"{name} at {polygon.bbox().to_dtype(DBU)} of the LEF is not in the GDS")
        for owner, layers in shapes.items():
            if owner == "OBS":
                continue
            for box in layers.get(name, []):
                for metal in (below, above):
                    if (lef_region({owner: layers}, metal) & db.Region(box)).is_empty():
                        problems.append(f"{name} at {box.to_dtype(DBU)} of pin {owner} has no {metal} of {owner}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m localclockcells.lefcuts")
    parser.add_argument("action", choices=("add", "check"))
    parser.add_argument("cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    args = parser.parse_args(argv)
    try:
        cuts = gds_cuts(args.gds, args.cell)
        text = args.lef.read_text()
        if args.action == "add":
            args.lef.write_text(add(text, args.cell, cuts))
            print(f"{args.lef}: {sum(len(boxes) for boxes in cuts.values())} cuts added")
            return 0
        problems = check(text, args.cell, cuts)
    except (LefError, OSError) as error:
        print(f"lefcuts {args.action}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"lefcuts check: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{args.lef}: every cut of {args.gds} is in the LEF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
