# Eight column-pair units abutted, bits 0 to 7 from the left, as they sit under the array
from arasnap_unit import ACROSS, WIDTH, draw_unit, port_places
from draw import Sheet, read_cells, setup, write


def main():
    layout = setup()
    cells = read_cells("precharge", "colmux", "wdrv", "senseamp", "unit", "unit_x8")
    unit = draw_unit(layout, cells, labels=False)
    tile = Sheet(layout, "arasnap_unit_x8")
    ports = cells["arasnap_unit_x8"]["ports"]
    labelled = set()
    for bit in range(8):
        left = bit * WIDTH
        tile.place(unit.sheet.cell, left, 0)

        # each unit's own ports, named for its bit and columns
        for net, (metal, x, y) in port_places(unit).items():
            if net in ACROSS:
                continue
            name = f"{net[:-1]}{2 * bit + int(net[-1])}" if net.startswith("BL") else f"{net}{bit}"
            tile.label(metal, name, left + x, y)
            labelled.add(name)

    for net in ACROSS:
        metal, x, y = port_places(unit)[net]
        tile.label(metal, net, x, y)
        labelled.add(net)
    if set(ports) != labelled:
        raise ValueError(f"ports and labels differ: {sorted(set(ports) ^ labelled)}")
    write(layout, tile.cell, "arasnap_unit_x8")


if __name__ == "__main__":
    main()
