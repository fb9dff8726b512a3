import sys

import klayout.db as db

# The kit's pSD over the pMOS row and over the substrate tie, 0.07 um past each
# cell edge as in its own cells (um)
BAND_Y = (1.76, 3.60)
TIE_Y = (-0.18, 0.18)
OVERHANG = 0.07
PSD = (14, 0)


def add_band(path, cell_name, width):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(cell_name):
        raise SystemExit(f"implant: {path} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    layer = layout.layer(*PSD)
    band = db.Region(db.DBox(-OVERHANG, BAND_Y[0], width + OVERHANG, BAND_Y[1]).to_itype(layout.dbu))
    row = db.Region(db.DBox(-10.0, 1.0, width + 10.0, 3.62).to_itype(layout.dbu))
    drawn = db.Region(cell.begin_shapes_rec(layer)).interacting(row)
    beyond = drawn - band
    if not beyond.is_empty():
        box = beyond.bbox().to_dtype(layout.dbu)
        raise SystemExit(f"implant: {cell_name} has pSD outside the band at {box}")
    tie = db.Region(db.DBox(-OVERHANG, TIE_Y[0], width + OVERHANG, TIE_Y[1]).to_itype(layout.dbu))
    floor = db.Region(db.DBox(-10.0, -1.0, width + 10.0, 0.5).to_itype(layout.dbu))
    beyond = db.Region(cell.begin_shapes_rec(layer)).interacting(floor) - tie
    if not beyond.is_empty():
        box = beyond.bbox().to_dtype(layout.dbu)
        raise SystemExit(f"implant: {cell_name} has pSD outside the tie strip at {box}")
    for low, high in (BAND_Y, TIE_Y):
        cell.shapes(layer).insert(db.DBox(-OVERHANG, low, width + OVERHANG, high))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: implant.py GDS CELL WIDTH_UM")
    add_band(sys.argv[1], sys.argv[2], float(sys.argv[3]))
