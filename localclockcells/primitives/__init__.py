"""Layout primitives on klayout.db: row frame with ties, MOS stacks, contacts, straps and vias."""

import math

import klayout.db as db

from ..tech import (DH_HEIGHT, GRID, LAYERS, NWELL_BOTTOM, NWELL_SIDE, NWELL_TOP, PSD_BOTTOM, PSD_TOP,
                    RAIL_WIDTH, ROW_HEIGHT, RULES, SITE_WIDTH, TIE_HEIGHT, TIE_PSD, VBN_Y, um)

CONT = RULES["Cnt.a"]
CONT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]


def snap(value):
    steps = round(value / GRID)
    return steps * GRID


class Canvas:
    """A cell being drawn, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((um(x1), um(x2)))
        bottom, top = sorted((um(y1), um(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def merge(self, layer):
        shapes = self.cell.shapes(self.index[layer])
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)


# contact row
def contact_column(canvas, x, y1, y2):
    """Contacts centred on x, spread over y1..y2 at the kit's pitch; returns the (bottom, top) they span."""
    count = max(1, int(math.floor((y2 - y1 + RULES["Cnt.b"]) / CONT_PITCH + 1e-6)))
    span = count * CONT + (count - 1) * RULES["Cnt.b"]
    bottom = snap((y1 + y2 - span) / 2)
    for index in range(count):
        y = bottom + index * CONT_PITCH
        canvas.box("Cont", x - CONT / 2, y, x + CONT / 2, y + CONT)
    return bottom, bottom + span


def diffusion_contacts(canvas, x, y1, y2):
    """Contacts on Activ y1..y2 at x, with the enclosure the Activ needs."""
    inset = RULES["Cnt.c"]
    return contact_column(canvas, x, y1 + inset, y2 - inset)


# MOS stack
def mos_stack(canvas, kind, y1, y2, length, gates, contacts, inner):
    """A run of shared diffusion from y1 to y2 with gates at the x centres `gates`.

    `contacts` has one entry per diffusion region, left to right: the x of its contact
    column, or None for a node between series devices.  Both ends must be contacted.
    Each gate extends Gat.c past the outer edge of the diffusion and reaches `inner`,
    a y in the channel (one for all gates, or a list).  Returns the (bottom, top) of each contact column, by region.
    """
    if len(contacts) != len(gates) + 1 or contacts[0] is None or contacts[-1] is None:
        raise ValueError("a stack needs a contacted region at both ends")
    reach = CONT / 2 + RULES["Cnt.c"]
    canvas.box("Activ", contacts[0] - reach, y1, contacts[-1] + reach, y2)
    outer = y1 - RULES["Gat.c"] if kind == "n" else y2 + RULES["Gat.c"]
    inners = inner if isinstance(inner, (list, tuple)) else [inner] * len(gates)
    for x, end in zip(gates, inners):
        left = snap(x - length / 2)
        canvas.box("GatPoly", left, outer, left + length, end)
    spans = {}
    for index, x in enumerate(contacts):
        if x is not None:
            spans[index] = diffusion_contacts(canvas, x, y1, y2)
    return spans


# gate strap
def poly_contact(canvas, x, y, pad_x=None):
    """A contact on GatPoly at (x, y) with its poly pad; the pad may sit off the gate at pad_x."""
    pad_x = x if pad_x is None else pad_x
    enclosure = RULES["Cnt.d"]
    half = CONT / 2 + enclosure
    canvas.box("GatPoly", pad_x - half, y - half, pad_x + half, y + half)
    canvas.box("Cont", pad_x - CONT / 2, y - CONT / 2, pad_x + CONT / 2, y + CONT / 2)


