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
PIN = {3: (30, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# Dimensions are in nm. Every device sits in one row with its S/D terminals
# taken up on Metal2 and its gate on Metal1. Each net gets a horizontal Metal3
# track in the S/D band, the gate band above it, or both, joined by a Metal4
# strap. Column lines run vertically on Metal5.
VIA_SIZE = 190
PAD = 290               # via pad, 50 nm around the via
SD_PAD = 320            # Metal1 under Via1 on a contact strip, for the 0.09 um2 minimum area
BIG_PAD = 390           # lone Metal2 pad, for the 0.144 um2 minimum area
TRACK = 220
PITCH = 440
STUB = 220              # Metal2 S/D riser
GATE_STUB = 230         # Metal1 gate riser, 20 nm around Via1
STRAP = 300             # Metal4 strap
LINE = 300              # Metal5 column line
STRAP_PITCH = 700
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
    """One finger of a MOS device, or a tap, as drawn by its PCell."""

    def __init__(self, layout, kind, nets, w=None, l=None):
        self.kind, self.nets = kind, nets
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
        self.strips = sorted({box.center().x for box in metal})
        poly = shape_boxes(self.pcell, GATPOLY)
        self.poly = poly[0] if poly else None
        if kind in ("nmos", "pmos") and len(self.strips) != 2:
            raise RuntimeError(f"{kind} w={w} l={l}: expected two contact strips, got {self.strips}")


def finger_counts(order):
    counts = {}
    for entry in order:
        if isinstance(entry, str) and entry not in ("ptap", "ntap"):
            counts[entry] = counts.get(entry, 0) + 1
    return counts


# blocks

def place_row(layout, name, netlist, order):
    """Fingers and taps of one block, left to right, with their x offsets.

    order lists instance names, one entry a finger (an instance named k times
    is split into k equal fingers), taps as "ptap" or "ntap", and dummies as
    ("dummy", instance).
    """
    devices = netlist["devices"]
    missing = set(devices) - set(finger_counts(order))
    if missing:
        raise ValueError(f"{name}: devices not placed: {sorted(missing)}")
    counts = finger_counts(order)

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
            spec = devices[entry]
            if spec["b"] != ("VSS" if spec["type"] == "nmos" else "VDD"):
                raise ValueError(f"{name}.{entry}: bulk {spec['b']} is not the rail that the row ties")
            width = spec["w"] // counts[entry]
            if width * counts[entry] != spec["w"]:
                raise ValueError(f"{name}.{entry}: {spec['w']} nm does not split into {counts[entry]} fingers")
            item = Device(layout, spec["type"], {"sd": [spec["d"], spec["s"]], "g": spec["g"]},
                          width, spec["l"])
        if previous is not None:
            if item.well != previous.well:
                x += WELL_GAP
            elif "tap" in item.kind or "tap" in previous.kind:
                x += TAP_GAP
            else:
                x += SAME_WELL_GAP
        item.x = x - item.activ.left
        x += item.activ.width()
        row.append(item)
        previous = item
    return row


def draw_block(layout, name, netlist, order, lines, jumpers=None, spans=None, pitch_gap=None, row=None):
    """One block as a row of devices under its two track bands.

    lines maps a port to the x of each Metal5 column line that it meets.
    """
    sheet = Sheet(layout, name)
    row = row or place_row(layout, name, netlist, order)
    jumpers = jumpers or {}
    spans = spans or {}

    # gate contacts sit above the S/D metal
    for item in row:
        sheet.place(item.pcell, item.x, 0)
        if item.poly is not None:
            item.gate_x = item.x + item.poly.center().x
            item.gate_y = max(item.sd_top + 200 + 130, item.activ.top + 140 + 80 + 10)
        else:
            item.gate_x = None
    row_top = max(max(item.activ.top, item.gate_y + 150 if item.gate_x else 0) for item in row)

    # terminals per band
    sd_terms, gate_terms = {}, {}
    for item in row:
        if item.kind in ("nmos", "pmos"):
            for strip, net in zip(item.strips, item.nets["sd"]):
                sd_terms.setdefault(net, []).append((item.x + strip, item.sd_top - PAD // 2))
            gate_terms.setdefault(item.nets["g"], []).append((item.gate_x, item.gate_y))
        else:
            center = item.activ.center()
            sd_terms.setdefault("VSS" if item.kind == "ptap1" else "VDD", []).append(
                (item.x + center.x, center.y))

    # track heights, S/D band then gate band
    sd_nets = sorted(sd_terms, key=lambda net: min(x for x, _ in sd_terms[net]))
    gate_nets = sorted(gate_terms, key=lambda net: min(x for x, _ in gate_terms[net]))
    sd_base = row_top + 400
    sd_y = {net: sd_base + i * PITCH for i, net in enumerate(sd_nets)}
    gate_base = sd_base + (len(sd_nets) - 1) * PITCH + 600
    gate_y = {net: gate_base + i * PITCH for i, net in enumerate(gate_nets)}
    top = gate_base + (len(gate_nets) - 1) * PITCH + PAD

    # S/D risers on Metal2
    for net, terms in sd_terms.items():
        for tx, ty in terms:
            sheet.square(METAL[1], tx, ty, SD_PAD)
            sheet.via(1, tx, ty)
            sheet.box(METAL[2], tx - STUB // 2, ty - PAD // 2, tx + STUB // 2, sd_y[net] + PAD // 2)
            sheet.via(2, tx, sd_y[net])

    # gate contacts and risers on Metal1
    for item in row:
        if item.gate_x is None:
            continue
        gx, gy = item.gate_x, item.gate_y
        poly = item.poly
        sheet.box(GATPOLY, item.x + poly.left, poly.top, item.x + poly.right, gy)
        sheet.square(GATPOLY, gx, gy, 300)
        sheet.square(CONT, gx, gy, 160)
        sheet.square(METAL[1], gx, gy, 260)
        ty = gate_y[item.nets["g"]]
        sheet.box(METAL[1], gx - GATE_STUB // 2, gy, gx + GATE_STUB // 2, ty + PAD // 2)
        sheet.via(1, gx, ty)
        sheet.square(METAL[2], gx, ty, BIG_PAD)
        sheet.via(2, gx, ty)

    # Metal4 straps: at each column line, and where a net needs both bands
    straps = {}
    for net, xs in lines.items():
        straps[net] = list(xs)
    taken = [x for xs in straps.values() for x in xs]
    for net in sd_nets:
        if net in gate_y and net not in straps:
            if net in jumpers:
                x = jumpers[net]
            else:
                terms = sd_terms[net] + gate_terms[net]
                start = sum(tx for tx, _ in terms) // len(terms) // 10 * 10
                x = next(start + step * sign for step in range(0, 200000, 100) for sign in (1, -1)
                         if all(abs(start + step * sign - other) >= STRAP_PITCH for other in taken))
            straps[net] = [x]
            taken.append(x)

    pins = {}
    for net, xs in straps.items():
        ys = [band[net] for band in (sd_y, gate_y) if net in band]
        if not ys:
            raise ValueError(f"{name}: column line for {net}, which no device here touches")
        for sx in xs:
            low, high = min(ys) - 250, max(ys) + 250
            sheet.box(METAL[4], sx - STRAP // 2, low, sx + STRAP // 2, high)
            for y in ys:
                sheet.via(3, sx, y)
            if net in lines:
                sheet.via(4, sx, ys[0])
        pins[net] = ys[0]

    # Metal3 tracks from end to end of what they join
    for band, terms in ((sd_y, sd_terms), (gate_y, gate_terms)):
        for net, y in band.items():
            xs = [tx for tx, _ in terms[net]] + straps.get(net, [])
            x0, x1 = min(xs) - PAD // 2, max(xs) + PAD // 2
            if net in spans:
                x0, x1 = min(x0, spans[net][0]), max(x1, spans[net][1])
            sheet.box(METAL[3], x0, y - TRACK // 2, x1, y + TRACK // 2)

    # one N-well over each run of PMOS and well ties
    runs, current = [], []
    for item in row + [None]:
        if item is not None and item.well == "n":
            current.append(item)
        elif current:
            runs.append(current)
            current = []
    for run in runs:
        x0 = run[0].x + run[0].activ.left - NWELL_OVER
        x1 = run[-1].x + run[-1].activ.right + NWELL_OVER
        if pitch_gap is not None:
            sheet.box(NWELL, x0, -NWELL_OVER, x1, top + pitch_gap)
        else:
            sheet.box(NWELL, x0, -NWELL_OVER, x1, max(item.activ.top for item in run) + NWELL_OVER)

    sheet.row = row
    sheet.lines = lines
    sheet.pins = pins
    sheet.gate_y = gate_y
    sheet.sd_y = sd_y
    sheet.bottom = -NWELL_OVER
    sheet.top = top if pitch_gap is None else top + pitch_gap
    return sheet


# column

BITCELL = ["ptap", "XPGQ", "XPDQ", "XPUQ", "ntap", "XPUB", "XPDB", "XPGB", "ptap"]
PRECHARGE = ["ntap", "XPBL", "XPEQ", "XPBLB", "ntap"]
COLMUX = ["ptap", "XNBL", "XNBLB", "XPBL", "XPBLB", "ntap"]
WDRV = ["ptap", "XNDB", "XNDLD", "XNDLE", "XNDBE", "XNDBD", "ptap", "XPDB", "ntap"]

# The input pair is split into four 1 um fingers each, ABBAABBA, between
# dummies. The latch and reset pairs mirror about their centres.
SENSEAMP = [
    "ptap", "XNSB", "XNSD", "XNT1", "ptap",
    ("dummy", "XNIN"), "XNIN", "XNINB", "XNINB", "XNIN", "XNIN", "XNINB", "XNINB", "XNIN", ("dummy", "XNIN"),
    "ptap", "XNRA", "XNLA", "XNLB", "XNRB", "ptap",
    "XNSA", "XNSB2", "XNQ1", "XNQ2", "XNB1", "XNB2", "XNB3", "XNO", "ptap",
    "ntap", "XPDL", "XPDEQ", "XPDLB", "XPSB", "XPSD", "XPRN", "XPRP", "ntap",
    "XPT2", "XPT2", "XPLA", "XPLB", "XPSA", "XPSB2", "ntap",
    "XPQ1", "XPQ2", "XPB1", "XPB2", "XPB3", "XPO", "XPO", "ntap",
]

STACK = ["XSA", "XWDRV", "XMUX14", "XMUX15", "XPRE"] + [f"XCELL{row}" for row in range(16)]
RAIL = 1000


def draw_slice(layout, cells):
    netlist = cells["arasnap_slice"]

    # bitcell first, the column lines are set about its axis
    bitcell_row = place_row(layout, "arasnap_bitcell", cells["arasnap_bitcell"], BITCELL)
    left = bitcell_row[0].x + bitcell_row[0].activ.left
    right = bitcell_row[-1].x + bitcell_row[-1].activ.right
    axis = (left + right) // 2

    # Metal5 lines, BL and BLB beside each other between two VSS shields
    vss, vdd = axis - 4850, axis - 3450
    bl, blb = axis - 350, axis + 350
    shields = [axis - 1050, axis + 1050]
    dl, dlb, pch = axis - 1750, axis + 1750, axis - 2450
    stubs = [axis + 2450, axis + 3150, axis + 3850]
    width = {vss: RAIL, vdd: RAIL}

    edge = (vss - RAIL, right + 3000)
    blocks = {
        "arasnap_bitcell": draw_block(
            layout, "arasnap_bitcell", cells["arasnap_bitcell"], BITCELL,
            {"BL": [bl], "BLB": [blb], "VSS": [vss] + shields, "VDD": [vdd]},
            jumpers={"Q": dl, "QB": dlb}, spans={"WL": edge}, pitch_gap=300, row=bitcell_row),
        "arasnap_precharge": draw_block(
            layout, "arasnap_precharge", cells["arasnap_precharge"], PRECHARGE,
            {"BL": [bl], "BLB": [blb], "PCH_N": [pch], "VDD": [vdd]}),
        "arasnap_colmux": draw_block(
            layout, "arasnap_colmux", cells["arasnap_colmux"], COLMUX,
            {"BL": [bl], "BLB": [blb], "DL": [dl], "DLB": [dlb], "SEL": [stubs[0]], "SELB": [stubs[1]],
             "VDD": [vdd], "VSS": [vss] + shields}),
        "arasnap_wdrv": draw_block(
            layout, "arasnap_wdrv", cells["arasnap_wdrv"], WDRV,
            {"DL": [dl], "DLB": [dlb], "D": [stubs[0]], "WEN": [stubs[1]], "VDD": [vdd], "VSS": [vss]}),
        "arasnap_senseamp": draw_block(
            layout, "arasnap_senseamp", cells["arasnap_senseamp"], SENSEAMP,
            {"DL": [dl], "DLB": [dlb], "PCH_N": [pch], "SAE": [stubs[0]], "RST_N": [stubs[1]],
             "Q": [stubs[2]], "VDD": [vdd], "VSS": [vss]}),
    }

    # stack the blocks, row 15 farthest from the periphery
    top = Sheet(layout, "arasnap_slice")
    y, attach, placed = 0, {}, {}
    for name in STACK:
        instance = netlist["instances"][name]
        block = blocks[instance["cell"]]
        origin = y - block.bottom
        top.place(block.cell, 0, origin)
        placed[name] = origin
        ports = cells[instance["cell"]]["ports"]
        for port, net in zip(ports, instance["nodes"]):
            for x in block.lines.get(port, []):
                attach.setdefault((net, x), []).append(origin + block.pins[port])
        y = origin + block.top + (0 if name.startswith("XCELL") else BLOCK_GAP)

    # column lines and port labels
    labelled = set()
    for (net, x), ys in sorted(attach.items()):
        half = width.get(x, LINE) // 2
        top.box(METAL[5], x - half, min(ys) - 250, x + half, max(ys) + 250)
        if net in netlist["ports"] and net not in labelled:
            top.label(5, net, x, min(ys))
            labelled.add(net)
    cell = blocks["arasnap_bitcell"]
    for row in range(16):
        name = f"XCELL{row}"
        net = netlist["instances"][name]["nodes"][cells["arasnap_bitcell"]["ports"].index("WL")]
        top.label(3, net, edge[0] + 200, placed[name] + cell.gate_y["WL"])
        labelled.add(net)
    unlabelled = set(netlist["ports"]) - labelled
    if unlabelled:
        raise ValueError(f"ports with no label: {sorted(unlabelled)}")
    return top


def main():
    os.environ.setdefault("PYTHONPYCACHEPREFIX", str(ROOT / "build" / "pycache"))
    technology = db.Technology.create_technology("sg13g2")
    technology.load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_cells()
    top = draw_slice(layout, cells)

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
