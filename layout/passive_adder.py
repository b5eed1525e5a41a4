"""Passive adder and SAR capacitor DAC of the quantizer, drawn in common centroid."""

import klayout.db as db

import devices as dev
from devices import rect

# half-area unit capacitor (cells/passive_adder.spice)
# Two of these hold the 99.8 fF of a 6.9 um square at typical, edges included.
UNIT_WIDTH = 6.9
UNIT_HEIGHT = 3.37
PITCH_X = 11.4
PITCH_Y = 5.76
UNIT_INSET = (PITCH_X - UNIT_WIDTH) / 2
METAL3_ENCLOSES_CAPM = 0.14
TAB = 0.7
CAPM = (89, 44)
COLUMNS = 10
ROWS = 4

# switch sizes in um (cells/passive_adder.spice), nfet and pfet widths of each transmission gate
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
N_LENGTH, P_LENGTH = 0.15, 0.35
X1_TRACK = (1.0, 2.0)
X1_STEP = (2.0, 12.0)
U_TRACK = (1.0, 2.0)
U_STEP = (1.0, 6.0)
X2_SWITCH = (1.0, 2.0)
RESET = (0.5, 1.0)

# Phases on small gates get an n+ diode of this side (um) to VSSA for Magic's antenna check.
ANTENNA_DIODES = ["PH1E", "PH1", "PH2"]
DIODE_SIDE = 0.6

# Lower active row, left to right; the upper row is the same list reversed, so every weight of
# each side is point-symmetric about the array centre. Each column then holds one side only,
# which lets the lower unit's top plate reach its bus through the upper unit.
ARRAY = [("U", "P"), ("U", "N"), ("X1", "P"), ("X1", "N"), ("X1", "N"), ("X1", "P"), ("X2", "N"), ("X2", "P")]
ACTIVE_ROWS = (1, 2)
BOTTOM = {("X1", "P"): "bmp", ("X1", "N"): "bmn", ("U", "P"): "blp", ("U", "N"): "bln", ("X2", "P"): "bxp", ("X2", "N"): "bxn"}
TOP = {"P": "TOPP", "N": "TOPN"}

# routing
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STRAP = 0.28
RISER_SLOT = 9.05
UPPER_RISER_SLOT = 10.85
JUMPER_SLOTS = (9.65, 10.25)
ROW_START = 0.3
BANK_GAP = 0.3
TOP_STRAP = 1.0
BUS = 1.0
BUS_CLEARANCE = 3.0
# Both buses span the array, so they are kept 3 um apart to hold their coupling near 5.8 fF.
BUS_PITCH = 4.0
SIDE_RISER = 1.5
TIE = 3.0

PORTS = ["VDDA", "VSSA", "TOPP", "TOPN", "UP", "UN", "X1P", "X1N", "X2P", "X2N", "VCM", "VREFPQ", "VREFNQ",
         "PH1", "PH1B", "PH2", "PH2B", "PH1E", "PH1EB", "TRACKM", "TRACKMB", "MIDM", "MIDMB", "UPM", "UPMB",
         "DOWNM", "DOWNMB", "TRACKL", "TRACKLB", "MIDL", "MIDLB", "UPL", "UPLB", "DOWNL", "DOWNLB"]


def bank(model, w, strips, gates):
    return dict(model=model, w=w, l=N_LENGTH if model == NFET else P_LENGTH, strips=strips, gates=gates)


