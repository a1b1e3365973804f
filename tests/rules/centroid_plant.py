# Writes the planted test layouts for tests/centroid.test, one GDS for each
# "layout" line on standard input and the "unit X Y WIDTH HEIGHT NET" lines
# below it

import sys

import klayout.db as db


def layer(text):
    number, datatype = text.split("/")
    return int(number), int(datatype)


def write(plan, units):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(plan["cell"])
    index = {key: layout.layer(*layer(plan[key])) for key in ("mim", "via", "metal", "text", "bottom", "bottomvia")}

    def box(key, x0, y0, x1, y1):
        cell.shapes(index[key]).insert(db.DBox(x0, y0, x1, y1))

    left = min(unit[0] for unit in units)
    bottom = min(unit[1] for unit in units)
    right = max(unit[0] + unit[2] for unit in units)
    top = max(unit[1] + unit[3] for unit in units)

    # Units on out reach a bus above the array from a track on their right,
    # the others a vss bus below it from a track on their left, so the two
    # nets share a 2 um gap without crossing.
    for x, y, width, height, net in units:
        centre_x = x + width / 2
        centre_y = y + height / 2
        box("mim", x, y, x + width, y + height)
        box("metal", x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3)
        box("via", centre_x - 0.4, centre_y - 0.4, centre_x + 0.4, centre_y + 0.4)
        if net == "out":
            box("metal", x + width - 0.5, centre_y - 0.25, x + width + 0.8, centre_y + 0.25)
            box("metal", x + width + 0.3, centre_y - 0.25, x + width + 0.8, top + 1.0)
        else:
            box("metal", x - 0.8, centre_y - 0.25, x + 0.5, centre_y + 0.25)
            box("metal", x - 0.8, bottom - 1.0, x - 0.3, centre_y + 0.25)

    # Buses and labels. The bottom plate is one sheet under the array, joined
    # to the vss bus by a via outside every MIM box.
    box("metal", left - 0.8, top + 1.0, right + 0.8, top + 1.5)
    box("metal", left - 0.8, bottom - 1.5, right + 0.8, bottom - 1.0)
    box("bottom", left - 0.5, bottom - 1.6, right + 0.5, top + 0.5)
    box("bottomvia", left, bottom - 1.4, left + 0.3, bottom - 1.1)
    for label in plan["labels"].split(","):
        if label == "out":
            place = db.DTrans(db.DVector((left + right) / 2, top + 1.25))
        else:
            place = db.DTrans(db.DVector((left + right) / 2, bottom - 1.25))
        cell.shapes(index["text"]).insert(db.DText(label, place))

    layout.write(plan["path"])


def main():
    plan = None
    units = []
    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        if words[0] == "layout":
            if plan:
                write(plan, units)
            plan = dict(word.split("=", 1) for word in words[1:])
            units = []
        elif words[0] == "unit":
            units.append([float(word) for word in words[1:5]] + [words[5]])
        else:
            sys.exit(f"centroid_plant.py: unknown line: {line.strip()}")
    if plan:
        write(plan, units)


if __name__ == "__main__":
    main()
