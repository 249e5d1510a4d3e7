import sys

import klayout.db as db

POLY = (5, 0)
RESISTOR_BODY = (52, 0)
SALICIDE_BLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    margin = round(0.18 / dbu)
    marked = 0
    # Magic writes its rhigh cells without EXTBlock and nSD, and without them the kit's decks
    # see no resistor. Both are drawn here over the heads and the body, as in the kit's own cell.
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        region = db.Region()
        for layer in (POLY, RESISTOR_BODY):
            index = layout.find_layer(*layer)
            if index is not None:
                region.insert(cell.shapes(index))
        if region.is_empty():
            sys.exit(f"{cell.name}: no poly found")
        cover = db.Region(region.bbox()).sized(margin)
        block = cover.dup()
        index = layout.find_layer(*SALICIDE_BLOCK)
        if index is not None:
            block.insert(cell.shapes(index))
        cell.shapes(layout.layer(*NSD)).insert(cover)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
        marked += 1
    layout.write(target)
    print(f"rhigh cells marked: {marked}")


if __name__ == "__main__":
    main()
