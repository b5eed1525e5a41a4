"""Folded-cascode OTA of integrator 1, mirror symmetric with its matched devices in common centroid."""

import klayout.db as db

import comparator as common
import devices as dev
from comparator import island
from devices import rect, snap

NFET, PFET = "nfet_01v8", "pfet_01v8"
NFET_LVT, PFET_LVT = "nfet_01v8_lvt", "pfet_01v8_lvt"
PORTS = ["VDDA", "VSSA", "INP", "INN", "OUTP", "OUTN", "IB", "VCM", "CMC", "PH1", "PH1B", "PH2", "PH2B"]

# The right half is the mirror image of the left (P side), with these names exchanged.
SWAP = {"INP": "INN", "foldp": "foldn", "OUTP": "OUTN", "srcp": "srcn", "rtp": "rtn", "rbp": "rbn"}
SWAP.update({value: key for key, value in list(SWAP.items())})
PAIRS = [("INP", "INN"), ("foldp", "foldn"), ("OUTP", "OUTN"), ("srcp", "srcn"), ("rtp", "rtn"), ("rbp", "rbn")]
ANALOG = {"INP", "INN", "foldp", "foldn", "OUTP", "OUTN", "srcp", "srcn", "tail"}
CLOCKS = ["PH1", "PH1B", "PH2", "PH2B"]
BIAS = ["IB", "vbn", "vbc", "vcn", "vcp", "nbp", "nbn", "CMC", "VCM"]
CROWDED = {"PH1", "vcp", "VCM"}

# Finger widths (um) are those of cells/ota.spice, w/nf, because the kit's models are binned by
# finger. LVS compares only each device's total width.
PAIR_W = 20.0
SINK_W = 4.0
SOURCE_W = 4.0
CMFB_W = 1.0
CMFB_L = 8
CMFB_REFERENCE_L = 7
CASCODE_N_W = 4.0
CASCODE_P_W = 2.0
SINK_L = 16

# placement
REGION_GAP = 0.6
WELL_GAP = 2.4
TAP = 0.5
TAP_GAP = 1.2
TAP_ROW_GAP = 0.6
WELL_MARGIN = 0.35

# The spines of the pairs run near the axis; a coarse pitch keeps the two nets of a pair apart.
SPINE_PITCH = 1.5

# MIM capacitors in half units, whose areas LVS adds up. For each column of the P side from the
# outside in, the upper and the lower unit as (top plate, bottom plate).
CAPM = (89, 44)
CAP_WIDTH = 6.9
CAP_HEIGHT = 3.45
CAP_PITCH = 12.0
CAP_ROW_GAP = 1.4
METAL3_ENCLOSES_CAPM = 0.14
PAD_DROP = 2.6
PAD_GAP = 5.0
CAPS = [(("rtp", "rbp"), ("rtn", "rbn")), (("OUTP", "CMC"), ("OUTN", "CMC"))]

# The switches sit under their capacitors, away from the axis, where the analog wiring runs.
SWITCH_X = (-16.0, -8.0)

# matched groups, each as two devices told apart by their gate and a net on their strips
GROUPS = {
    "pair": (("INP", "tail"), ("INN", "tail")),
    "output sources": (("IB", "srcp"), ("IB", "srcn")),
    "output cascodes": (("vcp", "srcp"), ("vcp", "srcn")),
    "folding cascodes": (("vcn", "foldp"), ("vcn", "foldn")),
    "folding sinks": (("vbn", "foldp"), ("vbn", "foldn")),
    "cmfb sinks": (("CMC", "foldp"), ("CMC", "foldn")),
}
CAP_GROUPS = {"sense caps": ("OUTP", "OUTN"), "refresh caps": ("rtp", "rtn")}


def dummy(model, w, l, net, side):
    return island(model, w, l, [net, net], [net], {net: side}, [net])


def single(model, w, l, drain, gate, source, drain_side="top", gate_side="top"):
    """One finger, drain strip first."""
    other = "bottom" if drain_side == "top" else "top"
    sides = {drain: drain_side, source: other, ("gate", gate): gate_side}
    return island(model, w, l, [drain, source], [gate], sides, [drain, source, gate])


