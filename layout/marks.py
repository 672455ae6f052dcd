import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def bodies(layout, top, prefixes):
    region = db.Region()
    iterator = top.begin_shapes_rec(layout.layer(*POLYRES))
    while not iterator.at_end():
        if iterator.cell().name.startswith(prefixes):
            region.insert(iterator.shape().polygon.transformed(iterator.trans()))
        iterator.next()
    return region


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: marks.py IN.gds [OUT.gds]")
    source = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) == 3 else source

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    unit = layout.dbu

    # The kit's PCells draw nSD coincident with pSD on rhigh, and EXTBlock
    # 0.02 um outside pSD on both kinds. The pSD taken here is Magic's own,
    # merged across the hierarchy, so the marks follow its bridging too.
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    rhigh = bodies(layout, top, ("rhigh",))
    resistors = rhigh + bodies(layout, top, ("rppd",))

    nsd = psd.interacting(rhigh)
    extblock = psd.interacting(resistors).sized(round(0.02 / unit)).merged()

    top.shapes(layout.layer(*NSD)).insert(nsd)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    layout.write(target)
    print(f"{target}: nSD over {rhigh.count()} rhigh, EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    main()
