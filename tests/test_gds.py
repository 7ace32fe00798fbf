import functools
import itertools
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

HEIGHT = 3780
SITE = 480
RAIL = 440
STEP = 5

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
BOUNDARY = (189, 4)
# the bias pin of the CML cells runs on its own Metal3 track
METAL3_PINS = {"VBN"}


def cells():
    """The CELLS list of the Makefile."""
    match = re.search(r"^CELLS\s*=(.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    return match.group(1).split()


def double_height(cell):
    """Whether the Makefile puts the cell on the double-height site lo_site_dh."""
    return re.search(rf"^SITE_{re.escape(cell)}\s*=\s*lo_site_dh\s*$", (ROOT / "Makefile").read_text(),
                     re.MULTILINE) is not None


def rails(cell):
    """(net, y in nm) of every rail: VSS below and VDD above, and on lo_site_dh VSS on top as well."""
    if double_height(cell):
        return (("VSS", 0), ("VDD", HEIGHT), ("VSS", 2 * HEIGHT))
    return (("VSS", 0), ("VDD", HEIGHT))


def set_names(cell):
    with open(ROOT / "cells" / cell / "params.toml", "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["set"]]


def pins(cell):
    netlist = ROOT / "cells" / cell / f"{cell}.cdl"
    if not netlist.exists():
        return ["VDD", "VSS"]
    for line in netlist.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            return [entry.split(":")[0] for entry in line.split()[1:]]
    return []


def built():
    """(GDS, top cell name) of every cell and parameter set that make builds, and of any other built GDS."""
    found = {}
    for cell in cells():
        found[ROOT / "build" / "gds" / f"{cell}.gds"] = cell
        for name in set_names(cell):
            found[ROOT / "build" / "pcells" / f"{cell}__{name}.gds"] = f"{cell}__{name}"
    for path in sorted((ROOT / "build" / "gds").glob("*.gds")) + sorted((ROOT / "build" / "pcells").glob("*.gds")):
        found.setdefault(path, None)
    return list(found.items())


BUILT = built()
IDS = [str(path.relative_to(ROOT)) for path, _ in BUILT]


class Cell:
    def __init__(self, path, top_name):
        assert path.exists(), f"{path.relative_to(ROOT)} is missing; run make first"
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = [top.name for top in self.layout.top_cells()]
        if top_name:
            assert tops == [top_name], f"top cells {tops}, expected {top_name}"
        else:
            assert len(tops) == 1, f"top cells {tops}"
        self.top = self.layout.top_cell()
        self.cell = self.top.name.split("__")[0]
        self.nm = round(self.layout.dbu * 1000, 6)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]

    def units(self, nm):
        value = nm / self.nm
        assert value == round(value), f"{nm} nm is off the database grid"
        return int(round(value))

    def size_nm(self):
        box = self.region(BOUNDARY).bbox()
        return (round(box.left * self.nm), round(box.bottom * self.nm),
                round(box.width() * self.nm), round(box.height() * self.nm))


def full_width_span(cell, metal, width, centre):
    """The y extent, in nm, over which metal covers the whole width of the cell around `centre`."""
    def covered(y):
        band = db.Region(db.Box(0, cell.units(y), cell.units(width), cell.units(y + STEP)))
        return (band - metal).is_empty()

    if not covered(centre) or not covered(centre - STEP):
        return None
    low = centre - STEP
    while covered(low - STEP) and low > centre - 2 * HEIGHT:
        low -= STEP
    high = centre
    while covered(high + STEP) and high < centre + 2 * HEIGHT:
        high += STEP
    return low, high + STEP


@functools.cache
def load(path, top):
    return Cell(path, top)


@pytest.fixture(params=BUILT, ids=IDS)
def gds(request):
    return request.param


def test_boundary(gds):
    layout = load(*gds)
    assert not layout.region(BOUNDARY).is_empty(), "no prBoundary (189/4)"
    assert layout.region(BOUNDARY).count() == 1, "prBoundary is not one rectangle"
    assert layout.region(BOUNDARY).is_box(), "prBoundary is not a rectangle"
    left, bottom, width, height = layout.size_nm()
    assert (left, bottom) == (0, 0)
    assert height == (2 * HEIGHT if double_height(layout.cell) else HEIGHT)
    assert width > 0 and width % SITE == 0, f"width {width / 1000} um is no multiple of {SITE / 1000} um"


def test_rails(gds):
    layout = load(*gds)
    width = layout.size_nm()[2]
    metal = layout.region(METAL1)
    for name, centre in rails(layout.cell):
        span = full_width_span(layout, metal, width, centre)
        assert span == (centre - RAIL // 2, centre + RAIL // 2), \
            f"{name} rail spans {span} nm across the full width, expected {RAIL} nm centred on y = {centre} nm"
    box = metal.bbox()
    top = rails(layout.cell)[-1][1]
    assert round(box.bottom * layout.nm) == -RAIL // 2, "Metal1 below the VSS rail"
    assert round(box.top * layout.nm) == top + RAIL // 2, "Metal1 above the top rail"
    assert round(box.left * layout.nm) >= 0 and round(box.right * layout.nm) <= width, \
        "Metal1 beyond the cell's sides"


def test_supply_labels(gds):
    layout = load(*gds)
    metal = layout.region(METAL1)
    width = layout.size_nm()[2]
    for name in {net for net, _ in rails(layout.cell)}:
        nets = db.Region()
        for _, centre in (rail for rail in rails(layout.cell) if rail[0] == name):
            nets += metal.interacting(db.Region(db.Box(0, layout.units(centre - RAIL // 2), layout.units(width),
                                                       layout.units(centre + RAIL // 2))))
        labels = [text for text in layout.labels(METAL1_TEXT) if text.string == name]
        assert labels, f"no {name} label on Metal1 text (8/25) in the top cell"
        for text in labels:
            assert any(polygon.inside(db.Point(text.x, text.y)) for polygon in nets.each()), \
                f"{name} label at ({text.x}, {text.y}) is not on a {name} rail's metal"


def test_pin_labels(gds):
    layout = load(*gds)
    cell = layout.cell
    for pin in pins(cell):
        metal, text_layer = (METAL3, METAL3_TEXT) if pin in METAL3_PINS else (METAL1, METAL1_TEXT)
        metal = layout.region(metal)
        placed = [text for text in layout.labels(text_layer) if text.string == pin]
        assert placed, f"no {pin} label on {text_layer} in the top cell"
        for text in placed:
            assert any(polygon.inside(db.Point(text.x, text.y)) for polygon in metal.each()), \
                f"{pin} label at ({text.x}, {text.y}) is beside its metal"


def test_subcells_carry_cell_name(gds):
    layout = load(*gds)
    cell = layout.cell
    names = {layout.layout.cell(index).name for index in layout.top.called_cells()}
    stray = sorted(name for name in names if not name.startswith(cell))
    assert not stray, f"subcells without the prefix {cell}: {stray}"


def test_no_shared_subcell_names():
    names = {}
    for cell in cells():
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        assert path.exists(), f"{path.relative_to(ROOT)} is missing; run make first"
        layout = db.Layout()
        layout.read(str(path))
        names[cell] = {each.name for each in layout.each_cell()}
    for first, second in itertools.combinations(names, 2):
        shared = names[first] & names[second]
        assert not shared, f"{first} and {second} both hold {sorted(shared)}"
