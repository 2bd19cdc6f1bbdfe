# Arasnap column-pair unit, drawn on the pitch of two bitcell columns
from draw import CONT, GATPOLY, METAL, NWELL, Sheet, flatten, mos, read_cells, setup, tap, write

# nm, the unit's lower left corner at the origin
WIDTH = 10480
CENTRE = WIDTH // 2
EDGE = 320              # devices keep this far from the sides, so neighbours keep their spacing
PITCH = 440
TRACK = 220
RISER = 200
STRAP = 200
GAP = 300               # between two PCells in a row
WELL_OVER = 310
GATE_Y = -380           # gate contacts below the Activ
FIRST_GATE = -760
FIRST_SD = 320
ROW_GAP = 520           # from the last S/D track of a row to the first gate track of the next

# bitlines where the bitcell column puts them, 2.1 um either side of each column's axis
BITLINES = {"BL0": 520, "BLB0": 4720, "BL1": 5760, "BLB1": 9960}

# nets that cross the whole unit, so that abutting units join them
ACROSS = ("VDD", "VSS", "PCH_N", "SEL0", "SEL1", "WEN", "SAE", "RST_N")
RAIL = {"nmos": "VSS", "pmos": "VDD"}


class Unit:
    def __init__(self, layout, cells, name):
        self.layout = layout
        self.cells = cells
        self.sheet = Sheet(layout, name)
        self.devices = flatten(cells, name)
        self.drawn = {}
        self.tracks = {}
        self.straps = {}
        self.pcells = {}
        self.risers = []

    # devices

    def pcell(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.pcells:
            self.pcells[key] = mos(self.layout, kind, w, l, fingers)
        return self.pcells[key]

    def chain(self, tokens, fingers):
        """One PCell of shared diffusion; a token names an instance, "~" puts its source on the left."""
        specs = [self.devices[token.lstrip("~")] for token in tokens]
        kinds = {spec["type"] for spec in specs}
        widths = {spec["w"] // fingers.get(token.lstrip("~"), 1) for spec, token in zip(specs, tokens)}
        lengths = {spec["l"] for spec in specs}
        if len(kinds) != 1 or len(widths) != 1 or len(lengths) != 1:
            raise ValueError(f"{tokens}: fingers differ in type, width or length")
        kind = kinds.pop()
        strips, gates = [], []
        for spec, token in zip(specs, tokens):
            left, right = (spec["s"], spec["d"]) if token.startswith("~") else (spec["d"], spec["s"])
            if strips and strips[-1] != left:
                raise ValueError(f"{tokens}: {token} starts on {left}, its neighbour ends on {strips[-1]}")
            strips += [left, right] if not strips else [right]
            gates.append(spec["g"])
            if spec["b"] != RAIL[kind]:
                raise ValueError(f"{token}: bulk {spec['b']}")
            name = token.lstrip("~")
            self.drawn[name] = self.drawn.get(name, 0) + 1
        # a node between two fingers that nothing else touches needs no wire
        names = {token.lstrip("~") for token in tokens}
        ports = self.cells[self.sheet.cell.name]["ports"]
        for index, net in enumerate(strips[1:-1], 1):
            users = {name for name, other in self.devices.items() if net in (other["d"], other["g"], other["s"])}
            if users <= names and net not in ports and net not in strips[:index] + strips[index + 1:]:
                strips[index] = None
        return {"cell": self.pcell(kind, widths.pop(), lengths.pop(), len(tokens)), "strips": strips,
                "gates": gates, "kind": kind}

    def dummy(self, kind, w, l):
        rail = RAIL[kind]
        return {"cell": self.pcell(kind, w, l, 1), "strips": [rail, rail], "gates": [None], "kind": kind}

    def tie(self, kind):
        return {"cell": tap(self.layout, kind), "strips": [], "gates": [], "kind": kind,
                "net": "VSS" if kind == "ptap1" else "VDD"}

    # rows

    def row(self, y, placed, sd, gate, well=None, flip=False):
        """Draws a row of PCells, each (x, item) with its Activ's left edge at x.

        The Activ's edge toward the gates lies at y; the gates are contacted below the row
        and the S/D band lies above it, or the other way round when flip is set. sd and
        gate list the track levels, nearest first; a level holds the nets that share its
        height.
        """
        sign = -1 if flip else 1
        height = max(item["cell"].activ.height() for _, item in placed)
        sd_y = {net: y + sign * (height + FIRST_SD + index * PITCH)
                for index, level in enumerate(sd) for net in level}
        gate_y = {net: y + sign * (FIRST_GATE - index * PITCH) for index, level in enumerate(gate) for net in level}
        sheet = self.sheet
        for levels in (sd_y, gate_y):
            for net, level in levels.items():
                if net in ACROSS:
                    self.tracks.setdefault((net, level), [])
        for x, item in placed:
            cell = item["cell"]
            origin = x - cell.activ.left

            def at(local):
                return y + sign * (local - cell.activ.bottom)

            sheet.place(cell.cell, origin, y - sign * cell.activ.bottom, flip=flip)
            if "net" in item:
                cx, cy = origin + cell.activ.center().x, at(cell.activ.center().y)
                sheet.box(METAL[1], cx - 145, cy - 160, cx + 145, cy + 160)
                self.riser(item["net"], cx, cy, sd_y)
                continue

            # source and drain up to their tracks
            for strip, net in zip(cell.strips, item["strips"]):
                if net is None:
                    continue
                sx, pad = origin + strip.center().x, at(strip.top - 145)
                sheet.box(METAL[1], sx - 105, pad - sign * 145, sx + 105, pad + sign * 295)
                self.riser(net, sx, pad, sd_y)

            # gates down to theirs, a dummy's gate to its own strip
            for gate, net in zip(cell.gates, item["gates"]):
                gx, gy = origin + gate.center().x, y + sign * GATE_Y
                half = max(150, gate.width() // 2)
                sheet.box(GATPOLY, origin + gate.left, gy, origin + gate.right, at(gate.bottom))
                sheet.box(GATPOLY, gx - half, gy - 150, gx + half, gy + 150)
                sheet.square(CONT, gx, gy, 160)
                sheet.box(METAL[1], gx - 140, gy - 165, gx + 140, gy + 165)
                if net is None:
                    strip = origin + cell.strips[0].center().x
                    sheet.box(METAL[1], strip - 80, gy - 165, gx, gy + 165)
                    sheet.box(METAL[1], strip - 80, gy, strip + 80, y + sign * 150)
                    continue
                self.riser(net, gx, gy, gate_y)

        if well:
            sheet.box(NWELL, well[0], y - sign * WELL_OVER, well[1], y + sign * (height + WELL_OVER))
        ys = list(sd_y.values()) + list(gate_y.values())
        return min(ys) - TRACK // 2, max(ys) + TRACK // 2

    def riser(self, net, x, y, levels):
        if net not in levels:
            raise ValueError(f"no track for {net} at y = {y}")
        track = levels[net]
        self.sheet.via(1, x, y)
        low, high = min(y, track) - 145, max(y, track) + 145
        if high - low < 720:
            low, high = (low, low + 720) if track >= y else (high - 720, high)
        self.sheet.box(METAL[2], x - RISER // 2, low, x + RISER // 2, high)
        self.risers.append((net, x - RISER // 2, x + RISER // 2, low, high))

        # a riser of the same net close by shares its via
        xs = self.tracks.setdefault((net, track), [])
        near = [other for other in xs if abs(other - x) < 410]
        if near:
            self.sheet.box(METAL[2], min(x, near[0]) - RISER // 2, track - 145, max(x, near[0]) + RISER // 2,
                           track + 145)
            return
        self.sheet.via(2, x, track)
        xs.append(x)

    # wiring

    def strap(self, net, x, low=None, high=None):
        """A Metal4 strap at x joining the net's tracks between low and high."""
        ys = [y for other, y in self.tracks if other == net and (low is None or y >= low)
              and (high is None or y <= high)]
        if len(ys) < 1:
            raise ValueError(f"strap for {net}: no tracks")
        for y in ys:
            self.sheet.via(3, x, y)
            self.tracks[net, y].append(x)
        self.straps.setdefault(net, []).append((x, min(ys) - 145, max(ys) + 145))
        return min(ys), max(ys)

    def level(self, net, index):
        """Height of the net's index-th track from the bottom."""
        return sorted(y for other, y in self.tracks if other == net)[index]

    def line(self, net, x, y0, y1):
        """A Metal4 line that is not a strap, such as a bitline or a port run to an edge."""
        self.straps.setdefault(net, []).append((x, min(y0, y1), max(y0, y1)))

    def finish(self):
        """Metal3 tracks from end to end of what they join, Metal4 straps, and the spacing checks."""
        spans = {}
        for (net, y), xs in self.tracks.items():
            if net in ACROSS:
                x0, x1 = 0, WIDTH
            else:
                x0, x1 = min(xs) - 145, max(xs) + 145
                if x1 - x0 < 700:
                    middle = (x0 + x1) // 20 * 10
                    x0, x1 = middle - 350, middle + 350
            spans[net, y] = (x0, x1)
        for (net, y), (x0, x1) in spans.items():
            for (other, v), (u0, u1) in spans.items():
                if other != net and abs(v - y) < TRACK + 210 and u0 < x1 + 210 and x0 < u1 + 210:
                    raise ValueError(f"Metal3 of {net} and {other} meet near ({x0}, {y})")
            self.sheet.box(METAL[3], x0, y - TRACK // 2, x1, y + TRACK // 2)
        for index, (net, x0, x1, y0, y1) in enumerate(self.risers):
            for other, u0, u1, v0, v1 in self.risers[index + 1:]:
                if other != net and u0 < x1 + 210 and x0 < u1 + 210 and v0 < y1 + 210 and y0 < v1 + 210:
                    raise ValueError(f"Metal2 of {net} and {other} meet: {(x0, x1, y0, y1)} {(u0, u1, v0, v1)}")
        runs = [(net, x, y0, y1) for net, items in self.straps.items() for x, y0, y1 in items]
        for net, x, y0, y1 in runs:
            for other, u, v0, v1 in runs:
                if other != net and abs(u - x) < STRAP + 210 and v0 < y1 + 210 and y0 < v1 + 210:
                    raise ValueError(f"Metal4 of {net} at x = {x} and {other} at x = {u} meet")
            self.sheet.box(METAL[4], x - STRAP // 2, y0, x + STRAP // 2, y1)

    def check(self):
        for name, spec in self.devices.items():
            if self.drawn.get(name, 0) != FINGERS.get(name, 1):
                raise ValueError(f"{name}: {self.drawn.get(name, 0)} fingers drawn, {FINGERS.get(name, 1)} meant")


def abut(items, start, gap=GAP):
    """(x, item) for items side by side from start."""
    placed, x = [], start
    for item in items:
        placed.append((x, item))
        x += item["cell"].activ.width() + gap
    return placed


def centred(items, gap=GAP):
    width = sum(item["cell"].activ.width() for item in items) + gap * (len(items) - 1)
    return abut(items, (CENTRE - width // 2) // 10 * 10, gap)


def span(items, gap=GAP):
    return sum(item["cell"].activ.width() for item in items) + gap * (len(items) - 1)


# fingers of each device, where more than one
FINGERS = {
    "XSA.XNIN": 4, "XSA.XNINB": 4, "XSA.XNLA": 2, "XSA.XNLB": 2, "XSA.XNRA": 2, "XSA.XNRB": 2,
    "XSA.XPLA": 2, "XSA.XPLB": 2, "XSA.XPIA": 2, "XSA.XPIB": 2, "XSA.XPLB0": 2, "XSA.XPLB1": 2,
    "XSA.XNQ1": 2, "XSA.XNQ2": 2,
}


# Metal4 columns of the nets that leave their rows
# LSEL0 and LSEL1 are kept apart, since they switch against each other when the column changes.
STRAPS = {
    "Q": [2510], "QB": [1340], "SETN": [520], "CLRN": [8730],
    "OA": [CENTRE - 1020], "OB": [CENTRE + 1020], "SA": [CENTRE - 1530], "SB": [CENTRE + 1530],
    "SAE": [7910], "SELN0": [CENTRE + 510], "SELN1": [CENTRE - 510], "SAEDN": [8730],
    "LSELB0": [930], "LSEL0": [1340], "LSELB1": [1750], "LSEL1": [2160], "DB": [2570],
    "SAED": [8320], "D": [9140], "VDD": [9550], "VSS": [10280],
    "DN": [CENTRE - 510], "DP": [CENTRE + 510], "TAIL": [CENTRE], "PCH_N": [3390, 7090],
}
# VSS beside the straps of the latch and second-stage nodes and the data lines below the twist, so
# that each net of a pair sees the same neighbours
LATCH_SHIELDS = (2980, 7500)
DATA_LINES = (3900, 6580)
# VDD between the data lines and the bitlines beside them, from the twist up
DATA_SHIELDS = (4310, 6170)
UPPER_VSS = 7600
SA_TRIM = 250
TWIST = 210


def wire(unit, twist_y, top, labels):
    for net, xs in STRAPS.items():
        for x in xs:
            unit.strap(net, x)

    # shields beside the latch nodes' straps and the data lines, up to the last VSS track of the
    # input pair
    for x in LATCH_SHIELDS:
        unit.strap("VSS", x, high=unit.shield_top)

    # ports at the lower edge
    for net in ("Q", "D"):
        unit.line(net, STRAPS[net][0], 0, unit.level(net, 0))

    # bitlines in from the upper edge
    for net, x in BITLINES.items():
        ys = unit.strap(net, x)
        unit.line(net, x, ys[1], top)
    twist(unit, twist_y)

    # data line shields above the twist
    for x in DATA_SHIELDS:
        low, _ = unit.strap("VDD", x, low=twist_y[-1])
        unit.line("VDD", x, twist_y[-1] + 400, low)

    # SB meets VDD on both of its bands and SA on neither, which the coupling of OB to SB
    # otherwise leaves uneven; SA's track by the PMOS inputs runs on past its strap so that the
    # pair balances at tt and ff (the design failures, "Unit layout: systematic offset")
    sa = unit.tracks["SA", unit.level("SA", 1)]
    sa.append(min(sa) - SA_TRIM)

    # the array's supplies come down from the upper edge
    unit.strap("VSS", UPPER_VSS, low=unit.level("VSS", -1))
    unit.line("VSS", UPPER_VSS, unit.level("VSS", -1), top)
    unit.line("VDD", STRAPS["VDD"][0], unit.level("VDD", -1), top)

    unit.data_label_y = twist_y[3] + 400
    if labels:
        for net, (metal, x, y) in port_places(unit).items():
            unit.sheet.label(metal, net, x, y)


def port_places(unit):
    """Metal, x and y of a label on each of the unit's ports."""
    places = {net: (3, 200, unit.level(net, 0)) for net in ACROSS}
    places.update({net: (4, STRAPS[net][0], 200) for net in ("Q", "D")})
    places.update({net: (4, x, unit.top - 200) for net, x in BITLINES.items()})
    places.update({net: (4, x, unit.data_label_y) for net, x in zip(("DL", "DLB"), DATA_LINES)})
    return places


def twist(unit, levels):
    """DL and DLB change sides once, each through a Metal4 jog at mirrored places.

    Above the twist DL runs in the left column and DLB in the right one. DL leaves its column
    on the top level, jogs down on Metal4 just left of the centre to the second level and runs
    on to the right column; DLB leaves the right column on the third level and jogs down just
    right of the centre to the bottom level and the left column. Each line has four vias and
    the same lengths of Metal3 and Metal4, and they cross once.
    """
    left, right = DATA_LINES
    y0, y1, y2, y3 = levels
    for net, upper, jog, lower, high, low in (("DL", left, CENTRE - TWIST, right, y3, y1),
                                               ("DLB", right, CENTRE + TWIST, left, y2, y0)):
        unit.tracks[net, high] = [upper]
        unit.tracks[net, low] = [lower]
        unit.strap(net, upper, low=high)
        unit.strap(net, jog, low=low, high=high)
        unit.strap(net, lower, high=low)


def shared_band(y, levels):
    """Activ edge of the row above a flipped row at y when the two share a gate band of levels."""
    return y - 2 * FIRST_GATE + (levels - 1) * PITCH


def draw_unit(layout, cells, labels=True):
    """The unit, with its ports labelled unless it is placed in a larger cell that labels its own."""
    unit = Unit(layout, cells, "arasnap_unit")

    def chain(*tokens):
        return unit.chain(tokens, FINGERS)

    def dummy_like(name):
        spec = unit.devices[name]
        return unit.dummy(spec["type"], spec["w"] // FINGERS.get(name, 1), spec["l"])

    ptap, ntap = unit.tie("ptap1"), unit.tie("ntap1")

    # A matched pair as AB AB between dummies, each AB two fingers on a shared source. The row
    # is its own mirror image with the pair's nets exchanged, each device's fingers face one
    # way, and A and B get the same drain strips. ABBA on shared strips would give A two drain
    # strips and B one, and could not mirror.
    def matched(first, second):
        return [dummy_like(first), chain(first, "~" + second), chain(first, "~" + second), dummy_like(first)]

    # A matched pair as AB AB, every finger its own PCell, the B fingers turned round, so that
    # the row is its own mirror image with the pair's nets exchanged (for devices whose
    # sources differ)
    def mirrored(first, second):
        return [dummy_like(first)] + [chain(name) for name in (first, "~" + second) * 2] + [dummy_like(first)]

    # NAND output latch, NMOS below; Q leaves from the left
    gates = [["RST_N"], ["QB"], ["SETN"], ["CLRN"], ["Q"]]
    y = 5400
    unit.row(y, [(EDGE, chain("XSA.XNQ2", "XSA.XNQ1", "~XSA.XNQ1", "~XSA.XNQ2")),
                 (3060, chain("XSA.XNB1", "XSA.XNB2", "XSA.XNB3")), (5190, ptap)],
             [["VSS"], ["Q"], ["QB"], ["NQ"], ["SETN"], ["CLRN"]], gates, flip=True)
    y = shared_band(y, len(gates))
    # each PMOS gate under the NMOS gate of its net, or 0.51 um clear of the others
    _, top = unit.row(y, [(830, chain("XSA.XPQ1")), (1850, chain("~XSA.XPQ2")), (2910, chain("XSA.XPB1")),
                          (4440, chain("~XSA.XPB2", "XSA.XPB3")), (6060, ntap)],
                      [["Q"], ["QB"], ["SETN"], ["CLRN"], ["VDD"]], gates[::-1], well=(0, WIDTH))

    # latch and release NMOS, each pair interleaved between dummies, the readout NMOS at the ends
    # Each band puts one latch node a level farther than the other, so its risers are longer;
    # the bands here and in the PMOS block below share that out evenly.
    gates = [["OB"], ["OA"], [], ["DP"], ["DN"]]
    sd = [["OB"], ["VSS"], ["OA"], ["SETN", "CLRN"]]
    latch = centred([chain("XSA.XNSA")] + matched("XSA.XNLA", "XSA.XNLB") + [chain("~XSA.XNSB")])
    height = max(item["cell"].activ.height() for _, item in latch)
    y = top + ROW_GAP + (len(sd) - 1) * PITCH + FIRST_SD + height
    unit.row(y, latch, sd, gates, flip=True)
    y = shared_band(y, len(gates))
    release = matched("XSA.XNRB", "XSA.XNRA")
    _, top = unit.row(y, centred(release) + [(EDGE, ptap)], [["OA"], ["VSS"], ["OB"]], gates[::-1])

    # latch PMOS and readout PMOS, then the second stage's PMOS inputs, then the first-stage
    # resets and the data-line precharge, in one well
    gates = [["OA"], ["OB"], [], ["DN"], ["DP"]]
    sd = [["SA"], ["OA"], ["OB"], ["SB"], ["VDD"], ["SETN", "CLRN"]]
    latch = centred([chain("XSA.XPSA")] + mirrored("XSA.XPLA", "XSA.XPLB") + [chain("~XSA.XPSB")])
    height = max(item["cell"].activ.height() for _, item in latch)
    y = top + ROW_GAP + (len(sd) - 1) * PITCH + FIRST_SD + height
    well_bottom = y - height - FIRST_SD - (len(sd) - 1) * PITCH - TRACK
    unit.row(y, latch, sd, gates, flip=True)
    y = shared_band(y, len(gates))
    inputs = centred(matched("XSA.XPIA", "XSA.XPIB"))
    inputs.append((inputs[-1][0] + inputs[-1][1]["cell"].activ.width() + GAP, ntap))
    sd = [["SB"], ["VDD"], [], ["SA"]]
    unit.row(y, inputs, sd, gates[::-1])
    height = max(item["cell"].activ.height() for _, item in inputs)
    below = [["DN", "DP"], ["DL", "DLB"], ["VDD"]]
    # below the twist DL runs on the right
    resets = centred([chain("XSA.XPDLB"), chain("XSA.XPRN", "~XSA.XPRP"), chain("~XSA.XPDL")])
    reset_height = max(item["cell"].activ.height() for _, item in resets)
    y = y + height + FIRST_SD + (len(sd) - 1) * PITCH + 2 * PITCH + (len(below) - 1) * PITCH + FIRST_SD + reset_height
    _, top = unit.row(y, resets, below, [["SAE"], ["PCH_N"]], flip=True)
    unit.sheet.box(NWELL, 0, well_bottom, WIDTH, y - FIRST_GATE)

    # input pair, two rows in common centroid between dummies, first tail at the ends
    gates = [["DL"], ["DLB"], ["VSS"], ["SAED"]]
    sd = [["TAIL"], ["DN"], ["DP"], ["VSS"]]
    swapped = [["DLB"], ["DL"], ["VSS"], ["SAED"]]
    first = matched("XSA.XNIN", "XSA.XNINB")
    second = matched("XSA.XNINB", "XSA.XNIN")
    height = max(item["cell"].activ.height() for item in first)
    y = top + ROW_GAP + (len(gates) - 1) * PITCH - FIRST_GATE
    placed = centred(first)
    unit.row(y, placed + [(EDGE, ptap), (placed[-1][0] + placed[-1][1]["cell"].activ.width() + GAP,
                                         chain("XSA.XNT1"))], sd, gates)
    y = y + 2 * height + 2 * FIRST_SD + 2 * len(sd) * PITCH
    placed = centred(second)
    _, top = unit.row(y, placed + [(EDGE, ptap)], [["TAIL"], ["DP"], ["DN"], ["VSS"]], swapped, flip=True)

    unit.shield_top = top

    # global select inverters and local leg selects, next to the legs they drive
    gates = [["SEL0"], ["SEL1"], ["SAE"], ["SELN0"], ["SELN1"]]
    sd = [["VSS"], ["SELN0"], ["SELN1"], ["LSEL0"], ["LSEL1"]]
    y = top + ROW_GAP + (len(sd) - 1) * PITCH + FIRST_SD + 1000
    unit.row(y, abut([chain("XSA.XNSN0", "~XSA.XNSN1"), chain("XSA.XNLS0A"), chain("XSA.XNLS0B"),
                      chain("XSA.XNLS1A"), chain("XSA.XNLS1B"), ptap], EDGE), sd, gates, flip=True)
    y = shared_band(y, len(gates))
    _, top = unit.row(y, abut([chain("XSA.XPSN0", "~XSA.XPSN1"), chain("XSA.XPLS0B"), chain("XSA.XPLS0A"),
                               chain("XSA.XPLS1B"), chain("XSA.XPLS1A"), ntap], EDGE),
                      [["SELN0"], ["SELN1"], ["PLS0"], ["PLS1"], ["LSEL0"], ["LSEL1"], ["VDD"]], gates[::-1],
                      well=(0, WIDTH))

    # leg select inverters, the tail enable NAND and its buffer, and the write driver's data inverter
    gates = [["LSEL0"], ["LSEL1"], ["SAE"], ["LSELB0"], ["LSELB1"], ["SAEDN"], ["D"]]
    sd = [["VSS"], ["LSELB0"], ["LSELB1"], ["SAEDN"], ["SAED"], ["DB"]]
    y = top + ROW_GAP + (len(sd) - 1) * PITCH + FIRST_SD + 1500
    # each NMOS gate under the PMOS gate of its net
    unit.row(y, [(EDGE, chain("XSA.XNLB0")), (1940, chain("~XSA.XNLB1")),
                 (3560, chain("XSA.XNSDC", "XSA.XNSDB", "XSA.XNSDA")), (5690, chain("XSA.XNSD")),
                 (6800, chain("XWDRV.XNDB")), (7970, ptap)], sd, gates, flip=True)
    y = shared_band(y, len(gates))
    _, top = unit.row(y, [(EDGE, chain("XSA.XPLB0", "~XSA.XPLB0")), (1940, chain("XSA.XPLB1", "~XSA.XPLB1")),
                          (3560, chain("XSA.XPSDC", "~XSA.XPSDB", "XSA.XPSDA")), (5690, chain("XSA.XPSD")),
                          (6830, chain("XWDRV.XPDB")), (7940, ntap)],
                      [["LSELB0"], ["LSELB1"], ["SAEDN"], ["SAED"], ["DB"], ["VDD"]], gates[::-1], well=(0, WIDTH))

    # data-line twist, see twist(), between two VSS tracks
    shield = top + ROW_GAP + TRACK // 2
    twist_y = [shield + ROW_GAP + TRACK // 2 + index * PITCH for index in (0, 1, 3, 4)]
    for level in (shield, twist_y[-1] + ROW_GAP + TRACK):
        unit.tracks["VSS", level] = []
    top = twist_y[-1] + ROW_GAP + TRACK + TRACK // 2

    # column mux legs and write driver pull-downs, mirrored about the centre with the data-line
    # equaliser between the legs' PMOS
    gates = [["WEN"], ["LSEL0"], ["LSEL1"], ["DB"], ["D"], ["PCH_N"], ["LSELB0"], ["LSELB1"]]
    legs = [chain("~XWDRV.XNDLD", "~XWDRV.XNDLE"), chain("XMUX0.XNBL", "~XMUX1.XNBL"),
            chain("XMUX0.XNBLB", "~XMUX1.XNBLB"), chain("XWDRV.XNDBE", "XWDRV.XNDBD")]
    equaliser = chain("XSA.XPDEQ")
    middle = equaliser["cell"].activ.width() + 2 * GAP
    width = legs[1]["cell"].activ.width()
    placed = [(CENTRE - middle // 2 - GAP - 2 * width, legs[0]), (CENTRE - middle // 2 - width, legs[1]),
              (CENTRE + middle // 2, legs[2]), (CENTRE + middle // 2 + width + GAP, legs[3])]
    height = max(item["cell"].activ.height() for _, item in placed)
    sd = [["BL0", "BLB1"], ["DL", "DLB"], ["VSS"], ["BL1"], ["BLB0"]]
    y = top + ROW_GAP + (len(sd) - 1) * PITCH + FIRST_SD + height
    unit.row(y, placed + [(EDGE, ptap)], sd, gates, flip=True)
    y = shared_band(y, len(gates))
    mux = [chain("XMUX0.XPBL", "~XMUX1.XPBL"), chain("XMUX0.XPBLB", "~XMUX1.XPBLB")]
    ntap_x = placed[3][0] + 300
    placed = [(placed[1][0], mux[0]), (CENTRE - equaliser["cell"].activ.width() // 2, equaliser),
              (placed[2][0], mux[1]), (ntap_x, ntap)]
    mux_well = (placed[0][0] - WELL_OVER - 300, ntap_x + 1000 + WELL_OVER)
    _, top = unit.row(y, placed, [["BL0", "BLB1"], ["DL", "DLB"], ["VDD"], ["BL1"], ["BLB0"]], gates[::-1],
                      well=mux_well)

    # bitline precharge, column 1 a copy of column 0 one column pitch to the right
    gates = [["PCH_N"]]
    column = [chain("XPRE0.XPBL", "~XPRE0.XPBLB"), chain("XPRE0.XPEQ")]
    columns = [chain("XPRE1.XPBL", "~XPRE1.XPBLB"), chain("XPRE1.XPEQ")]
    y = top + ROW_GAP + (len(gates) - 1) * PITCH - FIRST_GATE + 600
    left = 1960
    placed = [(left, column[0]), (left + 1620, column[1]), (left + WIDTH // 2, columns[0]),
              (left + WIDTH // 2 + 1620, columns[1]), (400, ntap)]
    _, top = unit.row(y, placed, [["BL0", "BL1"], ["BLB0", "BLB1"], ["VDD"]], gates, well=(0, WIDTH))

    top += 600
    unit.top = top
    wire(unit, twist_y, top, labels)
    unit.finish()
    return unit


def main():
    layout = setup()
    cells = read_cells("precharge", "colmux", "wdrv", "senseamp", "unit")
    unit = draw_unit(layout, cells)
    write(layout, unit.sheet.cell, "arasnap_unit")


if __name__ == "__main__":
    main()
