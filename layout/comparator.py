"""StrongARM comparator of the quantizer, with its output latch and ready flag."""

import klayout.db as db

import devices as dev
from devices import snap

# sizes (cells/comparator.spice), fingers a device
TAIL_W, TAIL_L, TAIL_FINGERS = 0.42, 2.0, 1
PAIR_W, PAIR_L, PAIR_FINGERS = 8.0, 0.5, 4
LATCH_N_W, LATCH_N_L, LATCH_N_FINGERS = 2.0, 0.3, 4
LATCH_P_W, LATCH_P_L, LATCH_P_FINGERS = 2.0, 0.3, 4
RESET_W, RESET_L = 1.0, 0.15
LOGIC_L = 0.15
INVERTER_P_W, INVERTER_N_W = 0.42, 0.84
NOR_P_W, NOR_N_W = 0.84, 0.42
DRIVER_P_W, DRIVER_N_W = 1.68, 0.84

NFET, PFET = "nfet_01v8", "pfet_01v8"
PORTS = ["VDDA", "VSSA", "VDDD", "VSSD", "INP", "INN", "CLK", "DATA", "READY"]

# the analog half on the right is the mirror image of the left, with these names exchanged
SWAP = {"dp": "dn", "dn": "dp", "outp": "outn", "outn": "outp", "INP": "INN", "INN": "INP", "seta": "setb", "setb": "seta"}
PAIRS = [("INP", "INN"), ("dp", "dn"), ("outn", "outp")]
SYMMETRIC = ["tail", "CLK", "VSSA", "VDDA"]

# placement
AXIS_GAP = 0.8
ISLAND_GAP = 0.8
BAR_REACH = 0.2
ROW_GAP = 0.6
WELL_GAP = 3.6
LOGIC_GAP = 1.5
LOGIC_COLUMN = 2.0
TAP = 0.5
TAP_GAP = 1.2

# wiring
TRUNK_PITCH = 0.7
GROUP_GAP = 3.0
COLUMN = 0.37
SPINE = 0.4
SPACE = {"met2": 0.14, "met3": 0.3, "met4": 0.3}
SENSITIVE = {"INP", "INN", "dp", "dn", "outp", "outn"}
CLEARANCE = 0.4


def island(model, w, l, strips, gates, sides, levels):
    return dict(model=model, w=w, l=l, strips=strips, gates=gates, sides=sides, levels=levels)


def swapped(net, swap=None):
    swap = SWAP if swap is None else swap
    return swap.get(net, net) if net is not None else None


def mirrored(spec, swap=None):
    """The island drawn right to left with the names of the two halves exchanged."""
    sides = {}
    for key, side in spec["sides"].items():
        sides[(key[0], swapped(key[1], swap)) if isinstance(key, tuple) else swapped(key, swap)] = side
    return dict(spec, strips=[swapped(n, swap) for n in reversed(spec["strips"])],
                gates=[swapped(n, swap) for n in reversed(spec["gates"])], sides=sides,
                levels=[swapped(n, swap) for n in spec["levels"]])


