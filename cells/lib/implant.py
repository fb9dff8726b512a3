import sys

import klayout.db as db

PSD = (14, 0)


def add_band(path, cell_name, width, BAND_Y, TIE_Y, OVERHANG):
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
    if len(sys.argv) != 9:
        raise SystemExit("usage: implant.py GDS CELL WIDTH BAND_LOW BAND_HIGH TIE_LOW TIE_HIGH OVERHANG (um)")
    numbers = [float(word) for word in sys.argv[3:]]
    add_band(sys.argv[1], sys.argv[2], numbers[0], tuple(numbers[1:3]), tuple(numbers[3:5]), numbers[5])
