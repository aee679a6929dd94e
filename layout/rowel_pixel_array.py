"""Three by three tiles of the drawn pixel, so that DRC and LVS see the edges where they meet."""
import klayout.db as db

PIXEL = "build/gds/rowel_pixel.gds"
OUT = "build/gds/rowel_pixel_array.gds"
PITCH = 30.0
SIZE = 3

# Ports of one pixel: the input is each pixel's own, out is shared by a column and sel by a row
OWN = {"in"}
COLUMN = {"out"}
ROW = {"sel"}

layout = db.Layout()
layout.read(PIXEL)
pixel = layout.cell("rowel_pixel")
top = layout.create_cell("rowel_pixel_array")
step = int(round(PITCH / layout.dbu))

labels = []
for index in layout.layer_indexes():
    for shape in pixel.shapes(index).each():
        if shape.is_text():
            labels.append((index, shape.text))

for row in range(SIZE):
    for column in range(SIZE):
        top.insert(db.CellInstArray(pixel.cell_index(), db.Trans(column * step, row * step)))
top.flatten(-1, True)

# One label for each net of the array: the pixels' own labels would name nine nets alike
for index in layout.layer_indexes():
    texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
    for shape in texts:
        top.shapes(index).erase(shape)
for index, text in labels:
    for row in range(SIZE):
        for column in range(SIZE):
            if text.string in OWN:
                name = f"{text.string}_{row}_{column}"
            elif text.string in COLUMN and row == 0:
                name = f"{text.string}_{column}"
            elif text.string in ROW and column == 0:
                name = f"{text.string}_{row}"
            elif row == 0 and column == 0 and text.string not in OWN | COLUMN | ROW:
                name = text.string
            else:
                continue
            moved = text.moved(db.Vector(column * step, row * step))
            moved.string = name
            top.shapes(index).insert(moved)

layout.write(OUT)
