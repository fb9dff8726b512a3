import sys

import klayout.db as db

PSD = (14, 0)


def write(path, cell_name, numbers):
    if len(numbers) % 4:
        raise SystemExit("implant_gds: pSD boxes take four numbers each")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    layer = layout.layer(*PSD)
    for index in range(0, len(numbers), 4):
        cell.shapes(layer).insert(db.DBox(*(float(word) for word in numbers[index:index + 4])))
    layout.write(path)


def show(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*PSD)).each()]
    for box in sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right)):
        print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


if __name__ == "__main__":
    command, path, cell_name = sys.argv[1:4]
    if command == "write":
        write(path, cell_name, sys.argv[4:])
    elif command == "psd":
        show(path, cell_name)
    else:
        raise SystemExit(f"implant_gds: unknown command {command}")