def via1(canvas, x, y):
    size = RULES["V1.a"]
    canvas.box("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    reach = size / 2 + RULES["V1.c1"]
    side = RULES["Mn.a"] / 2
    canvas.box("Metal2", x - reach, y - side, x + reach, y + side)


def via2(canvas, x, y):
    """Via2 with its Metal2 and Metal3 pads, both running along x."""
    size = RULES["Vn.a"]
    canvas.box("Via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    reach = size / 2 + RULES["Vn.c1"]
    side = RULES["Mn.a"] / 2
    canvas.box("Metal2", x - reach, y - side, x + reach, y + side)
    canvas.box("Metal3", x - reach, y - side, x + reach, y + side)


# rppd load
def rppd(canvas, x, y, width, length):
    """An rppd whose body runs along x from x to x + length, y to y + width; returns its two head contacts.

    Each head is GatPoly with a contact bar across the body's width and a Metal1 pad; SalBlock covers the body,
    pSD and EXTBlock cover it all.  The result is ((x, y) of the left bar, (x, y) of the right bar, pad half
    sizes (along x, along y)).
    """
    if width < RULES["Rppd.a"] or length < RULES["Rppd.e"]:
        raise ValueError(f"rppd {width} by {length} um is under Rppd.a or Rppd.e")
    bar = RULES["CntB.a"]
    head = RULES["Rppd.c"] + bar + RULES["CntB.d"]
    canvas.box("GatPoly", x - head, y, x + length + head, y + width)
    canvas.box("PolyRes", x, y, x + length, y + width)
    canvas.box("SalBlock", x, y - RULES["Sal.c"], x + length, y + width + RULES["Sal.c"])
    cover = head + RULES["Rppd.b"]
    canvas.box("pSD", x - cover, y - RULES["Rppd.b"], x + length + cover, y + width + RULES["Rppd.b"])
    canvas.box("EXTBlock", x - cover, y - RULES["Sal.c"], x + length + cover, y + width + RULES["Sal.c"])
    ends = []
    for centre in (x - RULES["Rppd.c"] - bar / 2, x + length + RULES["Rppd.c"] + bar / 2):
        inset = RULES["CntB.d"]
        canvas.box("Cont", centre - bar / 2, y + inset, centre + bar / 2, y + width - inset)
        pad = (bar / 2 + RULES["CntB.d"], width / 2 - inset + RULES["M1.c1"])
        canvas.box("Metal1", centre - pad[0], y + width / 2 - pad[1], centre + pad[0], y + width / 2 + pad[1])
        ends.append((centre, y + width / 2))
    return ends[0], ends[1], pad


# well and substrate tie
def ties(canvas, width, y, kind):
    """A tie under a rail at y: "p" (substrate, with pSD) or "n" (well), contacts at every site."""
    half_tie = TIE_HEIGHT / 2
    canvas.box("Activ", 0, y - half_tie, width, y + half_tie)
    if kind == "p":
        canvas.box("pSD", -0.07, y - TIE_PSD, width + 0.07, y + TIE_PSD)
    for site in range(int(round(width / SITE_WIDTH))):
        x = (site + 0.5) * SITE_WIDTH
        canvas.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def dh_frame(canvas, width, window=None):
    """Rails, ties, NWell, PMOS pSD, VBN track and prBoundary of a double-height cell on lo_site_dh.

    The lower half is a single-height row, the upper half the same row flipped about the VDD rail, so the
    NWell runs across the middle and VSS is on both outer rails. A window (x1, x2) leaves the NWell there to a
    strip round the middle tie and takes the PMOS pSD away, so tall NMOS fits in both halves.
    """
    half_rail = RAIL_WIDTH / 2
    for y in (0, DH_HEIGHT):
        canvas.box("Metal1", 0, y - half_rail, width, y + half_rail)
        ties(canvas, width, y, "p")
    canvas.box("Metal1", 0, ROW_HEIGHT - half_rail, width, ROW_HEIGHT + half_rail)
    ties(canvas, width, ROW_HEIGHT, "n")
    spans = [(-NWELL_SIDE, width + NWELL_SIDE)] if window is None else \
        [(-NWELL_SIDE, window[0]), (window[1], width + NWELL_SIDE)]
    for left, right in spans:
        canvas.box("NWell", left, NWELL_BOTTOM, right, DH_HEIGHT - NWELL_BOTTOM)
        canvas.box("pSD", max(left, -0.07), PSD_BOTTOM, min(right, width + 0.07), PSD_TOP)
        canvas.box("pSD", max(left, -0.07), DH_HEIGHT - PSD_TOP, min(right, width + 0.07), DH_HEIGHT - PSD_BOTTOM)
    if window is not None:
        strip = TIE_HEIGHT / 2 + RULES["NW.e"]
        canvas.box("NWell", window[0], ROW_HEIGHT - strip, window[1], ROW_HEIGHT + strip)
    side = RULES["Mn.a"] / 2
    canvas.box("Metal3", 0, VBN_Y - side, width, VBN_Y + side)
    canvas.box("prBoundary", 0, 0, width, DH_HEIGHT)
    canvas.label("Metal1.text", "VSS", width / 2, 0)
    canvas.label("Metal1.text", "VSS", width / 2, DH_HEIGHT)
    canvas.label("Metal1.text", "VDD", width / 2, ROW_HEIGHT)
    canvas.label("Metal3.text", "VBN", width / 2, VBN_Y)


# well and substrate tie of a single-height row
def row_frame(canvas, width):
    """Rails, both ties, NWell, pSD of the PMOS half and prBoundary of a single-height cell."""
    height = ROW_HEIGHT
    half_rail = RAIL_WIDTH / 2
    half_tie = TIE_HEIGHT / 2
    canvas.box("Metal1", 0, -half_rail, width, half_rail)
    canvas.box("Metal1", 0, height - half_rail, width, height + half_rail)
    canvas.box("Activ", 0, -half_tie, width, half_tie)
    canvas.box("pSD", -0.07, -TIE_PSD, width + 0.07, TIE_PSD)
    canvas.box("Activ", 0, height - half_tie, width, height + half_tie)
    sites = int(round(width / SITE_WIDTH))
    for site in range(sites):
        x = (site + 0.5) * SITE_WIDTH
        canvas.box("Cont", x - CONT / 2, -CONT / 2, x + CONT / 2, CONT / 2)
        canvas.box("Cont", x - CONT / 2, height - CONT / 2, x + CONT / 2, height + CONT / 2)
    canvas.box("NWell", -NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, height + NWELL_TOP)
    canvas.box("pSD", -0.07, PSD_BOTTOM, width + 0.07, PSD_TOP)
    canvas.box("prBoundary", 0, 0, width, height)
    canvas.label("Metal1.text", "VSS", width / 2, 0)
    canvas.label("Metal1.text", "VDD", width / 2, height)


def site_width(extent):
    return math.ceil(round(extent / SITE_WIDTH, 6)) * SITE_WIDTH
