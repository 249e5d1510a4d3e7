import sys

import klayout.db as db

POLY = (5, 0)
RESISTOR_BODY = (52, 0)
SALICIDE_BLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# The layers that Magic leaves out of each resistor cell, by the cell's name. An rppd lies in
# pSD and must get no nSD, or the kit's decks read it as an rhigh.
MISSING = {
    "rhigh": (NSD, EXTBLOCK),
    "rppd": (EXTBLOCK,),
}


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    margin = round(0.18 / dbu)
    marked = {kind: 0 for kind in MISSING}
    # Without these layers the kit's decks see no resistor. They are drawn over the heads and
    # the body, and EXTBlock also over the salicide block, as in the kit's own cells.
    for cell in layout.each_cell():
        kind = next((name for name in MISSING if cell.name.startswith(name)), None)
        if kind is None:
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
        for layer in MISSING[kind]:
            shapes = block.merged() if layer == EXTBLOCK else cover
            cell.shapes(layout.layer(*layer)).insert(shapes)
        marked[kind] += 1
    layout.write(target)
    print(", ".join(f"{kind} cells marked: {count}" for kind, count in marked.items()))


if __name__ == "__main__":
    main()
