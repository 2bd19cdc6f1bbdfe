# Shared drawing helpers: kit PCells, via stacks, port labels and the netlist reader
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
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# nm
VIA_SIZE = 190
VIA_PAD = 290           # 50 nm beyond the via on every side
BIG_PAD = 390           # a lone pad of Metal2 to Metal5, for the 0.144 um2 minimum area


def um(value):
    return int(round(value * 1000))


def si(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def setup():
    """Loads the kit's technology and registers its PCell library SG13_dev."""
    technology = db.Technology.create_technology("sg13g2")
    technology.load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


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


def read_cells(*names):
    cells = {}
    for name in names:
        cells.update(read_netlist(ROOT / "cells" / f"arasnap_{name}.sp"))
    return cells


def flatten(cells, name, prefix="", nets=None, owners=None):
    """MOS devices of a subcircuit, flat, named by instance path (XSA.XNIN).

    Inner nets keep their own names, which must then differ between instances.
    """
    cell = cells[name]
    nets = nets or {port: port for port in cell["ports"]}
    owners = {} if owners is None else owners

    def net(local):
        if local in nets:
            return nets[local]
        if owners.setdefault(local, prefix) != prefix:
            raise ValueError(f"inner net {local} of {prefix} is also one of {owners[local]}")
        return local

    devices = {}
    for device, spec in cell["devices"].items():
        devices[prefix + device] = {**spec, **{key: net(spec[key]) for key in "dgsb"}}
    for instance, spec in cell["instances"].items():
        child = cells[spec["cell"]]
        inner = {port: net(node) for port, node in zip(child["ports"], spec["nodes"])}
        devices.update(flatten(cells, spec["cell"], f"{prefix}{instance}.", inner, owners))
    return devices


# drawing

class Sheet:
    """A cell with shortcuts for boxes, via stacks and labels."""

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

    def stack(self, x, y, bottom, top, pad=VIA_PAD):
        """Vias from Metal bottom to Metal top at one point, with a pad on each metal between."""
        for level in range(bottom, top):
            self.via(level, x, y)
            if level > bottom:
                self.square(METAL[level], x, y, pad)

    def label(self, level, text, x, y):
        index = self.layout.layer(*PIN[level])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        self.square(PIN[level], x, y, 200)

    def place(self, child, x, y, flip=False):
        """An instance whose origin lands at (x, y), upside down if flip is set."""
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(0, flip, x, y)))


def shape_boxes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]


class PCell:
    """One kit PCell with the places of its contact strips and gates, in its own coordinates."""

    def __init__(self, layout, kind, **params):
        self.kind = kind
        self.cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if self.cell is None:
            raise RuntimeError(f"PCell {kind} {params} not drawn")
        self.activ = db.Box()
        for box in shape_boxes(self.cell, ACTIV):
            self.activ += box
        strips = {}
        for box in shape_boxes(self.cell, METAL[1]):
            strips[box.center().x] = box
        self.strips = [strips[x] for x in sorted(strips)]
        gates = {box.left: box for box in shape_boxes(self.cell, GATPOLY)}
        self.gates = [gates[x] for x in sorted(gates)]


def mos(layout, kind, w, l, fingers):
    """A MOS PCell of fingers equal fingers of w nm each, l nm long."""
    if w < 300 and w % 10:
        raise ValueError(f"{kind} finger of {w} nm: under 0.3 um it must be a multiple of 10 nm")
    cell = PCell(layout, kind, w=f"{w * fingers / 1000:g}u", l=f"{l / 1000:g}u", ng=fingers)
    if len(cell.strips) != fingers + 1 or len(cell.gates) < fingers:
        raise RuntimeError(f"{kind} w={w} l={l} ng={fingers}: {len(cell.strips)} strips, {len(cell.gates)} gates")
    return cell


def tap(layout, kind):
    """A substrate (ptap1) or well (ntap1) tie; the well tie is 1 um wide for NBL.a."""
    size = "1u" if kind == "ntap1" else "0.5u"
    return PCell(layout, kind, w=size, l=size)


def keep_only(layout, top):
    for index in list(layout.each_top_cell()):
        if index != top.cell_index():
            layout.delete_cell_rec(index)


def write(layout, top, name):
    keep_only(layout, top)
    output = ROOT / "build" / "layout" / f"{name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"{output.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
    return output
