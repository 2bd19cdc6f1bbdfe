# Arasnap slice: column 15's 16 cells over bit 7's column-pair unit
import klayout.db as db

from arasnap_unit import BITLINES, STRAPS, UPPER_VSS, WIDTH, draw_unit, port_places
from draw import BIG_PAD, CONT, GATPOLY, METAL, NWELL, VIA, VIA_SIZE, Sheet, mos, read_cells, setup, tap, write

SD_PAD = 320            # Metal1 under Via1 on a contact strip, for the 0.09 um2 minimum area
TRACK = 220
BL, BLB = -2100, 2100   # over the cells' access devices
LINE = 200              # Metal4 bitlines and supply lines
BLOCK_GAP = 1200
AXIS = WIDTH * 3 // 4   # column 15 is the odd column of its unit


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
        self.device = mos(layout, spec["type"], spec["w"], spec["l"], 1)
        self.side = side

    def place(self, inner, bottom):
        self.inner, self.offset = inner, bottom - self.device.activ.bottom

    def place_gate(self, gate, bottom):
        """Puts the middle of the gate at u = gate."""
        self.place(gate - (self.device.activ.right - self.device.gates[0].center().x), bottom)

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
        box = self.device.strips[index]
        return self.u(box.right), self.u(box.left), self.y(box.bottom), self.y(box.top)

    def gate(self):
        poly = self.device.gates[0]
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
        wire_y[1] + WIRE // 2 + M1_SPACE - (pull_up.strips[0].bottom - pull_up.activ.bottom),
        wire_y[1] + POLY_PAD // 2 + POLY_TO_ACTIV,
        nmos_top + 2 * WELL_SPACE)
    for _, pull_down, pull_up in halves:
        pull_up.place_gate(sum(pull_down.gate()[:2]) // 2, pmos_bottom)
    height = max(half[2].top for half in halves) + 2 * WELL_SPACE
    if halves[0][2].inner < ACTIV_SPACE // 2:
        raise ValueError("arasnap_bitcell: the pull-ups overlap at the axis")

    for half in halves:
        for part in half:
            sheet.cell.insert(db.CellInstArray(part.device.cell.cell_index(), part.trans()))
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

def draw_ties(layout, name, vss_u, rails=None):
    """A row of substrate and well ties across the array, between two cells or at its ends.

    The well tie sits on the N-well stripe and reaches 0.3 um down into the
    cell below, beside that cell's pull-ups. The substrate ties sit 1.5 um out,
    clear of both wells. With rails, Metal3 straps join the array's VSS and
    VDD lines to the unit's supply lines, which come up on Metal4 at x = rails.
    """
    sheet = Sheet(layout, name)
    well = tap(layout, "ntap1")
    tie = tap(layout, "ptap1")
    well_y = -300
    height = well_y + well.activ.height() + 240 + WELL_SPACE
    sheet.place(well.cell, -well.activ.center().x, well_y - well.activ.bottom)
    sheet.square(VIA[1], 0, well_y + well.activ.height() // 2, VIA_SIZE)
    sheet.box(NWELL, -WELL_WIDTH // 2, 0, WELL_WIDTH // 2, height)
    sheet.box(METAL[2], -M2_LINE // 2, 0, M2_LINE // 2, height)

    tie_y = height // 2 - 300
    for side in (-1, 1):
        x = side * 1500
        sheet.place(tie.cell, x - tie.activ.center().x, tie_y - tie.activ.center().y)
        sheet.box(METAL[1], x, tie_y - WIRE // 2, side * vss_u, tie_y + WIRE // 2)
        sheet.square(METAL[1], side * vss_u, tie_y, SD_PAD)
        sheet.square(VIA[1], side * vss_u, tie_y, VIA_SIZE)
        sheet.box(METAL[2], side * vss_u - M2_LINE // 2, 0, side * vss_u + M2_LINE // 2, height)

    sheet.lines, sheet.pins = {}, {}
    if rails:
        # strap heights clear of the bitline pads of the cell above
        for net, y, joins in (("VSS", well_y + 400, (-vss_u, vss_u)), ("VDD", well_y + 950, (0,))):
            xs = joins + (rails[net],)
            sheet.box(METAL[3], min(xs) - BIG_PAD // 2, y - 150, max(xs) + BIG_PAD // 2, y + 150)
            for x in joins:
                sheet.square(METAL[2], x, y, BIG_PAD)
                sheet.via(2, x, y)
            sheet.via(3, rails[net], y)
            sheet.pins[net] = y
    sheet.bottom, sheet.top = 0, height
    return sheet


def draw_slice(layout, cells):
    netlist = cells["arasnap_slice"]
    unit = draw_unit(layout, cells, labels=False)
    bitcell = draw_bitcell(layout, cells["arasnap_bitcell"])
    if AXIS + BL != BITLINES["BL1"] or AXIS + BLB != BITLINES["BLB1"]:
        raise ValueError("the unit's odd bitlines are not where the bitcell puts them")
    rails = {"VSS": UPPER_VSS - AXIS, "VDD": STRAPS["VDD"][0] - AXIS}
    ties = draw_ties(layout, "arasnap_ties", bitcell.vss_u)
    ties_rails = draw_ties(layout, "arasnap_ties_rails", bitcell.vss_u, rails)

    # the array from the unit up, row 15 farthest from it, tie rows at both ends and in the middle
    top = Sheet(layout, "arasnap_slice")
    top.place(unit.sheet.cell, 0, 0)
    stack = [ties_rails] + [bitcell] * 8 + [ties] + [bitcell] * 8 + [ties]
    y = unit.top + BLOCK_GAP
    rows, pins = [], []
    for block in stack:
        top.place(block.cell, AXIS, y)
        if block is bitcell:
            rows.append(y)
            pins.append(y + block.pins["BL"])
        if block is ties_rails:
            supply = {net: y + block.pins[net] for net in ("VSS", "VDD")}
        y += block.top

    # column 15's bitlines continue the unit's, and the supplies come up to the first tie row
    for x in (BL, BLB):
        top.box(METAL[4], AXIS + x - LINE // 2, unit.top - 400, AXIS + x + LINE // 2, max(pins) + 250)
    for net, x in rails.items():
        top.box(METAL[4], AXIS + x - LINE // 2, unit.top - 400, AXIS + x + LINE // 2, supply[net] + 145)

    # ports
    wordline = cells["arasnap_bitcell"]["ports"].index("WL")
    for row, origin in enumerate(rows):
        net = netlist["instances"][f"XCELL{row}"]["nodes"][wordline]
        top.label(3, net, AXIS + 200 - bitcell.half_width, origin + bitcell.track_y["WL"])
    names = {"BL0": "BL14", "BLB0": "BLB14", "BL1": "BL", "BLB1": "BLB"}
    for net, (metal, x, y) in port_places(unit).items():
        top.label(metal, names.get(net, net), x, y)
    labelled = {f"WL{row}" for row in range(16)} | {names.get(net, net) for net in port_places(unit)}
    if labelled != set(netlist["ports"]):
        raise ValueError(f"ports and labels differ: {sorted(labelled ^ set(netlist['ports']))}")
    return top


def main():
    layout = setup()
    cells = read_cells("bitcell", "precharge", "colmux", "wdrv", "senseamp", "unit", "slice")
    top = draw_slice(layout, cells)
    write(layout, top.cell, "arasnap_slice")


if __name__ == "__main__":
    main()