def switches(kind, side):
    """Switch banks under one unit, nfets then pfets; the X1 pair's switches are halved over its two units.

    Short nfet gates of different nets never share a diffusion, because their poly pads would sit
    closer than the poly spacing. The pfets use fingers of 2 um and less. Every pfet bank starts with a
    plate strip, so that the plate's strap can leave from its last strip, clear of the gate straps on the same side.
    """
    up, down = ("VREFPQ", "VREFNQ") if side == "P" else ("VREFNQ", "VREFPQ")
    if kind == "reset":
        top = TOP[side]
        return ([bank(NFET, RESET[0], [top, "VCM"], ["PH1E"])],
                [bank(PFET, RESET[1] / 2, [top, "VCM", top], ["PH1EB"] * 2)])
    bottom = BOTTOM[(kind, side)]
    source = kind + side
    if kind == "X2":
        return ([bank(NFET, X2_SWITCH[0], [source, bottom], ["PH1"]), bank(NFET, X2_SWITCH[0], [bottom, "VCM"], ["PH2"])],
                [bank(PFET, X2_SWITCH[1] / 2, [bottom, source, bottom], ["PH1B"] * 2),
                 bank(PFET, X2_SWITCH[1] / 2, [bottom, "VCM", bottom], ["PH2B"] * 2)])
    share = 2 if kind == "X1" else 1
    track_size, step_size = (X1_TRACK, X1_STEP) if kind == "X1" else (U_TRACK, U_STEP)
    suffix = "M" if kind == "X1" else "L"
    track, mid, step_up, step_down = ("TRACK" + suffix, "MID" + suffix, "UP" + suffix, "DOWN" + suffix)
    nfets = [bank(NFET, track_size[0] / share, [source, bottom], [track])]
    if kind == "X1":
        step = step_size[0] / share / 2
        nfets += [bank(NFET, step, [bottom, "VCM", bottom], [mid] * 2),
                  bank(NFET, step, [bottom, up, bottom], [step_up] * 2),
                  bank(NFET, step, [bottom, down, bottom], [step_down] * 2)]
    else:
        nfets += [bank(NFET, step_size[0], [bottom, "VCM"], [mid]),
                  bank(NFET, step_size[0], [up, bottom], [step_up]),
                  bank(NFET, step_size[0], [bottom, down], [step_down])]
    step = step_size[1] / share / 3
    pfets = [bank(PFET, track_size[1] / share / 2, [bottom, source, bottom], [track + "B"] * 2),
             bank(PFET, step, ["VCM", bottom, "VCM", bottom, up, bottom, up], [mid + "B"] * 3 + [step_up + "B"] * 3),
             bank(PFET, step, [bottom, down, bottom, down], [step_down + "B"] * 3)]
    return nfets, pfets


def column_banks():
    """Switch banks of the P reset column and of each unit column, under the column's lower unit."""
    columns = [switches("reset", "P")]
    columns += [switches(kind, side) for kind, side in ARRAY]
    return columns


def mirrored(spec):
    """A bank drawn right to left with the N top plate in place of the P one."""
    rename = {"TOPP": "TOPN"}
    return dict(spec, strips=[rename.get(net, net) for net in reversed(spec["strips"])],
                gates=[rename.get(net, net) for net in reversed(spec["gates"])])


def bank_width(spec):
    end = dev.LICON_TO_GATE + dev.LICON + dev.DIFF_ENCLOSES_LICON
    inner = dev.LICON + 2 * dev.LICON_TO_GATE
    gates = len(spec["gates"])
    return 2 * end + (gates - 1) * inner + gates * spec["l"]


def bank_sides(spec):
    """Sides of the met1 bars: nfets put sources and drains up and gates down; pfets put their gates and the
    plate side up, which also keeps the poly contacts clear of the p diffusion, and sources down."""
    if spec["model"] == NFET:
        sides = {net: "top" for net in spec["strips"]}
        sides.update({("gate", net): "bottom" for net in spec["gates"]})
    else:
        plates = set(BOTTOM.values()) | set(TOP.values())
        sides = {net: "top" if net in plates else "bottom" for net in spec["strips"]}
        sides.update({("gate", net): "top" for net in spec["gates"]})
    return sides


def reach(spec, side):
    """Distance from the diffusion edge to the outermost met1 bar on one side."""
    sides = bank_sides(spec)
    count = len({key for key, value in sides.items() if value == side})
    return dev.LEVEL_FIRST + (count - 1) * dev.LEVEL_PITCH + dev.BAR / 2 if count else 0.0