def analog_lines():
    """Each line as (left half from the outside in, island on the axis); the right half mirrors the left."""
    pair = PAIR_W / PAIR_FINGERS
    latch_n = LATCH_N_W / LATCH_N_FINGERS
    latch_p = LATCH_P_W / LATCH_P_FINGERS
    dummy_n = island(NFET, latch_n, LATCH_N_L, ["VSSA", "VSSA"], ["VSSA"],
                     {"VSSA": "bottom"}, ["VSSA"])
    dummy_p = island(PFET, latch_p, LATCH_P_L, ["VDDA", "VDDA"], ["VDDA"],
                     {"VDDA": "top"}, ["VDDA"])
    return [
        # tail, on the axis
        ([], island(NFET, TAIL_W / TAIL_FINGERS, TAIL_L, [("tail", "VSSA")[i % 2] for i in range(TAIL_FINGERS + 1)],
                    ["CLK"] * TAIL_FINGERS, {"tail": "top", "VSSA": "bottom", "CLK": "bottom"}, ["tail", "VSSA", "CLK"])),
        # input pair, ABBA here and BAAB in the mirror, dummies shorted to the drain beside them
        ([island(NFET, pair, PAIR_L, ["dp", "dp", "tail", "dn", "tail", "dp", "dp"], ["dp", "INP", "INN", "INN", "INP", "dp"],
                 {"dp": "top", "dn": "top", "tail": "bottom", "INP": "top", "INN": "bottom", ("gate", "dp"): "bottom"},
                 ["dp", "dn", "tail", "INP", "INN"])], None),
        # nmos latch, ABBA here and BAAB in the mirror
        ([dummy_n,
          island(NFET, latch_n, LATCH_N_L, ["dp", "outn"], ["outp"], {"dp": "bottom", "outn": "top", "outp": "top"},
                 ["dp", "outn", "outp"]),
          island(NFET, latch_n, LATCH_N_L, ["outp", "dn", "outp"], ["outn", "outn"],
                 {"dn": "bottom", "outp": "top", "outn": "top"}, ["dn", "outp", "outn"]),
          island(NFET, latch_n, LATCH_N_L, ["outn", "dp"], ["outp"], {"dp": "bottom", "outn": "top", "outp": "top"},
                 ["dp", "outn", "outp"])], None),
        # pmos latch, ABBA on shared sources
        ([dummy_p,
          island(PFET, latch_p, LATCH_P_L, ["outn", "VDDA", "outp", "VDDA", "outn"], ["outp", "outn", "outn", "outp"],
                 {"VDDA": "bottom", "outn": "top", "outp": "top", ("gate", "outp"): "top", ("gate", "outn"): "bottom"},
                 ["outn", "outp", "VDDA"])], None),
        # reset switches
        ([island(PFET, RESET_W, RESET_L, ["dp", "VDDA", "outn"], ["CLK", "CLK"],
                 {"dp": "bottom", "outn": "bottom", "VDDA": "top", "CLK": "top"}, ["dp", "outn", "VDDA", "CLK"])], None),
    ]


def logic_lines():
    """Pmos line, then nmos line; each as (left from the axis out, right from the axis out)."""
    def single(model, w, out, gate, rail, gate_side="top"):
        return island(model, w, LOGIC_L, [out, rail], [gate], {out: "top", rail: "bottom", gate: gate_side}, [out, rail, gate])

    def nor_n(out, first, second):
        return island(NFET, NOR_N_W, LOGIC_L, [out, "VSSD", out], [first, second],
                      {out: "top", "VSSD": "bottom", first: "top", second: "bottom"}, [out, "VSSD", first, second])

    def nor_p(out, first, second):
        return island(PFET, NOR_P_W, LOGIC_L, ["VDDD", None, out], [first, second],
                      {out: "top", "VDDD": "bottom", first: "top", second: "bottom"}, [out, "VDDD", first, second])

    # the latch outputs reach their inverters from below, clear of the other logic
    inverter_p = single(PFET, INVERTER_P_W, "seta", "outn", "VDDD", "bottom")
    inverter_n = single(NFET, INVERTER_N_W, "seta", "outn", "VSSD", "bottom")
    pmos = ([inverter_p, single(PFET, DRIVER_P_W, "DATA", "qb", "VDDD"), nor_p("q", "setb", "qb")],
            [mirrored(inverter_p), nor_p("qb", "seta", "q"), nor_p("ready_n", "seta", "setb"),
             single(PFET, DRIVER_P_W, "READY", "ready_n", "VDDD")])
    nmos = ([inverter_n, single(NFET, DRIVER_N_W, "DATA", "qb", "VSSD"), nor_n("q", "setb", "qb")],
            [mirrored(inverter_n), nor_n("qb", "seta", "q"), nor_n("ready_n", "seta", "setb"),
             single(NFET, DRIVER_N_W, "READY", "ready_n", "VSSD")])
    return [pmos, nmos]


