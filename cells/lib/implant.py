import math
import sys

import klayout.db as db

PSD = (14, 0)
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record that opens every GDSII stream
NUMBERS = ("WIDTH", "BAND_LOW", "BAND_HIGH", "TIE_LOW", "TIE_HIGH", "OVERHANG")
USAGE = "GDS CELL " + " ".join(NUMBERS)


def refuse(message):
    raise SystemExit(f"implant: {message}")


# ARGUMENTS

def number(name, word):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        refuse(f"{name} must be a number, got '{word}'")
    return value


def parse(arguments):
    if len(arguments) != 2 + len(NUMBERS):
        refuse(f"takes {2 + len(NUMBERS)} arguments ({USAGE}, in um), got {len(arguments)}")
    path, cell_name = arguments[:2]
    words = dict(zip(NUMBERS, arguments[2:]))
    values = {name: number(name, word) for name, word in words.items()}

    if values["WIDTH"] <= 0:
        refuse(f"WIDTH must be above 0, got '{words['WIDTH']}'")
    if values["OVERHANG"] < 0:
        refuse(f"OVERHANG must not be negative, got '{words['OVERHANG']}'")
    for low, high in (("BAND_LOW", "BAND_HIGH"), ("TIE_LOW", "TIE_HIGH")):
        if values[low] >= values[high]:
            refuse(f"{low} {words[low]} is not below {high} {words[high]}")

    band = (values["BAND_LOW"], values["BAND_HIGH"])
    tie = (values["TIE_LOW"], values["TIE_HIGH"])
    return path, cell_name, values["WIDTH"], band, tie, values["OVERHANG"]


# GDS

def read_gds(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        refuse(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        refuse(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError:
        refuse(f"{path} is a damaged GDS file")
    return layout


# IMPLANT

def add_psd(path, cell_name, width, band, tie, overhang):
    layout = read_gds(path)
    if not layout.has_cell(cell_name):
        refuse(f"{path} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    layer = layout.layer(*PSD)
    boxes = [db.DBox(-overhang, low, width + overhang, high) for low, high in (band, tie)]

    # Magic draws pSD only around pMOS diffusion and the substrate tie, so any
    # other pSD is a layout fault that the added boxes would hide.
    allowed = db.Region()
    for box in boxes:
        allowed.insert(box.to_itype(layout.dbu))
    stray = db.Region(cell.begin_shapes_rec(layer)) - allowed
    if not stray.is_empty():
        pieces = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in stray.merged().each()),
                        key=lambda box: (box.bottom, box.left))
        places = [f"  x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f}" for box in pieces]
        refuse(f"{cell_name} has pSD outside the band and the tie strip:\n" + "\n".join(places))

    for box in boxes:
        cell.shapes(layer).insert(box)
    layout.write(path)


if __name__ == "__main__":
    add_psd(*parse(sys.argv[1:]))
