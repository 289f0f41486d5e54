"""SG13G2 layout helpers."""

import math

import klayout.db as db

LIBRARY = "SG13_dev"

# GDS layer and datatype of every layer drawn here
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Cut and pad sizes, in um
CONT = 0.16
CONT_PITCH = 0.36
CONT_ENCLOSURE = 0.07
VIA = 0.19
VIA_PITCH = 0.42
VIA_ENCLOSURE = 0.06
VIA_PAD = 0.29
INNER_PAD = 0.39
TOP_VIA = 0.42
TOP_VIA_PAD_M5 = 0.62
TOP_VIA_PAD_TM1 = 1.64

# Rings and device straps, in um
TAP_WIDTH = 0.4
PSD_MARGIN = 0.03
WELL_MARGIN = 0.24
GATE_EXTENSION = 0.18
STRAP_POLY = 0.30
STRAP_METAL = 0.26
SOURCE_GAP = 0.2
M1_MIN_AREA = 0.09
TIE_OFFSET = 0.48

# Current ratings of the SG13G2 Process Specification, section 2.15 (11 years at 105 C)
# A line narrower than the break carries a fixed current, a wider one a current per um of width.
# Each entry is (least width, break width, current up to the break in mA, mA per um above it).
LINE_RATINGS = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.2, 0.3, 0.6, 2.0),
    "Metal3": (0.2, 0.3, 0.6, 2.0),
    "Metal4": (0.2, 0.3, 0.6, 2.0),
    "Metal5": (0.2, 0.3, 0.6, 2.0),
    "TopMetal1": (1.64, 0.0, 0.0, 15.0),
}
CUT_RATINGS_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# Load every wire and cut to at most 75 % of its rating, for margin at the 125 C corners
CURRENT_MARGIN = 0.75


class CurrentError(RuntimeError):
    """A wire or via array too small for its current."""


def dbu(value):
    """Convert um to the 1 nm database unit."""
    return int(round(value * 1000))


def snap(value, grid=0.005):
    """Round um to the manufacturing grid."""
    return round(round(value / grid) * grid, 3)


def layer(layout, name, datatype=None):
    """Layer index of a named drawing, pin or text layer."""
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2, datatype=None):
    """Draw one box in um and return its corners."""
    left, bottom, right, top = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
    cell.shapes(layer(cell.layout(), name, datatype)).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))
    return (left, bottom, right, top)


def line_rating_ma(metal, width):
    """Rated current of a metal line of a given width."""
    least, corner, narrow_ma, per_um = LINE_RATINGS[metal]
    if width < least - 1e-9:
        raise CurrentError(f"{metal} line of {width:.3f} um is narrower than the rated {least} um")
    return narrow_ma if width <= corner + 1e-9 else per_um * width


def check_line(net, metal, width, current_ma):
    """Refuse a line that carries more than its share of the rating."""
    allowed = CURRENT_MARGIN * line_rating_ma(metal, width)
    if current_ma > allowed + 1e-9:
        raise CurrentError(
            f"net {net}: {metal} wire {width:.3f} um wide carries {current_ma:.3f} mA, "
            f"above its {allowed:.3f} mA ({CURRENT_MARGIN:.0%} of the rating)"
        )


def check_cuts(net, via_layer, cuts, current_ma, least=1):
    """Refuse a via level with too few cuts for its current."""
    allowed = CURRENT_MARGIN * CUT_RATINGS_MA[via_layer] * cuts
    if cuts < least or current_ma > allowed + 1e-9:
        raise CurrentError(
            f"net {net}: {cuts} {via_layer} cuts carry {current_ma:.3f} mA, "
            f"against {allowed:.3f} mA and at least {least} cuts"
        )


def line_width(metal, current_ma, least):
    """Narrowest width on a 10 nm step, from least up, that carries a current."""
    width = least
    while CURRENT_MARGIN * line_rating_ma(metal, width) < current_ma - 1e-9:
        width = round(width + 0.01, 2)
    return width