def cascode_line(model, w, l, gate, sources, rail, rail_side, outputs_first):
    """A dummy on rail, then one half's cascodes ABBA on three diffusions: A from sources[0] to OUTP,
    B from sources[1] to OUTN. The outputs leave on the side away from the rail, the sources towards it
    and the gates on top; outputs_first sets which bar level the outputs take."""
    source_p, source_n = sources
    away = "bottom" if rail_side == "top" else "top"
    sides = {"OUTP": away, "OUTN": away, source_p: rail_side, source_n: rail_side, gate: "top"}

    def levels(output, source):
        return [output, source, gate] if outputs_first else [source, output, gate]

    return [
        dummy(model, w, l, rail, rail_side),
        island(model, w, l, [source_p, "OUTP"], [gate], sides, levels("OUTP", source_p)),
        island(model, w, l, ["OUTN", source_n, "OUTN"], [gate] * 2, sides, levels("OUTN", source_n)),
        island(model, w, l, ["OUTP", source_p], [gate], sides, levels("OUTP", source_p)),
    ]


def lines():
    """Every line bottom up as (region, left half from the outside in, island on the axis)."""
    # The two folding nodes leave on opposite sides of each island, so that their bars never run side by side.
    n_sides = {"foldp": "top", "foldn": "bottom", "VSSA": "bottom", "vbn": "bottom", "CMC": "bottom"}
    n_levels = ["foldp", "VSSA", "foldn", "vbn", "CMC"]

    # Folding sinks, nine 4 um fingers each, three a half in three lines. A device has five fingers on
    # one side and four on the other, so the halves balance only with the inner fingers one pitch
    # from the axis, as if a finger stood there.
    sinks = [
        island(NFET, SINK_W, SINK_L, ["foldn", "VSSA", "foldp", "VSSA"], ["vbn"] * 3, n_sides, n_levels),
        island(NFET, SINK_W, SINK_L, ["foldp", "VSSA", "foldn", "VSSA"], ["vbn"] * 3, n_sides, n_levels),
        island(NFET, SINK_W, SINK_L, ["foldp", "VSSA", "foldn", "VSSA"], ["vbn"] * 3, n_sides, n_levels),
    ]
    sink_dummy = dummy(NFET, SINK_W, SINK_L, "VSSA", "bottom")

    # CMFB sinks, two 1 um fingers each, stacked so that each half holds one of each at the same place
    cmfb = [island(NFET, CMFB_W, CMFB_L, [drain, "VSSA"], ["CMC"], n_sides, n_levels) for drain in ("foldp", "foldn")]
    cmfb_dummy = dummy(NFET, CMFB_W, CMFB_L, "VSSA", "bottom")

    # folding cascodes, ABBA in each half on three diffusions
    cascodes_n = cascode_line(NFET, CASCODE_N_W, 1, "vcn", ("foldp", "foldn"), "VSSA", "bottom", outputs_first=True)

    # input pair on its own well: ABBA ABBA in each half
    pair_sides = {"foldn": "top", "foldp": "bottom", "tail": "bottom", "INP": "top", "INN": "bottom"}
    pair_strips = ["foldn", "tail", "foldp", "tail"] * 2 + ["foldn"]
    pair = island(PFET_LVT, PAIR_W, 0.5, pair_strips, ["INP", "INN", "INN", "INP"] * 2, pair_sides,
                  ["foldn", "tail", "foldp", "INP", "INN"])

    # output cascodes, ABBA in each half, then the tail and reference cascodes
    cascodes_p = cascode_line(PFET, CASCODE_P_W, 0.5, "vcp", ("srcp", "srcn"), "VDDA", "top", outputs_first=False)
    tail_cascode = island(PFET, CASCODE_P_W, 0.5, ["ntail", "tail"] * 3 + ["ntail"], ["vcp"] * 6,
                          {"ntail": "top", "tail": "bottom", "vcp": "top"}, ["ntail", "tail", "vcp"])
    reference_cascode = single(PFET, CASCODE_P_W, 0.5, "IB", "vcp", "nbp", "bottom")

    # output sources, ABBA ABBA in each half, with the vbn reference outside and the vcn one on the axis
    source_sides = {"VDDA": "top", "srcp": "bottom", "srcn": "bottom", "IB": "top"}
    sources = [
        single(PFET, 4, 4, "vbn", "IB", "VDDA", "bottom"),
        dummy(PFET, SOURCE_W, 4, "VDDA", "top"),
        island(PFET, SOURCE_W, 4, ["srcp", "VDDA", "srcn", "VDDA"] * 2 + ["srcp"], ["IB"] * 8, source_sides,
               ["VDDA", "srcp", "srcn", "IB"]),
    ]
    vcn_source = single(PFET, 4, 4, "vcn", "IB", "VDDA", "bottom")

    # tail source in two lines, with the PMOS reference at the outer end of the first
    tail_sides = {"VDDA": "top", "ntail": "bottom", "nbp": "bottom", "IB": "top"}
    tail_levels = ["VDDA", "ntail", "nbp", "IB"]
    tail = [island(PFET, SOURCE_W, 4, ["VDDA", "nbp", "VDDA", "ntail", "VDDA", "ntail", "VDDA", "ntail"], ["IB"] * 7,
                   tail_sides, tail_levels),
            island(PFET, SOURCE_W, 4, ["ntail", "VDDA"] * 4, ["IB"] * 7, tail_sides, tail_levels)]

    # switches: refresh cap top plate to VCM in phase 1 and to the output in phase 2
    switch_sides = {"VCM": "top", "OUTP": "top", "rtp": "bottom", ("gate", "PH1"): "top", ("gate", "PH1B"): "top",
                    ("gate", "PH2"): "bottom", ("gate", "PH2B"): "bottom", "vbc": "top", "CMC": "top", "rbp": "bottom"}
    top_plate, bottom_plate = ["VCM", "rtp", "OUTP"], ["vbc", "rbp", "CMC"]
    p_switch = island(PFET_LVT, 1.0, 0.35, top_plate, ["PH1B", "PH2B"], switch_sides, ["VCM", "OUTP", "rtp"])
    n_switch = island(NFET_LVT, 0.5, 0.15, top_plate, ["PH1", "PH2"], switch_sides, ["VCM", "OUTP", "rtp"])
    n_bottom = island(NFET_LVT, 0.5, 0.15, bottom_plate, ["PH1", "PH2"], switch_sides, ["vbc", "CMC", "rbp"])

    return [
        # single bias devices, each on the axis
        ("nmos", [], single(NFET, 4, SINK_L, "nbn", "vbn", "VSSA", gate_side="bottom")),
        ("nmos", [], single(NFET, 2, SINK_L, "vcp", "vbn", "VSSA", gate_side="bottom")),
        ("nmos", [(spec, sink_centre(spec)) for spec in (sink_dummy, sinks[0])], None),
        # the weak vcn diode sits in the gap that the sinks leave on the axis
        ("nmos", [(spec, sink_centre(spec)) for spec in (sink_dummy, sinks[1])],
         single(NFET, 0.42, 12, "vcn", "vcn", "VSSA")),
        ("nmos", [(spec, sink_centre(spec)) for spec in (sink_dummy, sinks[2])], None),
        # the CMFB reference, one finger like those of the CMFB sinks
        ("nmos", [], single(NFET, CMFB_W, CMFB_REFERENCE_L, "vbc", "vbc", "VSSA")),
        ("nmos", [cmfb_dummy, cmfb[0]], None),
        ("nmos", [cmfb_dummy, cmfb[1]], None),
        # folding cascodes, with the reference cascode on the axis
        ("nmos", cascodes_n, single(NFET, 4, 1, "vbn", "vcn", "nbn")),
        ("pair", [dummy(PFET_LVT, PAIR_W, 0.5, "tail", "bottom"), pair], None),
        ("pmos", [reference_cascode, tail_cascode] + cascodes_p, single(PFET, 4, 4, "vbc", "IB", "VDDA", "bottom")),
        ("pmos", sources, vcn_source),
        # tail source, with the weak vcp diode on the axis
        ("pmos", [tail[0]], single(PFET, 0.42, 4, "vcp", "vcp", "VDDA", "bottom", "bottom")),
        ("pmos", [tail[1]], None),
        # switches, placed under their capacitors
        ("pmos", [(p_switch, SWITCH_X[1])], None),
        ("switches", [(n_bottom, SWITCH_X[0]), (n_switch, SWITCH_X[1])], None),
    ]


