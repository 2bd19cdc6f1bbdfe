# Eight column-pair units abutted, bits 0 to 7 from the left, as they sit under the array
from arasnap_unit import ACROSS, BITLINES, DATA_LINES, STRAPS, WIDTH, draw_unit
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
        names = {"BL0": f"BL{2 * bit}", "BLB0": f"BLB{2 * bit}", "BL1": f"BL{2 * bit + 1}",
                 "BLB1": f"BLB{2 * bit + 1}"}
        for net, x in BITLINES.items():
            tile.label(4, names[net], left + x, unit.top - 200)
        for net, x in zip(("DL", "DLB"), DATA_LINES):
            tile.label(4, f"{net}{bit}", left + x, unit.data_label_y)
        for net in ("Q", "D"):
            tile.label(4, f"{net}{bit}", left + STRAPS[net][0], 200)
        labelled |= set(names.values()) | {f"DL{bit}", f"DLB{bit}", f"Q{bit}", f"D{bit}"}

    for net in ACROSS:
        tile.label(3, net, 200, unit.level(net, 0))
        labelled.add(net)
    if set(ports) != labelled:
        raise ValueError(f"ports and labels differ: {sorted(set(ports) ^ labelled)}")
    write(layout, tile.cell, "arasnap_unit_x8")


if __name__ == "__main__":
    main()
