# Centroid and dummy-ring rule of the hold capacitor's unit MIM array

import bisect
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

# The rules run from the source tree, so gds is imported without leaving
# a __pycache__ folder beside it.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds

# largest distance between the active units' centroid and the array centre
LIMIT_UM = "0.01"

KEYS = ("mim", "stack", "labels")
NET = "out"


def name(spec):
    return f"{spec[0]}/{spec[1]}"


def settings(pairs):
    values = {}
    for key, text in gds.settings(pairs, KEYS).items():
        values[key] = [gds.layer(item, key) for item in text.split(",")]

    if len(values["mim"]) != 1:
        raise gds.InputError("--set mim takes exactly one layer")
    if len(values["labels"]) % 2 != 0:
        raise gds.InputError("--set labels takes pairs of text layer and metal layer")
    conductors = values["mim"] + values["stack"]
    for metal in values["labels"][1::2]:
        if metal not in conductors:
            raise gds.InputError(f"--set labels: metal {name(metal)} is neither mim nor in stack")
    return values["mim"][0], values["stack"], values["labels"]


# Twice the area and six times its first moments, in database units squared
# and cubed. Python integers keep them exact.
def moments(polygon):
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    total = [0, 0, 0]
    for number, points in enumerate(contours):
        area = moment_x = moment_y = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
        sign = 1 if (area >= 0) == (number == 0) else -1
        total = [total[0] + sign * area, total[1] + sign * moment_x, total[2] + sign * moment_y]
    return total


# Column or row of each centre, counted from 1. A new one starts past a gap
# of more than TOLERANCE, so a unit drawn a little off its pitch stays in line.
def lines(centres, tolerance):
    starts = []
    previous = None
    for value in sorted(set(centres)):
        if previous is None or value - previous > tolerance:
            starts.append(value)
        previous = value
    return [bisect.bisect_right(starts, value) for value in centres], len(starts)


def um(value, dbu):
    return f"{float(value * dbu):.4f}"


def check(layout, cell, mim, stack, labels):
    cell.flatten(True)
    dbu = Fraction(str(layout.dbu))
    index = {spec: layout.layer(*spec) for spec in [mim] + stack + labels}

    # units
    units = list(db.Region(cell.begin_shapes_rec(index[mim])).merged().each())
    if not units:
        raise gds.InputError(f"no MIM shape on {name(mim)} in cell {cell.name}")

    # top plate nets
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = [mim] + [spec for spec in stack if spec != mim]
    regions = {spec: extractor.make_layer(index[spec], name(spec).replace("/", "_")) for spec in conductors}
    for spec in conductors:
        extractor.connect(regions[spec])
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    # nets labelled out
    nets = {}
    for text_layer, metal in zip(labels[::2], labels[1::2]):
        for shape in cell.shapes(index[text_layer]).each(db.Shapes.STexts):
            if shape.text_string != NET:
                continue
            net = extractor.probe_net(regions[metal], shape.text_pos)
            if net is None:
                raise gds.InputError(f'the "{NET}" text at ({um(shape.text_pos.x, dbu)}, '
                                     f"{um(shape.text_pos.y, dbu)}) um on {name(text_layer)} "
                                     f"lies on no {name(metal)} metal")
            nets[net.cluster_id] = net
    if not nets:
        text_layers = " or ".join(name(spec) for spec in labels[::2])
        raise gds.InputError(f'no "{NET}" label on {text_layers} in cell {cell.name}')
    on_net = db.Region()
    for net in nets.values():
        on_net += extractor.shapes_of_net(net, regions[mim], True)
    active = [not (db.Region(unit) & on_net).is_empty() for unit in units]

    # centroid and array centre
    failures = []
    limit = Fraction(LIMIT_UM) / dbu
    frame = db.Region(units).bbox()
    centre = (Fraction(frame.left + frame.right, 2), Fraction(frame.bottom + frame.top, 2))
    sums = [0, 0, 0]
    for unit, on in zip(units, active):
        if on:
            sums = [total + part for total, part in zip(sums, moments(unit))]
    report = [f"centroid: cell {cell.name}, {len(units)} units, {sum(active)} active on {NET}"]
    if sums[0] == 0:
        failures.append(f"no unit has its top plate on {NET}")
    else:
        centroid = (Fraction(sums[1], 3 * sums[0]), Fraction(sums[2], 3 * sums[0]))
        squared = (centroid[0] - centre[0]) ** 2 + (centroid[1] - centre[1]) ** 2
        offset = math.sqrt(squared)
        report.append(f"centroid x {um(centroid[0], dbu)} y {um(centroid[1], dbu)} um")
        report.append(f"array centre x {um(centre[0], dbu)} y {um(centre[1], dbu)} um")
        report.append(f"offset {um(Fraction(offset), dbu)} um, limit {LIMIT_UM} um")
        if squared > limit ** 2:
            failures.append(f"the active units' centroid is {um(Fraction(offset), dbu)} um from the array centre, "
                            f"more than {LIMIT_UM} um")

    # active units on the edge
    boxes = [unit.bbox() for unit in units]
    tolerance = Fraction(min(min(box.width(), box.height()) for box in boxes), 2)
    centres_x = [Fraction(box.left + box.right, 2) for box in boxes]
    centres_y = [Fraction(box.bottom + box.top, 2) for box in boxes]
    columns, column_count = lines(centres_x, tolerance)
    rows, row_count = lines(centres_y, tolerance)
    edges = []
    for n, on in enumerate(active):
        if on and (columns[n] in (1, column_count) or rows[n] in (1, row_count)):
            edges.append((columns[n], rows[n], n))
    for column, row, n in sorted(edges):
        failures.append(f"active unit at column {column} of {column_count}, row {row} of {row_count} "
                        f"(x {um(centres_x[n], dbu)} y {um(centres_y[n], dbu)} um) is on the array edge")

    print("\n".join(report))
    for failure in failures:
        print(f"fail: {failure}")
    if failures:
        return 1
    print("pass")
    return 0


def main(argv):
    try:
        options = gds.options(argv)
        mim, stack, labels = settings(options.pairs)
        layout, cell = gds.read(options.gds, options.cell)
        return check(layout, cell, mim, stack, labels)
    except gds.InputError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
