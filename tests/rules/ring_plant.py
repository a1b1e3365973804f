#!/usr/bin/env python3
# Writes the planted test layouts for tests/guard_ring.test

import math
import os
import sys

import klayout.db as db

PITCH = 0.34
CONTACT = 0.17
WIDTH = 0.29
IMPLANT = 0.125
GRID = 0.005
RAILS = {"p": "vss", "n": "vdd"}


def dbu(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Region(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))


def square(x, y):
    return box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def frame(hole):
    x0, y0, x1, y1 = hole
    return box(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH) - box(x0, y0, x1, y1)


# Contact centres along a side, centred and clear of the corners as the
# generators draw them
def row(start, end):
    count = math.floor((end - start - 2 * 0.1 - CONTACT) / PITCH + 1e-9) + 1
    first = (start + end) / 2 - (count - 1) * PITCH / 2
    return [round((first + index * PITCH) / GRID) * GRID for index in range(count)]


def device(kind, x, y):
    shapes = {
        "diffusion": box(x - 0.6, y - 0.5, x + 0.6, y + 0.5),
        "poly": box(x - 0.075, y - 0.7, x + 0.075, y + 0.7),
        "contact": db.Region(),
        "metal": db.Region(),
    }
    for side in (-0.35, 0.35):
        shapes["metal"] += box(x + side - 0.145, y - 0.4, x + side + 0.145, y + 0.4)
        for level in (-0.17, 0.17):
            shapes["contact"] += square(x + side, y + level)
    if kind == "p":
        shapes["nwell"] = box(x - 0.6, y - 0.5, x + 0.6, y + 0.5).sized(dbu(0.9))
    implant = "nplus" if kind == "n" else "pplus"
    return {"shapes": shapes, "implant": implant, "covers": shapes["diffusion"].sized(dbu(IMPLANT))}


# A pad on metal LEVEL of the stack (0 for the first metal) with a via below
# it at each step up but GAP, and a label for each of NETS
def pad(x, y, nets, level=1, gap=None):
    shapes = {}
    for step in range(1, level + 1):
        if step != gap:
            shapes[f"via{step}"] = square(x, y)
        shapes[f"metal{step}"] = box(x - 0.3, y - WIDTH / 2, x + 0.3, y + WIDTH / 2)
    labels = [(net, level, x + 0.2 * (index - (len(nets) - 1) / 2), y) for index, net in enumerate(nets)]
    return shapes, labels


# The ring is tied at the middle of its outer side, bottom for p and top for
# n, to its rail unless NETS names other labels or none.
def ring(kind, hole, well=True, drop=(), nudge=0.0, tap_slit=False, metal_slit=False, contacts=True,
         nets=None, level=1, gap=None):
    x0, y0, x1, y1 = hole
    tap = frame(hole)
    metal = frame(hole)
    shapes = {"tap": tap, "metal": metal, "contact": db.Region()}
    if contacts:
        middle = WIDTH / 2
        places = [(x, y0 - middle) for x in row(x0, x1)] + [(x, y1 + middle) for x in row(x0, x1)]
        places += [(x0 - middle, y) for y in row(y0, y1)] + [(x1 + middle, y) for y in row(y0, y1)]
        # The bottom side comes first, so drop and nudge act on it.
        for index, (x, y) in enumerate(places):
            if index == 3:
                x += nudge
            if index not in drop:
                shapes["contact"] += square(x, y)

    # Slits of one grid step go across the right side for the tap and the
    # left side for the metal, between two contacts.
    middle_y = round((y0 + y1) / 2 / GRID) * GRID
    if tap_slit:
        shapes["tap"] = tap - box(x1, middle_y, x1 + WIDTH, middle_y + GRID)
    if metal_slit:
        shapes["metal"] = metal - box(x0 - WIDTH, middle_y, x0, middle_y + GRID)
    if kind == "n" and well:
        shapes["nwell"] = box(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH).sized(dbu(0.4))

    # tie
    middle_x = round((x0 + x1) / 2 / GRID) * GRID
    side_y = y0 - WIDTH / 2 if kind == "p" else y1 + WIDTH / 2
    tie, labels = pad(middle_x, side_y, (RAILS[kind],) if nets is None else nets, level, gap)
    shapes.update(tie)

    implant = "nplus" if kind == "n" else "pplus"
    covers = box(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH).sized(dbu(IMPLANT)) \
        - box(x0, y0, x1, y1).sized(dbu(-IMPLANT))
    return {"shapes": shapes, "implant": implant, "covers": covers, "labels": labels}


# a labelled pad on the stack's first metal, tied to nothing
def label(x, y, net):
    shapes, labels = pad(x, y, (net,))
    return {"shapes": shapes, "labels": labels}


def around(x, y):
    return (x - 1.2, y - 1.1, x + 1.2, y + 1.1)