def finger_sizes():
    """Width and length of every drawn finger, by model, gate net and the two strip nets beside it.
    Shorted dummies are left out."""
    found = {}
    for region, left, centre in lines():
        islands = [spec for spec, *_ in ((item if isinstance(item, tuple) else (item,)) for item in left)]
        islands += [common.mirrored(spec, SWAP) for spec in islands] + ([centre] if centre else [])
        for spec in islands:
            for index, gate in enumerate(spec["gates"]):
                strips = frozenset(spec["strips"][index:index + 2])
                if len(strips) == 1:
                    continue
                found.setdefault((spec["model"], gate, strips), []).append((spec["w"], spec["l"]))
    return found


def sink_centre(spec):
    """Diffusion centre of a sink island (or the dummy outside it) on the left, with the inner
    finger one pitch from the axis."""
    end = dev.LICON_TO_GATE + dev.LICON + dev.DIFF_ENCLOSES_LICON
    contacted = dev.LICON + 2 * dev.LICON_TO_GATE
    pitch = SINK_L + contacted
    fingers = 3
    right = -pitch + SINK_L / 2 + end
    width = 2 * end + fingers * SINK_L + (fingers - 1) * contacted
    if spec["gates"] == ["VSSA"]:
        right -= width + common.ISLAND_GAP
        width = 2 * end + SINK_L
    return snap(right - width / 2)