class Channel:
    """Horizontal met3 tracks, one net a track where their spans overlap, fed by met2 verticals."""

    def __init__(self):
        self.top = 0.0
        self.spans = {}
        self.rows = {}

    def add(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def assign(self):
        ends = []
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: item[1][0]):
            for index, end in enumerate(ends):
                if end + TRACK_PITCH < low:
                    ends[index] = high
                    self.rows[net] = index
                    break
            else:
                self.rows[net] = len(ends)
                ends.append(high)
        return len(ends)

    def y(self, net):
        return self.top - self.rows[net] * TRACK_PITCH

    def bottom(self):
        return self.top - (max(self.rows.values(), default=0)) * TRACK_PITCH

    def draw(self, cell):
        boxes = {}
        for net, (low, high) in self.spans.items():
            y = self.y(net)
            boxes[net] = rect(cell, "met3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
        return boxes


def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(cell, x, y1, y2):
    rect(cell, "met2", x - STRAP / 2, min(y1, y2) - 0.2, x + STRAP / 2, max(y1, y2) + 0.2)


def via3_patch(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def unit_box(column, row):
    left = column * PITCH_X + UNIT_INSET
    bottom = row * PITCH_Y + TAB
    return db.DBox(left, bottom, left + UNIT_WIDTH, bottom + UNIT_HEIGHT)


def placements():
    """Every active unit as (kind, side, column, row), the upper row reversing the lower."""
    units = []
    for position, unit in enumerate(ARRAY):
        units.append((*unit, position + 1, ACTIVE_ROWS[0]))
        units.append((*ARRAY[len(ARRAY) - 1 - position], position + 1, ACTIVE_ROWS[1]))
    return units


def centroid_offsets(cell):
    """Each weight's centroid offset from the array centre, in pitches (x, y), with its unit count.

    The units are grouped by the nets of their two plates as drawn, so a unit wired to the wrong
    bottom plate moves its group's centroid. Dummies have their plates shorted and are left out.
    """
    layout = cell.layout()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {name: netlist.make_layer(dev.layer(layout, name), name) for name in ("met1", "met2", "met3", "met4")}
    cuts = {name: netlist.make_layer(dev.layer(layout, name), name) for name in ("via", "via2", "via3")}
    capm = netlist.make_layer(layout.layer(*CAPM), "capm")

    # a via3 over capm lands on the top plate, not on the met3 below it
    plate_via = cuts["via3"] & capm
    metal_via = cuts["via3"] - capm
    netlist.register(plate_via, "plate_via")
    netlist.register(metal_via, "metal_via")
    for layer in list(metals.values()) + [capm]:
        netlist.connect(layer)
    for lower, cut, upper in ((metals["met1"], cuts["via"], metals["met2"]), (metals["met2"], cuts["via2"], metals["met3"]),
                              (metals["met3"], metal_via, metals["met4"]), (capm, plate_via, metals["met4"])):
        netlist.connect(lower, cut)
        netlist.connect(cut, upper)
    netlist.extract_netlist()

    def net(layer, point):
        found = netlist.probe_net(layer, point)
        return None if found is None else found.cluster_id

    # the top-plate buses by their labels
    sides = {}
    for shape in cell.shapes(dev.layer(layout, "met4", dev.LABEL_PURPOSE)).each():
        if shape.is_text() and shape.text_string in TOP.values():
            side = "P" if shape.text_string == TOP["P"] else "N"
            sides[net(metals["met4"], shape.dtext.trans.disp.to_p())] = side

    units = [shape.dbox for shape in cell.shapes(layout.layer(*CAPM)).each()]
    bounds = db.DBox()
    for box in units:
        bounds += box
    centre = bounds.center()
    kinds = {(column, row): kind for kind, side, column, row in placements()}
    groups = {}
    for box in units:
        top, bottom = net(capm, box.center()), net(metals["met3"], box.center())
        if top == bottom:
            continue
        column, row = round((box.left - UNIT_INSET) / PITCH_X), round((box.bottom - TAB) / PITCH_Y)
        key = (bottom, top)
        groups.setdefault(key, {"names": set(), "boxes": []})
        groups[key]["names"].add(kinds.get((column, row), "?") + sides.get(top, "?"))
        groups[key]["boxes"].append(box)

    offsets = {}
    for group in groups.values():
        name = "/".join(sorted(group["names"]))
        boxes = group["boxes"]
        x = sum(box.center().x for box in boxes) / len(boxes) - centre.x
        y = sum(box.center().y for box in boxes) / len(boxes) - centre.y
        offsets[name] = (round(x / PITCH_X, 6), round(y / PITCH_Y, 6), len(boxes))
    return dict(sorted(offsets.items()))


def draw_unit(cell, column, row):
    """A MIM unit on met3 with a tab under its lower edge for the bottom-plate via; returns the capm box."""
    capm = unit_box(column, row)
    cell.shapes(cell.layout().layer(*CAPM)).insert(capm)
    rect(cell, "met3", capm.left - METAL3_ENCLOSES_CAPM, capm.bottom - TAB,
         capm.right + METAL3_ENCLOSES_CAPM, capm.top + METAL3_ENCLOSES_CAPM)
    return capm


def draw_dummy(cell, column, row):
    """A dummy unit whose plates are shorted at both lower corners; returns the two met4 patches."""
    capm = draw_unit(cell, column, row)
    patches = []
    for left in (capm.left, capm.right - 1.2):
        centre = left + 0.4 if left == capm.left else left + 0.8
        via3_patch(cell, centre, capm.bottom - TAB + 0.25)
        via3_patch(cell, centre, capm.bottom + 0.4)
        patches.append(rect(cell, "met4", left, capm.bottom - TAB + 0.05, left + 1.2, capm.bottom + 0.7))
    return patches


def draw_array(cell):
    """Units, dummy ring and top-plate buses; returns the bus heights, the bus feeds, the VSSA corner of the
    ring and each unit's riser as (x, net, tab height)."""
    patches = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            if row in ACTIVE_ROWS and 0 < column < COLUMNS - 1:
                continue
            patches[(column, row)] = draw_dummy(cell, column, row)

    # ring joined on met4
    for row in (0, ROWS - 1):
        for column in range(COLUMNS - 1):
            right, left = patches[(column, row)][1], patches[(column + 1, row)][0]
            rect(cell, "met4", right.right, right.bottom, left.left, left.top)
    for column, side in ((0, 0), (COLUMNS - 1, 1)):
        low, high = patches[(column, 0)][side], patches[(column, ROWS - 1)][side]
        rect(cell, "met4", low.left, low.bottom, low.right, high.top)

    # active units and their straps
    top_of_array = unit_box(0, ROWS - 1).top
    bus_y = {"TOPP": top_of_array + BUS_CLEARANCE, "TOPN": top_of_array + BUS_CLEARANCE + BUS_PITCH}
    risers = []
    for kind, side, column, row in placements():
        capm = draw_unit(cell, column, row)
        rect(cell, "met4", capm.left, capm.bottom, capm.right, capm.top)
        dev.cut_array(cell, "via3", capm.enlarged(-0.5, -0.5))
        x = capm.center().x
        net = TOP[side]
        tab = capm.bottom - TAB / 2
        if row == ACTIVE_ROWS[0]:
            # the lower unit's top plate joins the upper unit of its column, which is on the same side
            above = unit_box(column, ACTIVE_ROWS[1])
            rect(cell, "met4", x - TOP_STRAP / 2, capm.top, x + TOP_STRAP / 2, above.bottom)
            risers.append((PITCH_X * column + RISER_SLOT, BOTTOM[(kind, side)], tab))
            continue

        # The upper unit's riser comes down in the gap between columns, clear of the lower unit.
        riser = PITCH_X * column + UPPER_RISER_SLOT
        rect(cell, "met3", capm.right, capm.bottom - TAB, riser + 0.2, capm.bottom)
        risers.append((riser, BOTTOM[(kind, side)], tab))

        # Both straps hop on met3 under the TOPP bus and run on to just under the TOPN bus, so that
        # they match; a TOPP strap meets its bus through the hop, a TOPN strap at its end.
        crossing = bus_y["TOPP"]
        rect(cell, "met4", x - TOP_STRAP / 2, capm.top, x + TOP_STRAP / 2, crossing - 0.85)
        rect(cell, "met3", x - TOP_STRAP / 2, crossing - 1.4, x + TOP_STRAP / 2, crossing + 1.4)
        hops = (crossing - 1.15, crossing, crossing + 1.15) if net == "TOPP" else (crossing - 1.15, crossing + 1.15)
        for y in hops:
            via3_patch(cell, x - 0.2, y)
            via3_patch(cell, x + 0.2, y)
        end = bus_y["TOPN"] + BUS / 2 if net == "TOPN" else bus_y["TOPN"] - BUS / 2 - 0.35
        rect(cell, "met4", x - TOP_STRAP / 2, crossing + 0.85, x + TOP_STRAP / 2, end)

    # Buses fed at their outer ends from the reset switches. Both span the whole array, so that
    # TOPP and TOPN carry the same bus capacitance although their columns differ.
    ends = {"TOPP": -SIDE_RISER, "TOPN": COLUMNS * PITCH_X + SIDE_RISER}
    for net in ("TOPP", "TOPN"):
        y = bus_y[net]
        bus = rect(cell, "met4", ends["TOPP"] - 0.5, y - BUS / 2, ends["TOPN"] + 0.5, y + BUS / 2)
        dev.label(cell, "met4", bus, net)
        rect(cell, "met3", ends[net] - 0.3, y - 0.3, ends[net] + 0.3, y + 0.3)
        via3_patch(cell, ends[net], y)
    return bus_y, ends, patches[(0, 0)][0], risers


def draw(layout):
    cell = layout.create_cell("passive_adder")
    bus_y, ends, corner, risers = draw_array(cell)

    # banks along each column, nfets and pfets each in one line
    placed = []
    for column, (nbanks, pbanks) in enumerate(column_banks()):
        for banks in (nbanks, pbanks):
            x = PITCH_X * column + ROW_START
            for spec in banks:
                placed.append((x, spec, strap_points(x, spec)))
                x += bank_width(spec) + BANK_GAP

    # The N reset column is the P one mirrored about the centre line, strap points included, so
    # that PH1E and PH1EB couple into TOPN as they do into TOPP.
    axis = PITCH_X * COLUMNS / 2
    for x, spec, points in [entry for entry in placed if TOP["P"] in entry[1]["strips"]]:
        rename = {"TOPP": "TOPN"}
        placed.append((2 * axis - x - bank_width(spec), mirrored(spec),
                       {rename.get(net, net): 2 * axis - centre for net, centre in points.items()}))
    nfets = [(x, spec) for x, spec, points in placed if spec["model"] == NFET]
    pfets = [(x, spec) for x, spec, points in placed if spec["model"] == PFET]

    # pins of each channel: sources and drains of the nfets, nfet gates, pfet gates and plates, pfet sources
    channel_a, channel_gn, channel_gp, channel_c = Channel(), Channel(), Channel(), Channel()
    def channel_of(spec, net):
        if spec["model"] == NFET:
            return channel_gn if net in spec["gates"] else channel_a
        return channel_gp if net in spec["gates"] or bank_sides(spec).get(net) == "top" else channel_c

    for x, spec, points in placed:
        for net, centre in points.items():
            channel_of(spec, net).add(net, centre)

    # verticals: each unit's bottom-plate riser, jumpers for the sources, the top-plate feeds, the diodes
    verticals = list(risers)
    free = [PITCH_X * column + slot for column in range(1, COLUMNS - 1) for slot in JUMPER_SLOTS]
    for net in sorted(channel_c.spans):
        centre = sum(channel_c.spans[net]) / 2
        slot = min(free, key=lambda value: abs(value - centre))
        free.remove(slot)
        verticals.append((slot, net, None))
    verticals += [(ends["TOPP"], "TOPP", bus_y["TOPP"]), (ends["TOPN"], "TOPN", bus_y["TOPN"])]
    diodes = []
    for net in ANTENNA_DIODES:
        centre = sum(channel_gn.spans[net]) / 2
        slot = min(free, key=lambda value: abs(value - centre))
        free.remove(slot)
        diodes.append((slot, net))
    channels = (channel_a, channel_gn, channel_gp, channel_c)
    for x, net, end in verticals + [(x, net, None) for x, net in diodes]:
        for channel in channels:
            if net in channel.spans:
                channel.add(net, x)
    for channel in channels:
        channel.assign()

    # heights, top down
    n_reach = max(reach(spec, "top") + spec["w"] for x, spec in nfets)
    n_gates = max(reach(spec, "bottom") for x, spec in nfets)
    p_gates = max(reach(spec, "top") for x, spec in pfets)
    p_reach = max(reach(spec, "bottom") + spec["w"] for x, spec in pfets)
    channel_a.top = unit_box(0, 0).bottom - TAB - 1.2
    n_y = channel_a.bottom() - 0.7 - n_reach
    ground_tap = (n_y - n_gates - 0.91, n_y - n_gates - 0.5)
    diode_row = (ground_tap[0] - 0.8 - DIODE_SIDE, ground_tap[0] - 0.8)
    channel_gn.top = diode_row[0] - 0.8
    channel_gp.top = channel_gn.bottom() - 1.5 * TRACK_PITCH
    supply_tap = (channel_gp.bottom() - 1.21, channel_gp.bottom() - 0.8)
    p_top = supply_tap[0] - 0.5 - p_gates
    channel_c.top = p_top - p_reach - 0.7

    # banks, each bar strapped on met2 into its channel
    for x, spec, points in placed:
        sides = bank_sides(spec)
        if spec["model"] == NFET:
            row = dev.finger_row(cell, NFET, x, n_y, spec["w"], spec["l"], spec["strips"], spec["gates"], sides)
        else:
            row = dev.finger_row(cell, PFET, x, p_top - spec["w"], spec["w"], spec["l"], spec["strips"], spec["gates"],
                                 sides, well=False)
        for net, bars in row.pins.items():
            channel = channel_of(spec, net)
            centre = points[net]
            level = bars[0].center().y
            via1(cell, centre, level)
            vertical(cell, centre, level, channel.y(net))
            via2(cell, centre, channel.y(net))

    # verticals, with the risers carried on to their unit's tab and the feeds to their bus
    for x, net, end in verticals:
        ys = [channel.y(net) for channel in channels if net in channel.spans]
        if end is not None:
            ys.append(end)
        for y in ys:
            via2(cell, x, y)
        vertical(cell, x, min(ys), max(ys))

    # antenna diodes, each on a free slot above its gate track
    for x, net in diodes:
        centre = sum(diode_row) / 2
        dev.diode(cell, x - DIODE_SIDE / 2, diode_row[0], x + DIODE_SIDE / 2, diode_row[1])
        via1(cell, x, centre)
        ys = [channel.y(net) for channel in channels if net in channel.spans]
        for y in ys:
            via2(cell, x, y)
        vertical(cell, x, min(ys), centre)

    # implants, threshold and well, one box a line so that no notch is left between banks
    left = min(x for x, spec, points in placed) - 0.3
    right = max(x + bank_width(spec) for x, spec, points in placed) + 0.3
    n_high = n_y + max(spec["w"] for x, spec in nfets)
    p_bottom = min(p_top - spec["w"] for x, spec in pfets)
    rect(cell, "nsdm", left, n_y - dev.IMPLANT_ENCLOSES_DIFF, right, n_high + dev.IMPLANT_ENCLOSES_DIFF)
    rect(cell, "lvtn", left, n_y - dev.LVTN_ENCLOSES_DIFF, right, n_high + dev.LVTN_ENCLOSES_DIFF)
    rect(cell, "psdm", left, p_bottom - dev.IMPLANT_ENCLOSES_DIFF, right, p_top + dev.IMPLANT_ENCLOSES_DIFF)
    rect(cell, "lvtn", left, p_bottom - dev.LVTN_ENCLOSES_DIFF, right, p_top + dev.LVTN_ENCLOSES_DIFF)
    rect(cell, "nwell", -TIE - 0.7, p_bottom - dev.NWELL_ENCLOSES_DIFF, ends["TOPN"] + 0.5,
         supply_tap[1] + dev.NWELL_ENCLOSES_DIFF + 0.2)
    ground = dev.tap(cell, "p", -TIE - 0.4, ground_tap[0], COLUMNS * PITCH_X, ground_tap[1])
    supply = dev.tap(cell, "n", -TIE - 0.4, supply_tap[0], COLUMNS * PITCH_X, supply_tap[1], well=False)
    dev.label(cell, "met1", db.DBox(-TIE - 0.3, ground.bottom, -TIE + 0.3, ground.top), "VSSA")
    dev.label(cell, "met1", db.DBox(-TIE - 0.3, supply.bottom, -TIE + 0.3, supply.top), "VDDA")

    # dummy ring tied to VSSA
    rect(cell, "met4", -TIE - 0.3, corner.bottom, corner.left, corner.top)
    tie = corner.center().y
    via3_patch(cell, -TIE, tie)
    via2(cell, -TIE, tie)
    rect(cell, "met3", -TIE - 0.3, tie - 0.3, -TIE + 0.3, tie + 0.3)
    vertical(cell, -TIE, tie, ground.center().y)
    via1(cell, -TIE, ground.center().y)

    # tracks, with the ports labelled where they enter
    for channel in channels:
        for net, box in channel.draw(cell).items():
            if net in PORTS and net not in TOP.values() and channel is not channel_c:
                dev.label(cell, "met3", db.DBox(box.left, box.bottom, box.left + 0.6, box.top), net)

    # each weight's centroid, from the drawn plates
    for name, (x, y, count) in centroid_offsets(cell).items():
        print(f"passive_adder: {name:4s} centroid offset x {x:+.3f}, y {y:+.3f} pitches, {count} units")
    return cell


def strap_points(x, spec):
    """Where each net of a bank leaves for its channel: the first strip or gate of the net, or the last
    strip for a pfet's plate, as finger_row places them."""
    end = dev.LICON_TO_GATE + dev.LICON + dev.DIFF_ENCLOSES_LICON
    inner = dev.LICON + 2 * dev.LICON_TO_GATE
    last = len(spec["strips"]) - 1
    plate = spec["model"] == PFET
    sides = bank_sides(spec)
    points, cursor = {}, x
    for index, net in enumerate(spec["strips"]):
        width = end if index in (0, last) else inner
        if index == 0:
            centre = cursor + width - dev.LICON_TO_GATE - dev.LICON / 2
        elif index == last:
            centre = cursor + dev.LICON_TO_GATE + dev.LICON / 2
        else:
            centre = cursor + width / 2
        if net not in points or (plate and sides[net] == "top"):
            points[net] = centre
        if index < last:
            gate = spec["gates"][index]
            points.setdefault(gate, cursor + width + spec["l"] / 2)
        cursor += width + spec["l"]
    return points
