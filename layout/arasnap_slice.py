# Arasnap slice layout: column 15 with its periphery, drawn with the kit's PCells
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {3: (30, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Dimensions are in nm. Periphery devices sit in rows, one PCell a finger.
# Each takes its S/D terminals up on Metal2 and its gate up on Metal1 to
# horizontal Metal3 tracks, in an S/D band and a gate band above its row. A
# net with several tracks is joined by a vertical Metal4 strap, and the
# column lines run vertically on Metal5, except BL and BLB on Metal4. The
# bitcell and the tie rows are drawn in place further down.
VIA_SIZE = 190
PAD = 290               # via pad, 50 nm around the via
SD_PAD = 320            # Metal1 under Via1 on a contact strip, for the 0.09 um2 minimum area
BIG_PAD = 390           # lone Metal2 pad, for the 0.144 um2 minimum area
TRACK = 220
MIN_TRACK = 700         # 0.144 um2 of Metal3
PITCH = 440
STUB = 220              # Metal2 S/D riser
GATE_STUB = 230         # Metal1 gate riser, 20 nm around Via1
STRAP = 300             # Metal4 strap
LINE = 300              # Metal5 column line
STRAP_PITCH = 700
TWIST = 510             # where the first net of a twisted pair drops back to Metal3
SAME_WELL_GAP = 300
TAP_GAP = 500
WELL_GAP = 1000
NWELL_OVER = 310
BLOCK_GAP = 1200


def um(value):
    return int(round(value * 1000))


def si(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# netlist

def read_netlist(path):
    """Subcircuits of one SPICE file: ports, MOS devices and instances."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": words[2:], "devices": {}, "instances": {}}
            cells[words[1]] = current
        elif key.startswith(".ends"):
            current = None
        elif current is not None and key.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drain, gate, source, bulk = nodes
                current["devices"][words[0]] = {
                    "type": model[-4:], "d": drain, "g": gate, "s": source, "b": bulk,
                    "w": um(si(params["w"]) * 1e6), "l": um(si(params["l"]) * 1e6),
                }
            else:
                current["instances"][words[0]] = {"cell": model, "nodes": nodes}
        else:
            raise ValueError(f"{path.name}: line not understood: {line}")
    return cells


def read_cells():
    cells = {}
    for name in ("bitcell", "precharge", "colmux", "wdrv", "senseamp", "slice"):
        cells.update(read_netlist(ROOT / "cells" / f"arasnap_{name}.sp"))
    return cells


# drawing helpers

class Sheet:
    """A cell with shortcuts for boxes and via stacks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, VIA_SIZE)

    def label(self, level, text, x, y):
        index = self.layout.layer(*PIN[level])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        self.square(PIN[level], x, y, 200)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def shape_boxes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


class Device:
    """One finger of a MOS device, or a tap, as its PCell draws it."""

    def __init__(self, layout, kind, nets, w=None, l=None, mirror=False):
        self.kind, self.nets, self.mirror = kind, nets, mirror
        if kind in ("nmos", "pmos"):
            params = {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": "1"}
        elif kind == "ntap1":
            params = {"w": "1u", "l": "1u"}
        else:
            params = {"w": "0.5u", "l": "0.5u"}
        self.pcell = layout.create_cell(kind, "SG13_dev", params)
        if self.pcell is None:
            raise RuntimeError(f"PCell {kind} {params} not drawn")
        self.well = "n" if kind in ("pmos", "ntap1") else "p"
        self.activ = db.Box()
        for box in shape_boxes(self.pcell, ACTIV):
            self.activ += box
        metal = shape_boxes(self.pcell, METAL[1])
        self.sd_top = max(box.top for box in metal)
        self.sd_bottom = min(box.bottom for box in metal)
        self.strips = sorted({box.center().x for box in metal})
        poly = shape_boxes(self.pcell, GATPOLY)
        self.poly = poly[0] if poly else None
        if kind in ("nmos", "pmos") and len(self.strips) != 2:
            raise RuntimeError(f"{kind} w={w} l={l}: expected two contact strips, got {self.strips}")

    def at(self, left):
        """Puts the device's Activ at x = left."""
        self.origin = left + self.activ.right if self.mirror else left - self.activ.left
        self.left, self.right = left, left + self.activ.width()

    def x(self, local):
        return self.origin - local if self.mirror else self.origin + local

    def trans(self):
        return db.Trans(2 if self.mirror else 0, self.mirror, self.origin, 0)


def finger_counts(order):
    counts = {}
    for entry in order:
        name = entry[1] if isinstance(entry, tuple) else entry.lstrip("~")
        if entry not in ("ptap", "ntap") and not isinstance(entry, tuple):
            counts[name] = counts.get(name, 0) + 1
    return counts


def place_row(layout, name, devices, order, center=None, counts=None):
    """Fingers and taps of one row, left to right, centred on x = 0.

    order lists instance names, one entry a finger (an instance named k times
    is split into k equal fingers; "~" mirrors one), taps as "ptap" or
    "ntap", and dummies as ("dummy", instance). counts gives the fingers of
    an instance split over several rows. The row is centred on the fingers
    of the instances in center, or on its own ends.
    """
    counts = counts or finger_counts(order)
    row, x, previous = [], 0, None
    for entry in order:
        if entry == "ptap":
            item = Device(layout, "ptap1", {"sd": ["VSS"]})
        elif entry == "ntap":
            item = Device(layout, "ntap1", {"sd": ["VDD"]})
        elif isinstance(entry, tuple):
            spec = devices[entry[1]]
            rail = "VSS" if spec["type"] == "nmos" else "VDD"
            item = Device(layout, spec["type"], {"sd": [rail, rail], "g": rail},
                          spec["w"] // counts[entry[1]], spec["l"])
        else:
            instance = entry.lstrip("~")
            spec = devices[instance]
            if spec["b"] != ("VSS" if spec["type"] == "nmos" else "VDD"):
                raise ValueError(f"{name}.{instance}: bulk {spec['b']} is not the rail that the row ties")
            width = spec["w"] // counts[instance]
            if width * counts[instance] != spec["w"] or width % 10 or spec["l"] % 10:
                raise ValueError(f"{name}.{instance}: w={spec['w']} l={spec['l']} nm does not split into "
                                 f"{counts[instance]} fingers on the 10 nm grid")
            item = Device(layout, spec["type"], {"sd": [spec["d"], spec["s"]], "g": spec["g"]},
                          width, spec["l"], mirror=entry.startswith("~"))
            item.instance = instance
        if previous is not None:
            if item.well != previous.well:
                x += WELL_GAP
            elif "tap" in item.kind or "tap" in previous.kind:
                x += TAP_GAP
            else:
                x += SAME_WELL_GAP
        item.at(x)
        x = item.right
        row.append(item)
        previous = item

    # centre, on the 10 nm grid
    chosen = [item for item in row if center and getattr(item, "instance", None) in center] or row
    middle = (min(item.left for item in chosen) + max(item.right for item in chosen)) // 2 // 10 * 10
    for item in row:
        item.at(item.left - middle)
    return row


def draw_block(layout, name, netlist, rows, lines, order=None, gate_order=None, jumpers=None, spans=None,
               matched=(), pitch_gap=None):
    """One block: rows of devices, each under its S/D band and gate band.

    rows lists (order, center) from the bottom up, as place_row takes them,
    with an optional third item that overrides order, gate_order and the
    gap between the bands there.
    lines maps a port to the x of each Metal5 column line that it meets.
    order and gate_order set the track order of some nets in each band
    (others follow by position), jumpers fixes the x of some Metal4 straps,
    spans widens a net's gate tracks, and each pair in matched gets tracks
    that mirror each other about the axis.
    """
    devices = netlist["devices"]
    placed = {}
    for row_order, *_ in rows:
        for instance, count in finger_counts(row_order).items():
            placed[instance] = placed.get(instance, 0) + count
    missing = set(devices) - set(placed)
    if missing:
        raise ValueError(f"{name}: devices not placed: {sorted(missing)}")
    jumpers, spans, order = jumpers or {}, spans or {}, order or []
    gate_order = order if gate_order is None else gate_order
    sheet = Sheet(layout, name)

    tracks = []         # (net, y, terminal x list, row and band)
    crossings = []
    base = 0
    for number, (row_order, center, *own) in enumerate(rows):
        row = place_row(layout, name, devices, row_order, center, placed)
        own = own[0] if own else {}
        for item in row:
            sheet.cell.insert(db.CellInstArray(item.pcell.cell_index(), item.trans() * db.Trans(0, base)))

        # gate contacts sit above the S/D metal
        sd_terms, gate_terms = {}, {}
        row_top = base
        for item in row:
            if item.poly is None:
                center_x = item.x(item.activ.center().x)
                sd_terms.setdefault(item.nets["sd"][0], []).append((center_x, base + item.activ.center().y))
                continue
            for strip, net in zip(item.strips, item.nets["sd"]):
                sd_terms.setdefault(net, []).append((item.x(strip), base + item.sd_top - PAD // 2))
            item.gate = (item.x(item.poly.center().x),
                         base + max(item.sd_top + 200 + 130, item.activ.top + 140 + 80 + 10))
            gate_terms.setdefault(item.nets["g"], []).append(item.gate)
            row_top = max(row_top, item.gate[1] + 150)

        # track heights, S/D band then gate band
        sd_y = heights(sd_terms, own.get("sd", order), row_top + 400)
        gate_base = max(sd_y.values()) + own.get("gap", 600)
        gate_y = heights(gate_terms, own.get("gate", gate_order), gate_base)
        twists = own.get("twist", {})

        def level(band, kind, net, x):
            pair = twists.get(kind, ())
            if net in pair and x > 0:
                return band[pair[1 - pair.index(net)]]
            return band[net]

        # S/D risers on Metal2
        for net, terms in sd_terms.items():
            for tx, ty in terms:
                sheet.square(METAL[1], tx, ty, SD_PAD)
                sheet.via(1, tx, ty)
                track = level(sd_y, "sd", net, tx)
                sheet.box(METAL[2], tx - STUB // 2, ty - PAD // 2, tx + STUB // 2, track + PAD // 2)
                sheet.via(2, tx, track)

        # gate contacts and risers on Metal1
        for item in row:
            if item.poly is None:
                continue
            gx, gy = item.gate
            poly_x = sorted((item.x(item.poly.left), item.x(item.poly.right)))
            sheet.box(GATPOLY, poly_x[0], base + item.poly.top, poly_x[1], gy)
            sheet.square(GATPOLY, gx, gy, 300)
            sheet.square(CONT, gx, gy, 160)
            sheet.square(METAL[1], gx, gy, 260)
            ty = level(gate_y, "gate", item.nets["g"], gx)
            sheet.box(METAL[1], gx - GATE_STUB // 2, gy, gx + GATE_STUB // 2, ty + PAD // 2)
            sheet.via(1, gx, ty)
            sheet.square(METAL[2], gx, ty, BIG_PAD)
            sheet.via(2, gx, ty)

        # one N-well over each run of PMOS and well ties
        runs = [[]]
        for item in row:
            if item.well == "n":
                runs[-1].append(item)
            elif runs[-1]:
                runs.append([])
        for run in filter(None, runs):
            x0, x1 = run[0].left - NWELL_OVER, run[-1].right + NWELL_OVER
            if pitch_gap is not None:
                top = max(gate_y.values()) + PAD // 2 + pitch_gap
            else:
                top = base + max(item.activ.top for item in run) + NWELL_OVER
            sheet.box(NWELL, x0, base - NWELL_OVER, x1, top)

        for kind, band, terms in (("sd", sd_y, sd_terms), ("gate", gate_y, gate_terms)):
            pair = twists.get(kind, ())
            for net, y in band.items():
                if net in pair:
                    continue
                xs = [tx for tx, _ in terms.get(net, [])]
                copies = len(net) - len(net.lstrip("="))
                tracks.append((net[copies:], y, xs, (number, kind + "=" * copies)))
            if pair:
                first, second = pair
                left = [tx for tx, _ in terms[first] if tx < 0]
                right = [tx for tx, _ in terms[second] if tx > 0]
                tracks += [(first, band[first], left, (number, kind + "<")),
                           (second, band[first], right + [0], (number, kind + ">"))]
                crossings.append((first, second, band[first], band[second],
                                  [tx for tx, _ in terms[second] if tx < 0], [tx for tx, _ in terms[first] if tx > 0]))
        base = max(gate_y.values()) + PAD // 2 + 1000

    # Metal4 straps, one at each column line and one for each net with several tracks
    straps = {net: list(xs) for net, xs in lines.items()}
    straps.update({net: list(x) if isinstance(x, (list, tuple)) else [x] for net, x in jumpers.items()})
    for net in dict.fromkeys(net for net, _, _, _ in tracks):
        ys = [y for other, y, _, _ in tracks if other == net]
        if net in straps or len(ys) < 2:
            continue
        xs = [x for other, _, terms, _ in tracks if other == net for x in terms]
        straps[net] = [next(x for x in around(sum(xs) // len(xs) // 10 * 10)
                            if clear(x, ys, straps, tracks))]

    pins = {}
    for net, xs in straps.items():
        ys = [y for other, y, _, _ in tracks if other == net]
        if not ys:
            raise ValueError(f"{name}: column line for {net}, which no device here touches")
        for x in xs:
            sheet.box(METAL[4], x - STRAP // 2, min(ys) - 250, x + STRAP // 2, max(ys) + 250)
            for y in ys:
                sheet.via(3, x, y)
            if net in lines and net not in METAL4_LINES:
                sheet.via(4, x, max(ys))
        pins[net] = max(ys)

    # A twisted pair swaps heights at the axis, so each net of the pair spends half its
    # length on either track. The second net crosses on Metal3 at x = 0 and the first
    # on Metal4 from its strap.
    for first, second, low, high, second_left, first_right in crossings:
        strap_x = straps[first][0]
        sheet.box(METAL[3], min(second_left) - PAD // 2, high - TRACK // 2, PAD // 2, high + TRACK // 2)
        sheet.box(METAL[3], -TRACK // 2, low - TRACK // 2, TRACK // 2, high + TRACK // 2)
        sheet.box(METAL[3], TWIST - PAD // 2, high - TRACK // 2, max(first_right) + PAD // 2, high + TRACK // 2)
        sheet.box(METAL[4], strap_x - STRAP // 2, low, strap_x + STRAP // 2, high + PAD // 2)
        sheet.box(METAL[4], strap_x - STRAP // 2, high - PAD // 2, TWIST + PAD // 2, high + PAD // 2)
        sheet.via(3, TWIST, high)

    # Metal3 tracks from end to end of what they join
    extent = {}
    for net, y, terms, group in tracks:
        xs = terms + straps.get(net, [])
        x0, x1 = min(xs) - PAD // 2, max(xs) + PAD // 2
        if net in spans and group[1] == "gate":
            x0, x1 = min(x0, spans[net][0]), max(x1, spans[net][1])
        if x1 - x0 < MIN_TRACK:
            middle = (x0 + x1) // 2 // 10 * 10
            x0, x1 = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
        extent[net, group] = [x0, x1, y]
    for first, second in matched:
        for (net, group), (x0, x1, _) in list(extent.items()):
            if net == first and (second, group) in extent:
                other = extent[second, group]
                x0, x1 = min(x0, -other[1]), max(x1, -other[0])
                extent[first, group][:2] = [x0, x1]
                other[:2] = [-x1, -x0]
    for (net, group), (x0, x1, y) in extent.items():
        for (other, other_group), (u0, u1, v) in extent.items():
            if other != net and other_group == group and v == y and u0 < x1 + 210 and x0 < u1 + 210:
                raise ValueError(f"{name}: tracks of {net} and {other} share a height and meet")
        sheet.box(METAL[3], x0, y - TRACK // 2, x1, y + TRACK // 2)

    sheet.lines, sheet.pins = lines, pins
    sheet.track_y = {net: y for net, y, _, _ in tracks}
    sheet.bottom = -NWELL_OVER
    sheet.top = base - 1000 + (pitch_gap or 0)
    return sheet


def heights(terms, order, base):
    """Track height of each net.

    A tuple in order puts its nets side by side on one track, and None leaves
    a track empty between the nets before and after it.
    """
    levels, gap = [], False
    for entry in order:
        if entry is None:
            gap = bool(levels)
            continue
        if isinstance(entry, str) and entry.startswith("="):
            levels += [[]] * gap + [[entry]]
            gap = False
            continue
        nets = [net for net in ((entry,) if isinstance(entry, str) else entry) if net in terms]
        if nets:
            levels += [[]] * gap + [nets]
            gap = False
    named = {net for level in levels for net in level}
    levels += [[net] for net in sorted(set(terms) - named, key=lambda net: min(x for x, _ in terms[net]))]
    return {net: base + i * PITCH for i, level in enumerate(levels) for net in level}


def around(start):
    yield start
    for step in range(10, 200000, 10):
        yield start + step
        yield start - step


def clear(x, ys, straps, tracks):
    """True where a new Metal4 strap at x keeps its pitch from every strap beside it."""
    for net, xs in straps.items():
        others = [y for other, y, _, _ in tracks if other == net]
        if not others:
            continue
        apart = min(ys) > max(others) + 500 + STRAP_PITCH or max(ys) < min(others) - 500 - STRAP_PITCH
        if not apart and any(abs(x - other) < STRAP_PITCH for other in xs):
            return False
    return True


# column, centred on x = 0 between BL and BLB

VSS_RAILS, VDD_RAILS, RAIL = [-6300, 6300], [-4900, 4900], 1000
PCH = -3500
DL_SHIELDS = [-2800, 2800]      # beside DL and DLB
DL, DLB = -1400, 1400
BL, BLB = -2100, 2100           # over the cells' access devices
RAILS = {"VDD": VDD_RAILS, "VSS": VSS_RAILS + DL_SHIELDS}

# BL and BLB stay on Metal4 from the mux legs to the last cell, with no
# Metal5 above them, to keep their load low
METAL4_LINES = ("BL", "BLB")

PRECHARGE = [(["ntap", "XPBL", "XPEQ", "~XPBLB", "ntap"], ["XPEQ"])]
COLMUX = [(["ntap", "XPBL", "XNBL", "ptap", "~XNBLB", "~XPBLB", "ntap"], ["XNBL", "XNBLB"])]
WDRV = [
    (["ptap", "XNDLD", "XNDLE", "ptap", "~XNDBE", "~XNDBD", "ptap"], None),
    (["ptap", "XNDB", "XPDB", "ntap"], None),
]

# Sense amplifier rows, output stage at the bottom and the input pair at the
# top, next to the data lines. The pair is split into four 1 um fingers
# each, ABBA left of the axis and its mirror image right of it, between
# dummies: every gate runs the same way, and each device has two fingers in
# either current direction. The first tail's two fingers close the row at
# both ends, and the pair's gate and drain tracks are twisted at the axis.
SENSEAMP = [
    (["ntap", "XPSB", "XPSD", "XPSD", "XPQ1", "XPQ2", "XPB1", "XPB2", "XPB3", "XPO", "XPO", "ntap"], None),
    (["ptap", "XNSB", "XNSD", "XNQ1", "XNQ2", "XNB1", "XNB2", "XNB3", "XNO", "ptap"], None),
    (["ntap", "XPSA", "XPLA", "~XPLA", "XPT2", "~XPT2", "XPT2", "~XPT2", "XPLB", "~XPLB", "~XPSB2", "ntap"],
     ["XPT2"],
     {"sd": ["TOP", ("OA", "OB"), None, ("SETN", "CLRN"), "VDD"], "gate": ["OA", "SAEB", "OB"]}),
    (["ptap", "XNSA", "XNRA", "~XNRA", "XNLA", "~XNLB", "XNRB", "~XNRB", "~XNSB2", "ptap"], ["XNLA", "XNLB"],
     {"sd": [("OA", "OB"), None, ("SETN", "CLRN"), "VSS"], "gate": ["OA", None, "OB", "=VSS", ("DN", "DP")]}),
    (["ntap", "XPRN", "XPDL", "XPDEQ", "~XPDLB", "~XPRP", "ntap"], ["XPDEQ"],
     {"sd": [("DN", "DP"), ("DL", "DLB"), "VDD"]}),
    (["~XNT1", ("dummy", "XNIN"), "XNIN", "XNINB", "XNINB", "XNIN", "~XNINB", "~XNIN", "~XNIN", "~XNINB",
      ("dummy", "XNIN"), "XNT1"], ["XNIN", "XNINB"],
     {"sd": ["VSS", "TAIL", None, "DN", None, "DP"], "gate": ["VSS", "DL", None, "DLB", "SAED"], "gap": 1200,
      "twist": {"sd": ("DN", "DP"), "gate": ("DL", "DLB")}}),
]

# array from the periphery up, with tie rows at both ends and in the middle; the
# bottom one carries the array's supplies to the rails
ARRAY = (["ties_rails"] + [f"XCELL{row}" for row in range(8)] + ["ties"]
         + [f"XCELL{row}" for row in range(8, 16)] + ["ties"])
STACK = ["XSA", "XWDRV", "XMUX14", "XMUX15", "XPRE"] + ARRAY


def draw_blocks(layout, cells):
    bitcell = draw_bitcell(layout, cells["arasnap_bitcell"])
    return {
        "arasnap_bitcell": bitcell,
        "ties": draw_ties(layout, "arasnap_ties", bitcell.vss_u, rails=False),
        "ties_rails": draw_ties(layout, "arasnap_ties_rails", bitcell.vss_u, rails=True),
        "arasnap_precharge": draw_block(
            layout, "arasnap_precharge", cells["arasnap_precharge"], PRECHARGE,
            {"BL": [BL], "BLB": [BLB], "PCH_N": [PCH], "VDD": VDD_RAILS},
            order=[("BL", "BLB"), "VDD"], matched=[("BL", "BLB")]),
        "arasnap_colmux": draw_block(
            layout, "arasnap_colmux", cells["arasnap_colmux"], COLMUX,
            {"BL": [BL], "BLB": [BLB], "DL": [DL], "DLB": [DLB], "SEL": [-700], "SELB": [700], **RAILS},
            order=[("BL", "BLB"), ("DL", "DLB"), "VSS", "VDD"], matched=[("BL", "BLB"), ("DL", "DLB")]),
        "arasnap_wdrv": draw_block(
            layout, "arasnap_wdrv", cells["arasnap_wdrv"], WDRV,
            {"DL": [DL], "DLB": [DLB], "D": [-2100], "WEN": [2100], **RAILS},
            order=[("DL", "DLB"), ("NDL", "NDB"), "VSS"], matched=[("DL", "DLB"), ("NDL", "NDB")]),
        "arasnap_senseamp": draw_block(
            layout, "arasnap_senseamp", cells["arasnap_senseamp"], SENSEAMP,
            {"DL": [DL], "DLB": [DLB], "PCH_N": [PCH], "SAE": [0], "RST_N": [-2100], "Q": [2100],
             **RAILS},
            order=[("OA", "OB"), None, "VSS"], gate_order=[("DN", "DP"), "OA", None, "OB"],
            jumpers={"DN": -700, "DP": 700, "OA": -2100, "OB": 2100, "SETN": -4200, "CLRN": 4200,
                     "SAEB": [-3500, 3500], "SAED": [-5600, 5600]},
            matched=[("DL", "DLB"), ("DN", "DP"), ("OA", "OB")]),
    }


# bitcell

# Each half holds, from the edge inwards, the access device and the pull-down
# in the NMOS row, with the pull-up above the pull-down in the PMOS row. The
# right half mirrors the left one about the column axis. An N-well stripe
# runs up the axis through every cell to the tie rows, which hold every
# substrate and well tie of the array.
HALVES = [("XPGQ", "XPDQ", "XPUQ", "BL"), ("XPGB", "XPDB", "XPUB", "BLB")]

ACTIV_SPACE = 210       # Act.b
WELL_SPACE = 310        # NW.c and NW.d
WELL_WIDTH = 620        # NW.a
M1_SPACE = 180
WIRE = 160              # Metal1 across the cell
CONT_SIZE = 160
POLY_PAD = 300          # GatPoly around a contact
CONT_TO_ACTIV = 140     # Cnt.e
POLY_TO_ACTIV = 70      # Gat.d
ENDCAP = 50             # Metal1 beyond a contact at a wire end
M2_LINE = 200           # VSS and VDD lines up the array
JOG = 300               # Metal2 jog from an access device to its bitline


def check_bitcell(devices):
    """Stops unless the netlist is the 6T cell drawn here, drains outwards."""
    nodes = [devices[access]["s"] for access, *_ in HALVES]
    for (access, down, up, bitline), node, other in zip(HALVES, nodes, nodes[::-1]):
        found = [devices[name] for name in (access, down, up)]
        expected = [
            ("nmos", bitline, "WL", node, "VSS"),
            ("nmos", node, other, "VSS", "VSS"),
            ("pmos", node, other, "VDD", "VDD"),
        ]
        if [(spec["type"], spec["d"], spec["g"], spec["s"], spec["b"]) for spec in found] != expected:
            raise ValueError(f"arasnap_bitcell: {access}, {down}, {up} are not the cell half that is drawn")


class Part:
    """A bitcell device, placed by the distance u of its inner Activ edge from the axis.

    u grows outwards on both sides, and the PCell's first contact strip (the
    drain) is the outer one.
    """

    def __init__(self, layout, spec, side):
        self.device = Device(layout, spec["type"], {}, spec["w"], spec["l"])
        self.side = side

    def place(self, inner, bottom):
        self.inner, self.offset = inner, bottom - self.device.activ.bottom

    def place_gate(self, gate, bottom):
        """Puts the middle of the gate at u = gate."""
        self.place(gate - (self.device.activ.right - self.device.poly.center().x), bottom)

    def u(self, local):
        return self.inner + self.device.activ.right - local

    def y(self, local):
        return self.offset + local

    def trans(self):
        return db.Trans(2 if self.side > 0 else 0, self.side > 0,
                        self.side * (self.inner + self.device.activ.right), self.offset)

    @property
    def outer(self):
        return self.u(self.device.activ.left)

    @property
    def top(self):
        return self.y(self.device.activ.top)

    def strip(self, index):
        """Inner u, outer u, bottom and top of the outer (0) or inner (1) contact strip."""
        local = self.device.strips[index]
        box = next(box for box in shape_boxes(self.device.pcell, METAL[1]) if box.center().x == local)
        return self.u(box.right), self.u(box.left), self.y(box.bottom), self.y(box.top)

    def gate(self):
        poly = self.device.poly
        return self.u(poly.right), self.u(poly.left), self.y(poly.bottom), self.y(poly.top)


def draw_bitcell(layout, netlist):
    devices = netlist["devices"]
    check_bitcell(devices)
    sheet = Sheet(layout, "arasnap_bitcell")
    halves = [[Part(layout, devices[name], side) for name in names[:3]] for side, names in zip((-1, 1), HALVES)]

    # NMOS row, pull-down beside the well stripe
    for access_device, pull_down, _ in halves:
        pull_down.place(WELL_WIDTH // 2 + WELL_SPACE, 0)
        access_device.place(pull_down.outer + ACTIV_SPACE, 0)
    nmos_top = max(part.top for half in halves for part in half[:2])

    # storage node wires and gate flags between the rows
    wire_y = [nmos_top + max(M1_SPACE + WIRE // 2, POLY_TO_ACTIV + POLY_PAD // 2, CONT_TO_ACTIV + CONT_SIZE // 2)]
    wire_y.append(wire_y[0] + WIRE + M1_SPACE)

    # PMOS row, each pull-up on its pull-down's gate line
    pull_up = halves[0][2].device
    pmos_bottom = max(
        wire_y[1] + WIRE // 2 + M1_SPACE - (pull_up.sd_bottom - pull_up.activ.bottom),
        wire_y[1] + POLY_PAD // 2 + POLY_TO_ACTIV,
        nmos_top + 2 * WELL_SPACE)
    for _, pull_down, pull_up in halves:
        pull_up.place_gate(sum(pull_down.gate()[:2]) // 2, pmos_bottom)
    height = max(half[2].top for half in halves) + 2 * WELL_SPACE
    if halves[0][2].inner < ACTIV_SPACE // 2:
        raise ValueError("arasnap_bitcell: the pull-ups overlap at the axis")

    for half in halves:
        for part in half:
            sheet.cell.insert(db.CellInstArray(part.device.pcell.cell_index(), part.trans()))
    access_strip = halves[0][0].strip(0)
    half_width = (halves[0][0].outer + ACTIV_SPACE // 2 + 9) // 10 * 10

    # wordline halfway between the bitline pads of this cell and the next, to keep BL light
    bitline_y = (access_strip[2] + access_strip[3]) // 2
    wordline_y = (bitline_y + height // 2) // 10 * 10

    # the Q wire runs below the QB wire, so each flag sits at the height of the other half's wire
    for side, (access_device, pull_down, pull_up), bitline_x in zip((-1, 1), halves, (BL, BLB)):
        own_y, flag_y = wire_y if side < 0 else wire_y[::-1]

        def box(layer, u0, y0, u1, y1):
            sheet.box(layer, side * u0, y0, side * u1, y1)

        def square(layer, u, y, size):
            sheet.square(layer, side * u, y, size)

        # storage node: access device, pull-down and pull-up joined on Metal1
        node_strips = [access_device.strip(1), pull_down.strip(0), pull_up.strip(0)]
        box(METAL[1], node_strips[1][0], node_strips[0][2], node_strips[0][1], node_strips[0][3])
        bar = (min(strip[0] for strip in node_strips[1:]), max(strip[1] for strip in node_strips[1:]))
        box(METAL[1], bar[0], node_strips[1][2], bar[1], node_strips[2][3])

        # gate line from pull-down to pull-up, with a flag where the far node lands
        gate = pull_down.gate()
        box(GATPOLY, gate[0], gate[3], gate[1], pull_up.gate()[2])
        contact_u = bar[0] - M1_SPACE - ENDCAP - CONT_SIZE // 2
        box(GATPOLY, contact_u - POLY_PAD // 2, flag_y - POLY_PAD // 2, gate[1], flag_y + POLY_PAD // 2)
        square(CONT, contact_u, flag_y, CONT_SIZE)

        # node wire across the axis to the other half's flag
        sheet.box(METAL[1], side * bar[1], own_y - WIRE // 2, -side * (contact_u + CONT_SIZE // 2 + ENDCAP),
                  own_y + WIRE // 2)

        # pull-down source down to its VSS line on Metal2
        source = pull_down.strip(1)
        vss_u, source_y = (source[0] + source[1]) // 2, (source[2] + source[3]) // 2
        square(METAL[1], vss_u, source_y, SD_PAD)
        square(VIA[1], vss_u, source_y, VIA_SIZE)
        box(METAL[2], vss_u - M2_LINE // 2, 0, vss_u + M2_LINE // 2, height)

        # pull-up source to the VDD bar
        source = pull_up.strip(1)
        vdd_y = (source[2] + source[3]) // 2
        box(METAL[1], 0, vdd_y - VIA_SIZE // 2 - 10, source[1], vdd_y + VIA_SIZE // 2 + 10)

        # bitline: Metal2 jog from the access device's outer strip to the Metal4 line
        strip = access_device.strip(0)
        strip_u, line_u = (strip[0] + strip[1]) // 2, abs(bitline_x)
        square(METAL[1], strip_u, bitline_y, SD_PAD)
        square(VIA[1], strip_u, bitline_y, VIA_SIZE)
        box(METAL[2], min(strip_u, line_u) - JOG // 2, bitline_y - JOG // 2, max(strip_u, line_u) + JOG // 2,
            bitline_y + JOG // 2)
        square(VIA[2], line_u, bitline_y, VIA_SIZE)
        square(METAL[3], line_u, bitline_y, BIG_PAD)
        square(VIA[3], line_u, bitline_y, VIA_SIZE)

        # wordline contact above the access device
        gate = access_device.gate()
        gate_u = (gate[0] + gate[1]) // 2
        box(GATPOLY, gate[0], gate[3], gate[1], wordline_y)
        square(GATPOLY, gate_u, wordline_y, POLY_PAD)
        square(CONT, gate_u, wordline_y, CONT_SIZE)
        square(METAL[1], gate_u, wordline_y, SD_PAD)
        square(VIA[1], gate_u, wordline_y, VIA_SIZE)
        square(METAL[2], gate_u, wordline_y, BIG_PAD)
        square(VIA[2], gate_u, wordline_y, VIA_SIZE)

    # VDD line and well stripe on the axis, wordline across the cell
    sheet.square(VIA[1], 0, vdd_y, VIA_SIZE)
    sheet.box(METAL[2], -M2_LINE // 2, 0, M2_LINE // 2, height)
    sheet.box(NWELL, -WELL_WIDTH // 2, 0, WELL_WIDTH // 2, height)
    sheet.box(METAL[3], -half_width, wordline_y - TRACK // 2, half_width, wordline_y + TRACK // 2)

    sheet.lines = {"BL": [BL], "BLB": [BLB]}
    sheet.pins = {"BL": bitline_y, "BLB": bitline_y}
    sheet.track_y = {"WL": wordline_y}
    sheet.bottom, sheet.top = 0, height
    sheet.half_width, sheet.vss_u = half_width, vss_u
    return sheet


# tie rows

def draw_ties(layout, name, vss_u, rails):
    """A row of substrate and well ties across the array, between two cells or at its ends.

    The well tie sits on the N-well stripe and reaches 0.3 um down into the
    cell below, beside that cell's pull-ups. The substrate ties sit 1.5 um out,
    clear of both wells. With rails, Metal3 straps join the array's VSS and
    VDD lines to the slice's Metal5 rails.
    """
    sheet = Sheet(layout, name)
    well = Device(layout, "ntap1", {})
    tie = Device(layout, "ptap1", {})
    well_y = -300
    height = well_y + well.activ.height() + 240 + WELL_SPACE
    sheet.place(well.pcell, -well.activ.center().x, well_y - well.activ.bottom)
    sheet.square(VIA[1], 0, well_y + well.activ.height() // 2, VIA_SIZE)
    sheet.box(NWELL, -WELL_WIDTH // 2, 0, WELL_WIDTH // 2, height)
    sheet.box(METAL[2], -M2_LINE // 2, 0, M2_LINE // 2, height)

    tie_y = height // 2 - 300
    for side in (-1, 1):
        x = side * 1500
        sheet.place(tie.pcell, x - tie.activ.center().x, tie_y - tie.activ.center().y)
        sheet.box(METAL[1], x, tie_y - WIRE // 2, side * vss_u, tie_y + WIRE // 2)
        sheet.square(METAL[1], side * vss_u, tie_y, SD_PAD)
        sheet.square(VIA[1], side * vss_u, tie_y, VIA_SIZE)
        sheet.box(METAL[2], side * vss_u - M2_LINE // 2, 0, side * vss_u + M2_LINE // 2, height)

    sheet.lines, sheet.pins = {}, {}
    if rails:
        # strap heights clear of the bitline pads of the cell above
        for net, y, xs, joins in (("VSS", well_y + 400, VSS_RAILS, (-vss_u, vss_u)),
                                  ("VDD", well_y + 950, VDD_RAILS, (0,))):
            sheet.box(METAL[3], min(xs) - BIG_PAD // 2, y - 150, max(xs) + BIG_PAD // 2, y + 150)
            for x in joins:
                sheet.square(METAL[2], x, y, BIG_PAD)
                sheet.via(2, x, y)
            for x in xs:
                sheet.via(3, x, y)
                sheet.square(METAL[4], x, y, BIG_PAD)
                sheet.via(4, x, y)
            sheet.lines[net], sheet.pins[net] = xs, y
    sheet.bottom, sheet.top = 0, height
    return sheet


def draw_slice(layout, cells):
    netlist = cells["arasnap_slice"]
    blocks = draw_blocks(layout, cells)

    # stack the blocks, row 15 farthest from the periphery
    placed = [name for name in STACK if not name.startswith("ties")]
    if sorted(placed) != sorted(netlist["instances"]):
        raise ValueError(f"the stack {sorted(placed)} differs from the slice's instances {sorted(netlist['instances'])}")
    top = Sheet(layout, "arasnap_slice")
    y, attach, origins = 0, {}, {}
    for index, name in enumerate(STACK):
        if name.startswith("ties"):
            block = blocks[name]
            ports, nodes = list(block.lines), list(block.lines)
        else:
            instance = netlist["instances"][name]
            block = blocks[instance["cell"]]
            ports, nodes = cells[instance["cell"]]["ports"], instance["nodes"]
        origin = y - block.bottom
        top.place(block.cell, 0, origin)
        origins[name] = origin
        for port, net in zip(ports, nodes):
            level = 4 if port in METAL4_LINES else 5
            for x in block.lines.get(port, []):
                attach.setdefault((net, x, level), []).append(origin + block.pins[port])
        following = STACK[index + 1] if index + 1 < len(STACK) else None
        in_array = name in ARRAY and following in ARRAY
        y = origin + block.top + (0 if in_array else BLOCK_GAP)

    # column lines, and a label on each port
    labelled = set()
    for (net, x, level), ys in sorted(attach.items()):
        if level == 4:
            half = STRAP // 2
        else:
            half = RAIL // 2 if net in ("VDD", "VSS") and x in VSS_RAILS + VDD_RAILS else LINE // 2
        top.box(METAL[level], x - half, min(ys) - 250, x + half, max(ys) + 250)
        if net in netlist["ports"] and net not in labelled:
            top.label(level, net, x, min(ys))
            labelled.add(net)
    bitcell = blocks["arasnap_bitcell"]
    wordline = cells["arasnap_bitcell"]["ports"].index("WL")
    for row in range(16):
        name = f"XCELL{row}"
        net = netlist["instances"][name]["nodes"][wordline]
        top.label(3, net, 200 - bitcell.half_width, origins[name] + bitcell.track_y["WL"])
        labelled.add(net)
    unlabelled = set(netlist["ports"]) - labelled
    if unlabelled:
        raise ValueError(f"ports with no label: {sorted(unlabelled)}")
    return top


def main():
    technology = db.Technology.create_technology("sg13g2")
    technology.load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_slice(layout, read_cells())

    # keep only what the slice uses
    for index in list(layout.each_top_cell()):
        if index != top.cell.cell_index():
            layout.delete_cell_rec(index)
    output = ROOT / "build" / "layout" / "arasnap_slice.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.cell.dbbox()
    print(f"{output.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