def spread_line(cell, left, y, pins, drawn, centre=None):
    """Islands centred at given x on the left and mirrored on the right, and one on the axis; returns the outline."""
    outline = common.place_centre(cell, centre, y, pins, drawn) if centre else db.DBox()
    for spec, x in left:
        box, width = common.extent(spec)
        outline += common.place_mirrored(cell, spec, snap(x - width / 2), y, pins, SWAP, drawn)
    return outline


def centroid_offsets(drawn, caps):
    """Each matched group's centroid offset (x, y) in um, device A less device B, from the drawn gates.

    A gate belongs to a device by its own net and the nets of the strips beside it, so a finger
    drawn on the wrong net moves its device's centroid. Dummies and other gates are left out.
    """
    found = {}
    for spec, row in drawn:
        for index, (gate, box) in enumerate(zip(spec["gates"], row.gates)):
            nets = {spec["strips"][index], spec["strips"][index + 1]}
            found.setdefault(gate, []).append((nets, box))

    def centroid(boxes):
        area = sum(box.area() for box in boxes)
        return (sum(box.center().x * box.area() for box in boxes) / area,
                sum(box.center().y * box.area() for box in boxes) / area)

    offsets = {}
    for name, ((gate_a, net_a), (gate_b, net_b)) in GROUPS.items():
        a = [box for nets, box in found.get(gate_a, []) if net_a in nets]
        b = [box for nets, box in found.get(gate_b, []) if net_b in nets]
        (xa, ya), (xb, yb) = centroid(a), centroid(b)
        offsets[name] = (round(xa - xb, 4) + 0.0, round(ya - yb, 4) + 0.0)
    for name, (net_a, net_b) in CAP_GROUPS.items():
        (xa, ya), (xb, yb) = centroid(caps[net_a]), centroid(caps[net_b])
        offsets[name] = (round(xa - xb, 4) + 0.0, round(ya - yb, 4) + 0.0)
    return offsets