def extent(spec):
    """Outline of an island drawn with its diffusion from the origin, and the width of that diffusion."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    cell = scratch.create_cell("scratch")
    row = dev.finger_row(cell, spec["model"], 0, 0, spec["w"], spec["l"], spec["strips"], spec["gates"], spec["sides"],
                         levels=spec["levels"], well=False)
    return cell.dbbox(), row.diffusion.width()


def place(cell, spec, x, y, pins, span):
    """An island with its diffusion's lower left corner at (x, y), bars stretched over span."""
    row = dev.finger_row(cell, spec["model"], x, y, spec["w"], spec["l"], spec["strips"], spec["gates"], spec["sides"],
                         levels=spec["levels"], well=False, span=span)
    for net, bars in row.pins.items():
        pins.setdefault(net, []).extend(bars)
    return row


def place_centre(cell, spec, y, pins, drawn):
    """An island centred on the axis; returns its outline."""
    box, width = extent(spec)
    span = (box.left - width / 2 - BAR_REACH, box.right - width / 2 + BAR_REACH)
    drawn.append((spec, place(cell, spec, -width / 2, y, pins, span)))
    return box.moved(-width / 2, y)


def place_mirrored(cell, spec, origin, y, pins, swap, drawn):
    """An island at origin on the left and its mirror image on the right; returns the outline of both."""
    box, width = extent(spec)
    span = (origin + box.left - BAR_REACH, origin + box.right + BAR_REACH)
    drawn.append((spec, place(cell, spec, origin, y, pins, span)))
    image = mirrored(spec, swap)
    drawn.append((image, place(cell, image, -(origin + width), y, pins, (-span[1], -span[0]))))
    return box.moved(origin, y) + db.DBox(-(origin + box.right), y + box.bottom, -(origin + box.left), y + box.top)


def analog_line(cell, left, centre, y, pins, swap=None, drawn=None):
    """One line, mirror symmetric about x = 0, with the diffusions' bottoms at y; returns the outline.
    drawn, if given, collects each island as drawn with its row."""
    drawn = [] if drawn is None else drawn
    outline = db.DBox()
    edge = -AXIS_GAP / 2
    if centre:
        outline += place_centre(cell, centre, y, pins, drawn)
        box, width = extent(centre)
        edge = box.left - width / 2 - ISLAND_GAP
    for spec in reversed(left):
        box, width = extent(spec)
        origin = edge - box.right
        outline += place_mirrored(cell, spec, origin, y, pins, swap, drawn)
        edge = origin + box.left - ISLAND_GAP
    return outline


def logic_line(cell, left, right, y, pins):
    """Islands centred in equal columns out from the axis; the first on each side mirror each other."""
    outline = db.DBox()
    for side, islands in ((-1, left), (1, right)):
        for index, spec in enumerate(islands):
            box, width = extent(spec)
            near = AXIS_GAP / 2 + index * (LOGIC_COLUMN + ISLAND_GAP)
            low, high = (near, near + LOGIC_COLUMN) if side > 0 else (-near - LOGIC_COLUMN, -near)
            origin = (low + high) / 2 - (box.left + box.right) / 2
            if side < 0 and index == 0:
                first = origin
            if side > 0 and index == 0:
                origin = -(first + width)
            place(cell, spec, origin, y, pins, (low - BAR_REACH, high + BAR_REACH))
            outline += box.moved(origin, y)
            outline += db.DBox(low - BAR_REACH, y + box.bottom, high + BAR_REACH, y + box.top)
    return outline


def lowest(specs):
    return min(extent(spec)[0].bottom for spec in specs if spec)