# DEPTH is the number of vias in the kit's stack.
def cases(depth):
    nmos = device("n", 0, 0)
    pmos = device("p", 0, 4)
    nmos_ring = ring("p", around(0, 0))
    pmos_ring = ring("n", around(0, 4))
    good = [nmos, nmos_ring, pmos, pmos_ring]
    stray = device("n", 4, 0)
    signal = [device("p", 4, 4), ring("n", around(4, 4), nets=("in",))]
    return {
        "pass": good,
        "tap_slit": [nmos, ring("p", around(0, 0), tap_slit=True), pmos, pmos_ring],
        "wrong_type": [nmos, ring("n", around(0, 0), well=False), pmos, pmos_ring],
        "outside": [nmos, ring("p", (-1.2, -1.1, 1.2, 0.495)), pmos, pmos_ring],
        "no_contacts": [nmos, ring("p", around(0, 0), contacts=False), pmos, pmos_ring],
        "contacts": [
            nmos, ring("p", around(0, 0), drop=(2,)),
            device("n", 4, 0), ring("p", around(4, 0), nudge=GRID),
            device("n", 8, 0), ring("p", around(8, 0), nudge=2 * GRID),
            device("n", 12, 0), ring("p", around(12, 0), metal_slit=True),
            device("n", 16, 0), ring("p", around(16, 0), drop=(0, 1)),
        ],
        "stray_first": [stray] + good,
        "stray_last": good + [stray],
        "no_gate": [ring("p", around(0, 0))],
        "net_signal": [nmos, nmos_ring, pmos, ring("n", around(0, 4), nets=("in",))],
        "net_none": [nmos, ring("p", around(0, 0), nets=()), label(0, -2, "vss"), pmos, pmos_ring],
        "net_stack": [nmos, ring("p", around(0, 0), level=0), pmos, ring("n", around(0, 4), level=depth)],
        "net_broken": [nmos, ring("p", around(0, 0), level=depth, gap=(depth + 1) // 2), pmos, pmos_ring],
        "net_swapped": [nmos, ring("p", around(0, 0), nets=("vdd",)), pmos, ring("n", around(0, 4), nets=("vss",))],
        "net_short": [nmos, nmos_ring, pmos, ring("n", around(0, 4), nets=("in", "vdd"))],
        "net_first": signal + good,
        "net_last": good + signal,
    }


def write(path, groups, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plant")

    # The device's implant wins over a ring's, and a ring's implant keeps
    # off every device implant, as on a drawn cell. A device implant keeps
    # off the tap, so a device run into its ring leaves the ring whole.
    taps = db.Region()
    for group in groups:
        taps += group["shapes"].get("tap", db.Region())
    devices = db.Region()
    for group in groups:
        if "diffusion" in group["shapes"]:
            devices += group["covers"] - taps

    for group in groups:
        shapes = dict(group["shapes"])
        if "covers" in group:
            implant = group["covers"] - (taps if "diffusion" in shapes else devices)
            shapes[group["implant"]] = shapes.get(group["implant"], db.Region()) + implant
        for key, region in shapes.items():
            if layers.get(key) is None:
                continue
            cell.shapes(layout.layer(*layers[key])).insert(region)
        for text, level, x, y in group.get("labels", []):
            cell.shapes(layout.layer(*layers[f"text{level}"])).insert(db.Text(text, dbu(x), dbu(y)))
    layout.write(path)


# SETTINGS holds the rule's keys of one kit as "poly=66/20 diffusion=65/20 ...",
# and each case of that kit goes to FOLDER/TAG_CASE.gds in cell plant. The
# stack's levels are written as via1, metal1 and on, and each metal's label
# layer as text0 (the first metal) and up.
def main(argv):
    if len(argv) < 3 or len(argv) % 2 != 1:
        print("usage: ring_plant.py FOLDER TAG SETTINGS ?TAG SETTINGS ...?", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)
    for tag, text in zip(argv[1::2], argv[2::2]):
        layers = {}
        labels = []
        depth = 0
        for pair in text.split():
            key, _, value = pair.partition("=")
            if key == "pitch" or not value:
                continue
            specs = [tuple(int(part) for part in item.split("/")) for item in value.split(",")]
            if key == "stack":
                depth = len(specs) // 2
                for step in range(depth):
                    layers[f"via{step + 1}"], layers[f"metal{step + 1}"] = specs[2 * step:2 * step + 2]
            elif key == "labels":
                labels = specs
            else:
                layers[key] = specs[0]
        levels = [layers["metal"]] + [layers[f"metal{step + 1}"] for step in range(depth)]
        for spec, metal in zip(labels[::2], labels[1::2]):
            layers[f"text{levels.index(metal)}"] = spec

        for name, groups in cases(depth).items():
            write(os.path.join(folder, f"{tag}_{name}.gds"), groups, layers)

        # a good file cut short
        with open(os.path.join(folder, f"{tag}_pass.gds"), "rb") as source:
            data = source.read()
        with open(os.path.join(folder, f"{tag}_garbled.gds"), "wb") as target:
            target.write(data[: len(data) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