def pad(cell, x, y, top):
    """A met1 pad the router can reach, with a stack at its centre up to the metal top (met3 or met4)."""
    bar = rect(cell, "met1", x - common.COLUMN / 2, y - dev.BAR / 2, x + common.COLUMN / 2, y + dev.BAR / 2)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if top == "met4":
        rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(cell, "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    return bar


def draw_caps(cell, pad_y, pins):
    """The capacitors as two half units each, crossed in two lines so that each pair shares its centroid.

    Every unit gets a pad for each plate on a line below the array. A lower unit drops its bottom plate
    and its top plate straight down; an upper unit runs both down its column's outer gap.
    Returns the capm boxes of each top plate's net.
    """
    units = {}
    plate = CAP_HEIGHT + 2 * METAL3_ENCLOSES_CAPM
    lower = pad_y + PAD_DROP
    upper = lower + plate + CAP_ROW_GAP
    for side in (-1, 1):
        name = (lambda net: net) if side < 0 else (lambda net: SWAP.get(net, net))
        for index, (upper_nets, lower_nets) in enumerate(CAPS):
            centre = side * (CAP_PITCH / 2 + (len(CAPS) - 1 - index) * CAP_PITCH)
            for bottom, (top_net, bottom_net) in ((lower, lower_nets), (upper, upper_nets)):
                top_net, bottom_net = name(top_net), name(bottom_net)
                capm = db.DBox(centre - CAP_WIDTH / 2, bottom + METAL3_ENCLOSES_CAPM,
                               centre + CAP_WIDTH / 2, bottom + METAL3_ENCLOSES_CAPM + CAP_HEIGHT)
                cell.shapes(cell.layout().layer(*CAPM)).insert(capm)
                units.setdefault(top_net, []).append(capm)
                rect(cell, "met3", capm.left - METAL3_ENCLOSES_CAPM, bottom, capm.right + METAL3_ENCLOSES_CAPM,
                     bottom + plate)
                rect(cell, "met4", capm.left, capm.bottom, capm.right, capm.top)
                dev.cut_array(cell, "via3", capm.enlarged(-0.5, -0.5))
                edge = centre + side * (CAP_WIDTH / 2 + METAL3_ENCLOSES_CAPM)
                if bottom == lower:
                    x_bottom, x_top = centre + side * 2.8, centre - side * 2.3
                    rect(cell, "met3", x_bottom - 0.6, pad_y - 0.3, x_bottom + 0.6, bottom + 0.5)
                    rect(cell, "met4", x_top - 0.6, pad_y - 0.3, x_top + 0.6, capm.bottom + 1.0)
                else:
                    x_bottom, x_top = centre + side * 5.2, centre + side * 6.3
                    rect(cell, "met3", x_bottom - 0.3, pad_y - 0.3, x_bottom + 0.3, bottom + plate - 0.5)
                    rect(cell, "met3", edge, bottom + 0.5, x_bottom, bottom + plate - 0.5)
                    rect(cell, "met4", x_top - 0.3, pad_y - 0.3, x_top + 0.3, capm.top - 0.5)
                    rect(cell, "met4", centre + side * CAP_WIDTH / 2, capm.bottom + 0.5, x_top, capm.top - 0.5)
                pins.setdefault(bottom_net, []).append(pad(cell, x_bottom, pad_y, "met3"))
                pins.setdefault(top_net, []).append(pad(cell, x_top, pad_y, "met4"))
    return units


def build(layout):
    """The cell and its matched groups' centroid offsets."""
    cell = layout.create_cell("ota")
    pins, drawn = {}, []

    # device lines, bottom up, in regions of one well or substrate
    specs = lines()
    regions, tap_rows, y, previous = {}, [], 0.0, None
    for region, left, centre in specs:
        if previous is not None and region != previous:
            y += WELL_GAP if "pair" in (region, previous) else REGION_GAP - common.ROW_GAP
        if left and isinstance(left[0], tuple):
            specs_here = [spec for spec, x in left] + ([centre] if centre else [])
            outline = spread_line(cell, left, y - common.lowest(specs_here), pins, drawn, centre)
        else:
            outline = common.analog_line(cell, left, centre, y - common.lowest(left + [centre]), pins, swap=SWAP,
                                         drawn=drawn)
        # a tap line above every device line keeps each diffusion within 15 um of a tap (LU.2, LU.3)
        tap_y = snap(outline.top + TAP_ROW_GAP)
        tap_rows.append((region, tap_y))
        regions[region] = regions.get(region, db.DBox()) + outline + db.DBox(0, tap_y, 0, tap_y + TAP)
        y = tap_y + TAP + common.ROW_GAP
        previous = region

    # taps and wells, the pair's own well only as wide as the pair to keep tail light
    kinds = {"nmos": ("VSSA", "p"), "switches": ("VSSA", "p"), "pmos": ("VDDA", "n"), "pair": ("tail", "n")}
    widest = max(max(abs(box.left), abs(box.right)) for box in regions.values()) + TAP_GAP
    reaches = {region: widest for region in regions}
    reaches["pair"] = max(abs(regions["pair"].left), abs(regions["pair"].right)) + TAP_GAP
    rails = {"VSSA": [], "VDDA": [], "tail": []}
    for side in (-1, 1):
        for region, (net, kind) in kinds.items():
            box = regions[region]
            x = side * reaches[region] - (TAP if side < 0 else 0)
            tap = dev.tap(cell, kind, x, box.bottom, x + TAP, box.top, well=False)
            rails[net].append(tap)
            pins.setdefault(net, []).append(tap)
    for region, tap_y in tap_rows:
        net, kind = kinds[region]
        reach = reaches[region]
        row = dev.tap(cell, kind, -reach + TAP_GAP / 2, tap_y, reach - TAP_GAP / 2, tap_y + TAP, well=False)
        ends = [box for box in rails[net] if box.bottom <= row.bottom and row.top <= box.top]
        for end in ends:
            rect(cell, "met1", min(end.right, row.left), row.bottom, max(end.left, row.right), row.top)
        implant = "psdm" if kind == "p" else "nsdm"
        margin = dev.IMPLANT_ENCLOSES_DIFF
        rect(cell, implant, -reach, tap_y - margin, reach, tap_y + TAP + margin)
    for region in ("pmos", "pair"):
        box, reach = regions[region], reaches[region]
        rect(cell, "nwell", -reach - TAP - WELL_MARGIN, box.bottom - WELL_MARGIN, reach + TAP + WELL_MARGIN,
             box.top + WELL_MARGIN)
    common.join_rails(cell, pins, rails)

    # capacitors above the switches, reached through pads below them
    pad_y = snap(regions["switches"].top + PAD_GAP)
    caps = draw_caps(cell, pad_y, pins)

    # wiring, with the met3 trunks below the pads and the met4 spines below the capacitors
    bbox = cell.dbbox()
    top = pad_y - 1.0
    rows = [snap(bbox.bottom + 0.4 + k * common.TRUNK_PITCH)
            for k in range(int((top - bbox.bottom) / common.TRUNK_PITCH))]
    count = int(bbox.width() / 2 / SPINE_PITCH)
    columns = [snap(k * SPINE_PITCH) for k in range(-count, count + 1)]
    bridges = [snap(bbox.bottom - 0.8 - k * common.TRUNK_PITCH) for k in range(2 * len(PAIRS) + 4)]
    bridges += [y for y in rows if y > regions["switches"].top + 0.8]
    height = db.DBox(bbox.left, min(bridges) - 1, bbox.right, top + 0.4)
    router = common.Router(cell, rows, bridges, columns, height, [(n, b) for n in pins for b in pins[n]],
                           sensitive=ANALOG)
    trunks = {}
    for net, partner in PAIRS:
        trunks[net], trunks[partner] = router.route(net, pins[net], partner=partner, partner_bars=pins[partner])
    # Clocks and bias keep clear of the analog nets where they can. PH1, vcp and VCM find no route
    # that way, and the search takes seconds, so they are routed at plain spacing from the start.
    for net in CLOCKS + BIAS:
        trunks[net] = None
        if net not in CROWDED:
            try:
                trunks[net] = router.route(net, pins[net], symmetric=True, clearance=common.CLEARANCE)
            except RuntimeError:
                pass
        if trunks[net] is None:
            trunks[net] = router.route(net, pins[net], symmetric=True)
    for net in ("tail", "ntail"):
        trunks[net] = router.route(net, pins[net], symmetric=True)
    for net in ("VSSA", "VDDA"):
        trunks[net] = router.route(net, pins[net], symmetric=True, group_gap=0)
    router.finish()

    # ports
    for net in PORTS:
        dev.label(cell, "met3", trunks[net], net)

    return cell, centroid_offsets(drawn, caps)


def draw(layout):
    cell, offsets = build(layout)
    for name, (x, y) in offsets.items():
        print(f"ota: {name} centroid offset x {x:+.3f}, y {y:+.3f} um")
    return cell
