"""Drawing primitives on SKY130 shared by the drawn cells of the quantizer core."""

from dataclasses import dataclass, field

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "subcut": (81, 53),
    "diode": (81, 23),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# cut size, cut spacing, enclosure by the layer below, enclosure by the layer above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
MIN_PAD = {"li1": 0.17, "met1": 0.29, "met2": 0.29, "met3": 0.5, "met4": 0.5}

# front-end rules used by the generators
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
DIFF_ENCLOSES_LICON = 0.06
POLY_ENDCAP = 0.13
IMPLANT_ENCLOSES_DIFF = 0.125
NWELL_ENCLOSES_DIFF = 0.18
LVTN_ENCLOSES_DIFF = 0.18
NPC_ENCLOSES_LICON = 0.1
POLY_ENCLOSES_LICON = 0.08
LI_ENCLOSES_LICON = 0.08
POLY_LICON_TO_PDIFF = 0.235

# routing levels beside a device row, centre to centre
LEVEL_FIRST = 0.3
LEVEL_PITCH = 0.65
BAR = 0.29

MODELS = {
    "nfet_01v8": ("n", False),
    "pfet_01v8": ("p", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def layer(layout, name, purpose=None):
    """Layer index of a named drawing layer, or of its label (5) or pin (16) purpose."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer and return it as a DBox."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def cut_array(cell, cut, box, enclosure=0.0):
    """Fill a box with as many cuts of one kind as fit inside the given enclosure; returns how many."""
    size, space = (LICON, LICON_SPACE) if cut == "licon" else CUTS[cut][:2]
    inner = box.enlarged(-enclosure, -enclosure)
    counts = []
    for extent in (inner.width(), inner.height()):
        counts.append(max(int((extent + space + 1e-9) // (size + space)), 0))
    nx, ny = counts
    if not nx or not ny:
        return 0
    # The corner is snapped once, so that every gap keeps the full spacing.
    x0 = snap(inner.center().x - (nx * size + (nx - 1) * space) / 2)
    y0 = snap(inner.center().y - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * (size + space))
            y = snap(y0 + j * (size + space))
            rect(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via_stack(cell, box, bottom="li1", top="met1"):
    """Connect two metals over a box (DBox, um) with cut arrays and pads; returns the top pad."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pad = box
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        size, _, below, above = CUTS[cut]
        need = size + 2 * max(below, above)
        pad = grown(pad, need, MIN_PAD[lower])
        rect(cell, lower, pad.left, pad.bottom, pad.right, pad.top)
        if not cut_array(cell, cut, pad, max(below, above)):
            raise ValueError(f"no {cut} fits in {pad}")
        pad = grown(pad, need, MIN_PAD[upper])
    return rect(cell, top, pad.left, pad.bottom, pad.right, pad.top)


def grown(box, need, least):
    """A box widened about its centre to at least need and least in both directions."""
    width, height = max(box.width(), need, least), max(box.height(), need, least)
    centre = box.center()
    return db.DBox(snap(centre.x - width / 2), snap(centre.y - height / 2),
                   snap(centre.x + width / 2), snap(centre.y + height / 2))


def label(cell, metal, box, text):
    """Mark a port on metal: a pin shape over the box and its text, in the purposes that Magic and KLayout read."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal, PIN_PURPOSE)).insert(box)
    centre = box.center()
    cell.shapes(layer(layout, metal, LABEL_PURPOSE)).insert(db.DText(text, db.DTrans(snap(centre.x), snap(centre.y))))


def tap(cell, kind, x1, y1, x2, y2, well=True):
    """Substrate (kind "p") or well (kind "n") tap over a box, contacted up to met1; returns the met1 box."""
    body = rect(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, *_edges(body.enlarged(IMPLANT_ENCLOSES_DIFF, IMPLANT_ENCLOSES_DIFF)))
    if kind == "n" and well:
        rect(cell, "nwell", *_edges(body.enlarged(NWELL_ENCLOSES_DIFF, NWELL_ENCLOSES_DIFF)))
    if not cut_array(cell, "licon", body, DIFF_ENCLOSES_LICON):
        raise ValueError(f"tap {body} is too small for a contact")
    strip = rect(cell, "li1", *_edges(body))
    return via_stack(cell, strip, "li1", "met1")


def diode(cell, x1, y1, x2, y2):
    """An n+ diffusion to substrate diode (sky130_fd_pr__diode_pw2nd_05v5) over a box, contacted up to met1;
    returns the met1 box. Keep it out of lvtn, or Magic reads the low-threshold diode instead."""
    body = rect(cell, "diff", x1, y1, x2, y2)
    rect(cell, "nsdm", *_edges(body.enlarged(IMPLANT_ENCLOSES_DIFF, IMPLANT_ENCLOSES_DIFF)))
    rect(cell, "diode", *_edges(body))
    if not cut_array(cell, "licon", body, DIFF_ENCLOSES_LICON):
        raise ValueError(f"diode {body} is too small for a contact")
    strip = rect(cell, "li1", *_edges(body))
    return via_stack(cell, strip, "li1", "met1")


def _edges(box):
    """The four edges of a DBox, in the order rect takes them."""
    return box.left, box.bottom, box.right, box.top


@dataclass
class Row:
    """What a finger row drew: met1 boxes a net, the diffusion box and the outline of all its shapes."""

    pins: dict = field(default_factory=dict)
    diffusion: db.DBox = None
    outline: db.DBox = None
    gates: list = field(default_factory=list)


def finger_row(cell, model, x, y, w, l, strips, gates, sides, levels=None, well=True, span=None):
    """A row of gates on one diffusion: strips and gates name a net each (None for an uncontacted strip).

    sides maps every net, or ("gate", net) where a net's gates go elsewhere than its strips, to "top" or
    "bottom", where they are joined on a met1 bar. levels optionally orders the bars on a side (nearest
    first), and span (left, right) stretches every bar over at least that range to leave room for the
    wiring above. Gates of one net that no other gate on the same side interrupts share a poly bar.
    The diffusion's lower left corner is at (x, y).
    """
    if len(strips) != len(gates) + 1:
        raise ValueError("a row needs one strip more than gates")
    kind, low_threshold = MODELS[model]
    contacted = LICON + 2 * LICON_TO_GATE
    end = LICON_TO_GATE + LICON + DIFF_ENCLOSES_LICON

    # strip and gate positions along x
    xs, cursor = [], x
    for index, net in enumerate(strips):
        width = (end if index in (0, len(strips) - 1) else contacted) if net is not None else 0.25
        if net is None and index in (0, len(strips) - 1):
            raise ValueError("an end strip must be contacted")
        xs.append((cursor, cursor + width))
        cursor += width + (l if index < len(gates) else 0)
    diffusion = rect(cell, "diff", x, y, cursor, y + w)
    gate_boxes = [(xs[i][1], xs[i + 1][0]) for i in range(len(gates))]

    # implants and well
    rect(cell, "nsdm" if kind == "n" else "psdm", *_edges(diffusion.enlarged(IMPLANT_ENCLOSES_DIFF, IMPLANT_ENCLOSES_DIFF)))
    if low_threshold:
        rect(cell, "lvtn", *_edges(diffusion.enlarged(LVTN_ENCLOSES_DIFF, LVTN_ENCLOSES_DIFF)))
    if kind == "p" and well:
        rect(cell, "nwell", *_edges(diffusion.enlarged(NWELL_ENCLOSES_DIFF, NWELL_ENCLOSES_DIFF)))

    # levels of the bars on each side, strips nearest
    order = {"top": [], "bottom": []}
    keys = [("strip", n) for n in strips if n is not None] + [("gate", n) for n in gates if n is not None]
    if levels:
        keys.sort(key=lambda key: (key[0] == "gate", levels.index(key[1]) if key[1] in levels else len(levels)))
    else:
        keys.sort(key=lambda key: key[0] == "gate")

    def side_of(key):
        return sides.get(key, sides.get(key[1]))

    for key in keys:
        if key not in order[side_of(key)]:
            order[side_of(key)].append(key)

    def level_y(key):
        side = side_of(key)
        offset = LEVEL_FIRST + order[side].index(key) * LEVEL_PITCH
        if kind == "p" and key[0] == "gate" and order[side].index(key) == 0:
            # a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a)
            offset = max(offset, LICON / 2 + POLY_LICON_TO_PDIFF)
        return y + w + offset if side == "top" else y - offset

    row = Row(diffusion=diffusion, gates=[])

    # source and drain strips
    for index, net in enumerate(strips):
        if net is None:
            continue
        left, right = xs[index]
        centre = (left + right) / 2
        if index == 0:
            centre = right - LICON_TO_GATE - LICON / 2 if len(gates) else centre
        elif index == len(strips) - 1:
            centre = left + LICON_TO_GATE + LICON / 2
        if w < LICON + 2 * DIFF_ENCLOSES_LICON:
            raise ValueError(f"the strips of a {w} um finger can't be contacted")
        licons = db.DBox(centre - LICON / 2, y, centre + LICON / 2, y + w).enlarged(0, -DIFF_ENCLOSES_LICON)
        count = int((licons.height() + LICON_SPACE) // (LICON + LICON_SPACE))
        height = count * LICON + (count - 1) * LICON_SPACE
        bottom = y + (w - height) / 2
        for k in range(count):
            rect(cell, "licon", centre - LICON / 2, bottom + k * (LICON + LICON_SPACE),
                 centre + LICON / 2, bottom + k * (LICON + LICON_SPACE) + LICON)
        level = level_y(("strip", net))
        low = min(bottom - LI_ENCLOSES_LICON, level - LICON / 2)
        high = max(bottom + height + LI_ENCLOSES_LICON, level + LICON / 2)
        rect(cell, "li1", centre - LICON / 2, low, centre + LICON / 2, high)
        rect(cell, "mcon", centre - LICON / 2, level - LICON / 2, centre + LICON / 2, level + LICON / 2)
        row.pins.setdefault(net, []).append((centre, level))

    # gates, with runs of one net on one side sharing a poly bar
    runs = []
    for index, net in enumerate(gates):
        side = side_of(("gate", net))
        same_side = [i for i, n in enumerate(gates) if side_of(("gate", n)) == side]
        previous = [i for i in same_side if i < index]
        if runs and runs[-1][0] == net and previous and previous[-1] == runs[-1][1][-1]:
            runs[-1][1].append(index)
        else:
            runs.append((net, [index]))
    for index, (left, right) in enumerate(gate_boxes):
        net = gates[index]
        level = level_y(("gate", net))
        half = (LICON / 2 + POLY_ENCLOSES_LICON)
        if side_of(("gate", net)) == "top":
            rect(cell, "poly", left, y - POLY_ENDCAP, right, level + half)
        else:
            rect(cell, "poly", left, level - half, right, y + w + POLY_ENDCAP)
        row.gates.append(db.DBox(left, y, right, y + w))
    for net, members in runs:
        level = level_y(("gate", net))
        centres = [(gate_boxes[i][0] + gate_boxes[i][1]) / 2 for i in members]
        half = LICON / 2 + POLY_ENCLOSES_LICON
        rect(cell, "poly", centres[0] - half, level - half, centres[-1] + half, level + half)
        rect(cell, "npc", centres[0] - LICON / 2 - NPC_ENCLOSES_LICON, level - LICON / 2 - NPC_ENCLOSES_LICON,
             centres[-1] + LICON / 2 + NPC_ENCLOSES_LICON, level + LICON / 2 + NPC_ENCLOSES_LICON)
        for centre in centres:
            rect(cell, "licon", centre - LICON / 2, level - LICON / 2, centre + LICON / 2, level + LICON / 2)
            rect(cell, "mcon", centre - LICON / 2, level - LICON / 2, centre + LICON / 2, level + LICON / 2)
            row.pins.setdefault(net, []).append((centre, level))
        rect(cell, "li1", centres[0] - LICON / 2 - LI_ENCLOSES_LICON, level - LICON / 2,
             centres[-1] + LICON / 2 + LI_ENCLOSES_LICON, level + LICON / 2)

    # met1 bars over the contacts of each net and level
    for net, points in row.pins.items():
        bars = []
        for level in sorted({p[1] for p in points}):
            xs_net = sorted(p[0] for p in points if p[1] == level)
            left, right = xs_net[0] - LICON / 2 - 0.06, xs_net[-1] + LICON / 2 + 0.06
            if span:
                left, right = min(left, span[0]), max(right, span[1])
            bars.append(rect(cell, "met1", left, level - BAR / 2, right, level + BAR / 2))
        row.pins[net] = bars

    shapes = db.DBox(diffusion)
    for net in row.pins:
        for bar in row.pins[net]:
            shapes += bar
    row.outline = shapes
    return row


def mosfet(cell, model, x, y, w, l, fingers=1, gate_side="top"):
    """A transistor of some fingers with sources on the outer strips; met1 bars under pins "S", "D" and "G"."""
    strips = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    other = "bottom" if gate_side == "top" else "top"
    sides = {"S": other, "D": gate_side, "G": gate_side}
    return finger_row(cell, model, x, y, w / fingers, l, strips, ["G"] * fingers, sides, levels=["D", "S", "G"])
