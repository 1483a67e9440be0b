"""Add EXTBlock (111/0), which Magic leaves out, to every rppd cell of a GDS that Magic wrote."""
import sys

import klayout.db as db

PSD, SALBLOCK, EXTBLOCK = (14, 0), (28, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, salblock = (layout.find_layer(*pair) for pair in (PSD, SALBLOCK))
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        # as the kit's PCell: over the salicide block on the body and over the pSD of both heads
        marker = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(marker.merged())
        count += 1
    if count == 0:
        print(f"{path}: no rppd cell", file=sys.stderr)
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