def mirror_box(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def join_rails(cell, pins, taps):
    """Run each net's bars straight into a tap of that net (taps maps a net to its tap boxes) where met1
    is clear; a bar so joined leaves the net's pins."""
    layout = cell.layout()
    met1 = db.Region(cell.begin_shapes_rec(dev.layer(layout, "met1")))
    for net, rails in taps.items():
        for bar in [b for b in pins[net] if b not in rails]:
            joined = False
            for tap in rails:
                centred = abs(bar.center().x) < 1e-6
                if not (tap.bottom <= bar.bottom and bar.top <= tap.top and
                        (centred or (tap.center().x < 0) == (bar.center().x < 0))):
                    continue
                path = db.DBox(min(tap.right, bar.right), bar.bottom, max(tap.left, bar.left), bar.top)
                clear = db.Region(path.enlarged(0.14, 0.14).to_itype(layout.dbu))
                others = [shape for shape in met1.interacting(clear).each()
                          if not shape.to_dtype(layout.dbu).bbox().inside(bar.enlarged(0.2, 0.01))
                          and not shape.to_dtype(layout.dbu).bbox().inside(tap.enlarged(0.01, 0.01))]
                if not others:
                    dev.rect(cell, "met1", path.left, path.bottom, path.right, path.top)
                    joined = True
            if joined:
                pins[net].remove(bar)


class Router:
    """met2 columns from the met1 pins to met3 trunks, one a group of pins, and met4 spines joining the groups.

    A pair of nets is wired as mirror images of each other, half by half, and the two halves of each are
    joined by a met3 bridge across the axis. The bridges of a pair can't mirror each other, so they run
    on rows of their own below or above the core, where they pass nothing else. A net of both halves is wired as
    its own mirror image.
    """

    def __init__(self, cell, rows, bridge_rows, spine_columns, height, bars, sensitive=SENSITIVE):
        self.cell = cell
        self.sensitive = sensitive
        self.all_rows = rows
        self.bridge_rows = bridge_rows
        self.spine_columns = spine_columns
        self.height = height
        self.bars = bars
        self.taken = []
        self.bridges = []
        self.net, self.rows, self.cover, self.clearance = None, rows, 0, 0

    def free(self, item, others):
        layer, net, box = item[:3]
        grown = box.enlarged(SPACE[layer], SPACE[layer])
        wide = box.enlarged(self.clearance, self.clearance)
        for other_layer, other_net, other, *_ in others:
            if self.clearance and other_layer == layer and other_net in self.sensitive and wide.overlaps(other):
                return False
            if other_layer != layer or not grown.overlaps(other):
                continue
            if other_net != net:
                return False
            # pieces of one net may only join on a common line
            aligned = (abs(box.left - other.left) < 1e-6 and abs(box.right - other.right) < 1e-6) or \
                      (abs(box.bottom - other.bottom) < 1e-6 and abs(box.top - other.top) < 1e-6)
            if not (aligned and box.overlaps(other)) and not box.inside(other) and not other.inside(box):
                return False
        return True

    def fits(self, items, plan=()):
        return all(self.free(item, self.taken + list(plan) + items[:i]) for i, item in enumerate(items))

    def spine(self, net, x):
        return ("met4", net, db.DBox(x - SPINE / 2, self.height.bottom, x + SPINE / 2, self.height.top))

    @staticmethod
    def groups(bars, gap):
        found = [[]]
        for bar in sorted(bars, key=lambda b: b.center().y):
            if found[-1] and bar.center().y - found[-1][-1].center().y > gap:
                found.append([])
            found[-1].append(bar)
        return found

    def route(self, net, bars, partner=None, symmetric=False, partner_bars=None, group_gap=GROUP_GAP, rows=None,
              cover=0, clearance=0):
        """Wire a net (and its partner as its mirror image) with trunks on the given rows; returns its first trunk."""
        self.net = net
        self.rows = rows or self.all_rows
        self.cover = cover
        self.clearance = clearance
        if partner:
            expected = sorted((round(b.left, 3), round(b.bottom, 3)) for b in map(mirror_box, bars))
            found = sorted((round(b.left, 3), round(b.bottom, 3)) for b in partner_bars)
            if expected != found:
                raise RuntimeError(f"{partner} is not the mirror image of {net}")
            halves = [[b for b in bars if b.center().x < 0], [b for b in bars if b.center().x > 0]]
            spines, trunks = [], []
            for side, half in zip((-1, 1), halves):
                if half:
                    x, first = self.route_half(net, partner, half, side, group_gap)
                    spines.append(x)
                    trunks.append(first)
            if len(spines) == 2:
                self.bridges.append((net, partner, *spines))
            return trunks[0], mirror_box(trunks[0])
        if symmetric:
            bars = [b for b in bars if b.center().x <= 1e-6]
            candidates = [0.0] + [x for x in self.spine_columns if x <= -SPINE / 2 - 0.15]
        else:
            candidates = self.spine_columns
        groups = self.groups(bars, group_gap)
        if len(groups) == 1:
            found = self.plan_group(net, None, symmetric, groups[0], None, [])
            if found:
                self.build(found[0])
                return found[1]
            raise RuntimeError(f"no route for {net}")
        middle = sum(b.center().x for b in bars) / len(bars)
        for x in sorted(candidates, key=lambda c: abs(c - middle)):
            plan = [self.spine(net, x)] + ([self.spine(net, -x)] if symmetric and x else [])
            if not self.fits(plan):
                continue
            trunks = []
            for group in groups:
                found = self.plan_group(net, None, symmetric, group, x, plan)
                if found is None:
                    break
                plan += found[0]
                trunks.append(found[1])
            else:
                self.build(plan)
                return trunks[0]
        raise RuntimeError(f"no route for {net}")

    def route_half(self, net, partner, bars, side, group_gap):
        """The pins of one half on a spine on that side, mirrored for the partner; returns the spine and a trunk."""
        candidates = [x for x in self.spine_columns if side * x >= 0.35]
        for x in sorted(candidates, key=abs):
            plan = [self.spine(net, x), self.spine(partner, -x)]
            if not self.fits(plan):
                continue
            trunks = []
            for group in self.groups(bars, group_gap):
                found = self.plan_group(net, partner, False, group, x, plan)
                if found is None:
                    break
                plan += found[0]
                trunks.append(found[1])
            else:
                self.build(plan)
                return x, trunks[0]
        raise RuntimeError(f"no route for half {side} of {net}")

    def bridge(self, net, partner, left, right):
        """Join the spines of both halves across the axis, the partner one row away, over as little as we can."""
        ys = [box.center().y for layer, owner, box, *_ in self.taken if layer == "met3" and owner == net]
        centre = sum(ys) / len(ys)
        below = [(n, b.enlarged(0.2, 0.2)) for n, b in self.bars] + \
                [(n, b.enlarged(0.2, 0.2)) for layer, n, b, *_ in self.taken if layer == "met2"] + \
                [(n, b.enlarged(0.0, 0.5)) for layer, n, b, *_ in self.taken if layer == "met3"]
        options = []
        for y in self.rows:
            for y_partner in (y + TRUNK_PITCH, y - TRUNK_PITCH):
                items = [("met3", net, db.DBox(left - 0.35, y - COLUMN / 2, right + 0.35, y + COLUMN / 2)),
                         ("met3", partner, db.DBox(-right - 0.35, y_partner - COLUMN / 2, -left + 0.35, y_partner + COLUMN / 2))]
                if self.fits(items):
                    crossed = sum((item[2] & box).area() for item in items for n, box in below
                                  if n not in (net, partner) and item[2].overlaps(box))
                    options.append((crossed, abs(y - centre), items))
        if not options:
            raise RuntimeError(f"no bridge for {net}")
        self.build(min(options, key=lambda o: o[:2])[2])

    def plan_group(self, net, partner, symmetric, bars, spine, earlier):
        centre = sum(b.center().y for b in bars) / len(bars)
        for y in sorted(self.rows, key=lambda t: abs(t - centre)):
            plan = list(earlier)
            xs = []
            for bar in sorted(bars, key=lambda b: b.width()):
                chosen = self.column(net, partner, symmetric, bar, y, plan)
                if chosen is None:
                    break
                xs.append(chosen[0])
                plan += chosen[1]
            else:
                if spine is not None:
                    xs.append(spine)
                if symmetric:
                    reach = max(abs(x) for x in xs) + 0.35
                    left, right = -reach, reach
                else:
                    left, right = min(xs) - COLUMN / 2, max(xs) + COLUMN / 2
                    if self.cover and not partner and left < self.cover and right > -self.cover:
                        left, right = min(left, -self.cover), max(right, self.cover)
                    if right - left < 0.7:
                        if partner and right < 0:
                            left = right - 0.7
                        else:
                            right = left + 0.7
                trunk = ("met3", net, db.DBox(left, y - COLUMN / 2, right, y + COLUMN / 2))
                trunks = [trunk] + ([("met3", partner, mirror_box(trunk[2]))] if partner else [])
                if self.fits(trunks, plan):
                    return plan[len(earlier):] + trunks, trunk[2]
        return None

    def column(self, net, partner, symmetric, bar, y, plan):
        low, high = bar.left + COLUMN / 2, bar.right - COLUMN / 2
        centre = snap(bar.center().x)
        candidates = [centre] if high <= low else sorted(
            {snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)} | {centre},
            key=lambda c: abs(c - centre))
        here = bar.center().y
        for x in candidates:
            box = db.DBox(x - COLUMN / 2, min(y, here) - COLUMN / 2, x + COLUMN / 2, max(y, here) + COLUMN / 2)
            items = [("met2", net, box, (x, here, y))]
            if partner:
                items.append(("met2", partner, mirror_box(box), (-x, here, y)))
            elif symmetric and abs(x) > 1e-6:
                items.append(("met2", net, mirror_box(box), (-x, here, y)))
            if self.fits(items, plan):
                return x, items, bar
        return None

    def build(self, plan):
        cell = self.cell
        self.taken += plan
        for layer, owner, box, *ends in plan:
            if layer == "met4":
                continue
            dev.rect(cell, layer, box.left, box.bottom, box.right, box.top)
            if layer != "met2":
                continue
            # via to the bar at one end and to the trunk at the other
            x, bar, trunk = ends[0]
            dev.rect(cell, "via", x - 0.075, bar - 0.075, x + 0.075, bar + 0.075)
            dev.rect(cell, "met1", x - 0.16, bar - dev.BAR / 2, x + 0.16, bar + dev.BAR / 2)
            dev.rect(cell, "via2", x - 0.1, trunk - 0.1, x + 0.1, trunk + 0.1)

    def finish(self):
        """Bridge the pairs once all else is wired, then draw each spine from its lowest to its highest trunk."""
        self.clearance, self.cover, self.rows = 0, 0, self.bridge_rows
        for bridge in self.bridges:
            self.bridge(*bridge)
        for layer, owner, box, *_ in self.taken:
            if layer != "met4":
                continue
            x = box.center().x
            ys = [t.center().y for l, n, t, *_ in self.taken
                  if l == "met3" and n == owner and t.left < x < t.right]
            if not ys:
                continue
            low, high = min(ys) - SPINE / 2, max(ys) + SPINE / 2
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            dev.rect(self.cell, "met4", box.left, low, box.right, high)
            for y in ys:
                dev.rect(self.cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
                dev.rect(self.cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw(layout):
    cell = layout.create_cell("comparator")
    pins = {}

    # analog core, mirror symmetric about x = 0
    outlines, y = [], 0.0
    for left, centre in analog_lines():
        low = lowest(left + [centre])
        outline = analog_line(cell, left, centre, y - low, pins)
        outlines.append(outline)
        y = outline.top + ROW_GAP
    nmos = outlines[0] + outlines[1] + outlines[2]
    pmos = outlines[3] + outlines[4]
    reach = max(abs(o.left) for o in outlines) + TAP_GAP
    for side in (-1, 1):
        x = side * reach - (TAP if side < 0 else 0)
        pins.setdefault("VSSA", []).append(dev.tap(cell, "p", x, nmos.bottom, x + TAP, nmos.top))
        pins.setdefault("VDDA", []).append(dev.tap(cell, "n", x, pmos.bottom, x + TAP, pmos.top, well=False))
    dev.rect(cell, "nwell", -reach - TAP - 0.3, pmos.bottom - 0.4, reach + TAP + 0.3, pmos.top + 0.3)

    # output logic above, on its own substrate
    (p_left, p_right), (n_left, n_right) = logic_lines()
    y = pmos.top + WELL_GAP
    logic_p = logic_line(cell, p_left, p_right, y - lowest(p_left + p_right), pins)
    y = logic_p.top + LOGIC_GAP
    logic_n = logic_line(cell, n_left, n_right, y - lowest(n_left + n_right), pins)
    reach = max(abs(logic_p.left), abs(logic_p.right), abs(logic_n.left), abs(logic_n.right)) + 0.5
    for side in (-1, 1):
        x = side * reach - (TAP if side < 0 else 0)
        pins.setdefault("VDDD", []).append(dev.tap(cell, "n", x, logic_p.bottom, x + TAP, logic_p.top, well=False))
        pins.setdefault("VSSD", []).append(dev.tap(cell, "p", x, logic_n.bottom, x + TAP, logic_n.top))
    dev.rect(cell, "nwell", -reach - TAP - 0.3, logic_p.bottom - 0.4, reach + TAP + 0.3, logic_p.top + 0.3)

    # VSSD taps the substrate only inside the cut, which Magic extracts as a node apart from VSSA
    cut_bottom = (logic_p.top + 0.3 + logic_n.bottom) / 2
    dev.rect(cell, "subcut", -reach - TAP - 0.6, cut_bottom, reach + TAP + 0.6, logic_n.top + 0.6)

    # supply bars run straight into the taps beside them where met1 is clear
    join_rails(cell, pins, {net: [b for b in pins[net] if b.height() > 2] for net in ("VSSA", "VDDA", "VDDD", "VSSD")})

    # wiring
    bbox = cell.dbbox()
    rows = [snap(bbox.bottom + 0.4 + k * TRUNK_PITCH) for k in range(int(bbox.height() / TRUNK_PITCH))]
    columns = [snap(bbox.left + k * 0.1) for k in range(int(bbox.width() / 0.1) + 1)] + [0.0]
    bridges = [snap(bbox.bottom - 0.8 - k * TRUNK_PITCH) for k in range(2 * len(PAIRS) + 2)]
    bridges += [y for y in rows if pmos.top + 0.8 < y < logic_p.bottom - 0.8]
    reach = db.DBox(bbox.left, min(bridges) - 1, bbox.right, bbox.top + 1)
    router = Router(cell, rows, bridges, columns, reach, [(n, b) for n in pins for b in pins[n]])

    # the trunks of the core stay below the logic, and those of the logic within it
    core_rows = [y for y in rows if y < logic_p.bottom - 0.3]
    logic_rows = [y for y in rows if y > logic_p.bottom + 0.3]
    # a logic trunk that reaches the inverters of the latch outputs spans both, to load the two alike
    centre = AXIS_GAP / 2 + LOGIC_COLUMN + BAR_REACH
    trunks = {}
    for net, partner in PAIRS:
        trunks[net], trunks[partner] = router.route(net, pins[net], partner=partner, partner_bars=pins[partner],
                                                    rows=core_rows)
    for net in SYMMETRIC[:2]:
        trunks[net] = router.route(net, pins[net], symmetric=True, rows=core_rows)
    done = {n for pair in PAIRS for n in pair} | set(SYMMETRIC)
    for net in sorted(set(pins) - done - {"VDDD", "VSSD"}, key=lambda n: (-len(pins[n]), n)):
        if len(pins[net]) > 1 or net in PORTS:
            trunks[net] = router.route(net, pins[net], rows=logic_rows, cover=centre, clearance=CLEARANCE)
    # a trunk next to every supply bar, since the core's columns leave little room for long ones
    for net in SYMMETRIC[2:]:
        trunks[net] = router.route(net, pins[net], symmetric=True, group_gap=0, rows=core_rows)
    for net in ("VDDD", "VSSD"):
        trunks[net] = router.route(net, pins[net], group_gap=0, rows=logic_rows, cover=centre, clearance=CLEARANCE)

    router.finish()

    # ports
    for net in PORTS:
        dev.label(cell, "met3", trunks[net], net)
    return cell
