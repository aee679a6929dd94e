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

# Lines shared by the whole array leave each row or column at the array's edge, where straps on
# Metal5 join them as the periphery of an array would
METAL = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
CUT = {"Metal2": (29, 0), "Metal3": (49, 0), "Metal4": (66, 0)}
ORDER = ["Metal2", "Metal3", "Metal4", "Metal5"]


def box(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*METAL[name] if name in METAL else name)).insert(
        db.Box(int(round(min(x0, x1) * 1000)), int(round(min(y0, y1) * 1000)),
               int(round(max(x0, x1) * 1000)), int(round(max(y0, y1) * 1000))))


def stack(name, x, y):
    for lower in ORDER[ORDER.index(name):-1]:
        top.shapes(layout.layer(*CUT[lower])).insert(
            db.Box(int(round((x - 0.095) * 1000)), int(round((y - 0.095) * 1000)),
                   int(round((x + 0.095) * 1000)), int(round((y + 0.095) * 1000))))
        box(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


LAYER_OF = {index: name for name, key in METAL.items() for index in [layout.layer(key[0], 25)]}
shared = [(index, text) for index, text in labels
          if text.string not in OWN | COLUMN | ROW | {"vss"} and index in LAYER_OF]
span = (SIZE - 1) * PITCH
for k, (index, text) in enumerate(sorted(shared, key=lambda item: item[1].string)):
    name = LAYER_OF[index]
    x, y = text.x / 1000, text.y / 1000
    if x < 1.0:       # a row line, labelled at its left end
        strap = -0.6 - 0.7 * k
        box("Metal5", strap - 0.1, y - 0.1, strap + 0.1, y + span + 0.1)
        for row in range(SIZE):
            box(name, strap, y + row * PITCH - 0.1, 0.05, y + row * PITCH + 0.1)
            stack(name, strap, y + row * PITCH)
    else:             # a column line, labelled at its bottom end
        strap = -0.6 - 0.7 * k
        box("Metal5", x - 0.1, strap - 0.1, x + span + 0.1, strap + 0.1)
        for column in range(SIZE):
            box(name, x + column * PITCH - 0.1, strap, x + column * PITCH + 0.1, 0.05)
            stack(name, x + column * PITCH, strap)

layout.write(OUT)