def hwire(cell, name, x1, x2, y, width, net=None, current_ma=None):
    """Draw a horizontal wire centred on y, refusing one too narrow for its current."""
    if current_ma is not None:
        check_line(net, name, width, current_ma)
    return rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width, net=None, current_ma=None):
    """Draw a vertical wire centred on x, refusing one too narrow for its current."""
    if current_ma is not None:
        check_line(net, name, width, current_ma)
    return rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def pcell(layout, name, **params):
    """Create a kit PCell variant."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in {LIBRARY}")
    return cell


def place(cell, child, x, y):
    """Place a child cell with its origin at x, y in um."""
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(dbu(x), dbu(y))))


def shapes_of(child, name):
    """Boxes of one layer of a child cell in um, sorted by x."""
    index = layer(child.layout(), name)
    boxes = [shape.dbbox() for shape in child.each_shape(index) if not shape.is_text()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def contacts(cell, x1, y1, x2, y2):
    """Fill a box with a centred grid of contacts that lie inside it."""
    columns = max(1, int((x2 - x1 - CONT) / CONT_PITCH + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - CONT) / CONT_PITCH + 1e-6) + 1)
    left = snap((x1 + x2) / 2 - ((columns - 1) * CONT_PITCH + CONT) / 2)
    bottom = snap((y1 + y2) / 2 - ((rows - 1) * CONT_PITCH + CONT) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * CONT_PITCH)
            y = snap(bottom + row * CONT_PITCH)
            rect(cell, "Cont", x, y, x + CONT, y + CONT)


def via(cell, bottom, top, x, y, bottom_pad=True, top_pad=True, net=None, current_ma=None):
    """Draw a via stack from metal bottom to metal top centred on x, y."""
    low, high = METALS.index(bottom), METALS.index(top)
    if current_ma is not None:
        for level in range(low, high):
            check_cuts(net, VIAS[level], 1, current_ma)

    # Pad every metal, wider in the middle of a stack for the minimum area
    for level in range(low, high + 1):
        metal = METALS[level]
        if (level == low and not bottom_pad) or (level == high and not top_pad):
            continue
        if metal == "TopMetal1":
            size = TOP_VIA_PAD_TM1
        elif metal == "Metal5" and top == "TopMetal1":
            size = TOP_VIA_PAD_M5
        elif level in (low, high):
            size = VIA_PAD
        else:
            size = INNER_PAD
        rect(cell, metal, snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))

    # Stack the cuts
    for level in range(low, high):
        size = TOP_VIA if VIAS[level] == "TopVia1" else VIA
        rect(cell, VIAS[level], snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


def via_array(cell, bottom, top, x1, y1, x2, y2, pitch=VIA_PITCH, net=None, current_ma=None, least=1):
    """Fill a box on every metal from bottom to top with rows of via cuts."""
    low, high = METALS.index(bottom), METALS.index(top)
    columns = math.floor((x2 - x1 - 2 * VIA_ENCLOSURE - VIA) / pitch + 1e-6) + 1
    rows = math.floor((y2 - y1 - 2 * VIA_ENCLOSURE - VIA) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for a {VIAS[low]} cut in {x2 - x1:.3f} x {y2 - y1:.3f} um")

    # Check every level before anything is drawn
    for level in range(low, high):
        check_cuts(net, VIAS[level], columns * rows, 0.0 if current_ma is None else current_ma, least)
    left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + VIA) / 2)
    bottom_edge = snap((y1 + y2) / 2 - ((rows - 1) * pitch + VIA) / 2)

    # Draw the metals, then the cuts of every level on the same grid
    for level in range(low, high + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom_edge + row * pitch)
                rect(cell, VIAS[level], x, y, x + VIA, y + VIA)
    return columns * rows


def ring_sides(x1, y1, x2, y2, width):
    """Four sides of a closed ring whose outer edge is the given box."""
    return [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]


def tap_ring(cell, x1, y1, x2, y2, width=TAP_WIDTH, active=True):
    """Draw a contacted Metal1 ring, on its own Activ unless active is False."""
    sides = ring_sides(x1, y1, x2, y2, width)
    for index, (left, bottom, right, top) in enumerate(sides):
        if active:
            rect(cell, "Activ", left, bottom, right, top)
        rect(cell, "Metal1", left, bottom, right, top)

        # Keep the side contacts clear of the corner contacts
        inset = CONT_ENCLOSURE if index < 2 else CONT_ENCLOSURE + 0.2
        if index < 2:
            contacts(cell, left + inset, bottom + CONT_ENCLOSURE, right - inset, top - CONT_ENCLOSURE)
        else:
            contacts(cell, left + CONT_ENCLOSURE, bottom + inset, right - CONT_ENCLOSURE, top - inset)
    return sides


def p_ring(cell, x1, y1, x2, y2, width=TAP_WIDTH):
    """Draw a p+ substrate ring with pSD over the ring only."""
    sides = tap_ring(cell, x1, y1, x2, y2, width)
    for left, bottom, right, top in sides:
        rect(cell, "pSD", left - PSD_MARGIN, bottom - PSD_MARGIN, right + PSD_MARGIN, top + PSD_MARGIN)
    return sides


def n_ring(cell, x1, y1, x2, y2, width=TAP_WIDTH):
    """Draw an n+ well ring with the n-well over everything inside it."""
    sides = tap_ring(cell, x1, y1, x2, y2, width)
    rect(cell, "NWell", x1 - WELL_MARGIN, y1 - WELL_MARGIN, x2 + WELL_MARGIN, y2 + WELL_MARGIN)
    return sides


def label(cell, metal, text, x1, y1, x2, y2):
    """Draw a pin shape and its port text on a metal."""
    rect(cell, metal, x1, y1, x2, y2, PIN_DATATYPE)
    index = layer(cell.layout(), metal, TEXT_DATATYPE)
    cell.shapes(index).insert(db.Text(text, db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


class Mos:
    """Active box and terminal straps of a placed MOS device."""

    def __init__(self, box, gate, source, drain):
        self.box = box
        self.gate = gate
        self.source = source
        self.drain = drain

    @property
    def centre(self):
        """Horizontal centre of the active."""
        return snap((self.box[0] + self.box[2]) / 2)


def centre_y(box):
    """Vertical centre of a box."""
    return snap((box[1] + box[3]) / 2)


def mos(cell, model, x, y, w, l, ng, gate_side="top", dummy=False, source_drop=0.0, drain_level=0.5, flip=False):
    """Place a MOS PCell with its gates, sources and drains strapped, mirrored left to right if flip."""
    device = pcell(cell.layout(), model, w=f"{snap(w)}u", l=f"{snap(l)}u", ng=str(ng), model=f"sg13_lv_{model}")
    active = max(shapes_of(device, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    span = active[0] + active[2]

    # Mirror a flipped device about its own active, so that it keeps its footprint
    def placed(a, b):
        return (snap(x + span - b), snap(x + span - a)) if flip else (snap(x + a), snap(x + b))

    if flip:
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.M90, dbu(x + span), dbu(y))))
    else:
        place(cell, device, x, y)

    # Read the finger geometry back from the PCell, strips in PCell order so that sources stay even
    gates = sorted(placed(a, b) for a, b in {(box[0], box[2]) for box in shapes_of(device, "GatPoly")})
    strips = [placed(a, b) for a, b in sorted({(box[0], box[2]) for box in shapes_of(device, "Metal1")})]
    left, bottom, right, top = x + active[0], y + active[1], x + active[2], y + active[3]
    upward = gate_side == "top"
    sign = 1 if upward else -1

    # Join the gate fingers with a poly bar beyond the active on gate_side
    centres = [snap((a + b) / 2) for a, b in gates]
    edge = top if upward else bottom
    near = edge + sign * GATE_EXTENSION
    far = near + sign * STRAP_POLY
    rect(cell, "GatPoly", min(gates[0][0], centres[0] - STRAP_POLY / 2), near,
         max(gates[-1][1], centres[-1] + STRAP_POLY / 2), far)
    for a, b in gates:
        rect(cell, "GatPoly", a, edge, b, near)

    # Contact the poly bar and strap it on Metal1, at least the minimum area long
    strap_y = snap((near + far) / 2)
    for centre in centres:
        rect(cell, "Cont", snap(centre - CONT / 2), snap(strap_y - CONT / 2), snap(centre + CONT / 2), snap(strap_y + CONT / 2))
    strap_left = snap(centres[0] - CONT / 2 - 0.05)
    strap_right = snap(centres[-1] + CONT / 2 + 0.05)
    shortest = M1_MIN_AREA / STRAP_METAL + 0.01
    if strap_right - strap_left < shortest:
        middle = (strap_left + strap_right) / 2
        strap_left, strap_right = snap(middle - shortest / 2), snap(middle + shortest / 2)
    if dummy:
        strap_left = snap(left - TIE_OFFSET)
    gate = rect(cell, "Metal1", strap_left, snap(strap_y - STRAP_METAL / 2), strap_right, snap(strap_y + STRAP_METAL / 2))

    # Join the source strips with a Metal1 bar on the other side
    source_strips = strips[0::2]
    drain_strips = strips[1::2]
    start = bottom if upward else top
    inner = start - sign * (SOURCE_GAP + source_drop)
    outer = inner - sign * STRAP_METAL
    for a, b in (source_strips + drain_strips if dummy else source_strips):
        rect(cell, "Metal1", a, start, b, inner)
    bar_left = snap(left - TIE_OFFSET) if dummy else min([left] + [a for a, _ in source_strips])
    source = rect(cell, "Metal1", bar_left, inner, max([right] + [b for _, b in source_strips]), outer)

    # Tie a dummy's gate strap to its source bar beside the active
    if dummy:
        rect(cell, "Metal1", bar_left, min(strap_y, inner), snap(left - TIE_OFFSET + STRAP_METAL), max(strap_y, inner))
        return Mos((left, bottom, right, top), gate, source, None)

    # Join the drain strips on Metal2 across the active, at drain_level of its height
    middle = snap(bottom + drain_level * (top - bottom))
    for a, b in drain_strips:
        centre = (a + b) / 2
        rect(cell, "Metal1", snap(centre - 0.105), snap(middle - VIA_PAD / 2), snap(centre + 0.105), snap(middle + VIA_PAD / 2))
        rect(cell, "Via1", snap(centre - VIA / 2), snap(middle - VIA / 2), snap(centre + VIA / 2), snap(middle + VIA / 2))
    drain = rect(cell, "Metal2", min([left] + [a - 0.1 for a, _ in drain_strips]), snap(middle - VIA_PAD / 2),
                 max([right] + [b + 0.1 for _, b in drain_strips]), snap(middle + VIA_PAD / 2))
    return Mos((left, bottom, right, top), gate, source, drain)
