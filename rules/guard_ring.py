#!/usr/bin/env python3
# Guard-ring rule: every gate sits in a closed, fully contacted tap ring of its own type,
# and every ring reaches its rail's label, vss for a p+ ring and vdd for an n+ ring

import math
import os
import sys

import klayout.db as db

# The rules run from the source tree, so gds is imported without leaving
# a __pycache__ folder beside it.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds

LAYERS = ("poly", "diffusion", "tap", "nwell", "nplus", "pplus", "contact", "metal")
KEYS = LAYERS + ("stack", "labels", "pitch")
GRID = 0.005

# rail of each ring type
RAILS = {"p+": "vss", "n+": "vdd"}


def layer_name(spec):
    return f"{spec[0]}/{spec[1]}"


def layer_list(text, key):
    return [gds.layer(item.strip(), key) for item in text.split(",")] if text else []


def settings(pairs):
    values = {key: text.strip() for key, text in gds.settings(pairs, KEYS).items()}

    # Only nplus may be empty: a kit without an n+ implant layer has n+
    # wherever pplus is not.
    layers = {}
    for key in LAYERS:
        if key == "nplus" and values[key] == "":
            layers[key] = None
        else:
            layers[key] = gds.layer(values[key], key)

    # stack goes up from the first metal as via and metal pairs, and each
    # label layer is paired with the metal that its texts name
    stack = layer_list(values["stack"], "stack")
    labels = layer_list(values["labels"], "labels")
    if len(stack) % 2 != 0:
        raise gds.InputError("--set stack takes pairs of via and metal, from the first metal up")
    if not labels:
        raise gds.InputError("--set labels names no text layer")
    if len(labels) % 2 != 0:
        raise gds.InputError("--set labels takes pairs of text layer and metal layer")
    metals = [layers["metal"]] + stack[1::2]
    for metal in labels[1::2]:
        if metal not in metals:
            raise gds.InputError(f"--set labels: {layer_name(metal)} is neither metal nor a metal of stack")

    try:
        pitch = float(values["pitch"])
    except ValueError:
        pitch = math.nan
    if not math.isfinite(pitch) or pitch <= 0:
        raise gds.InputError(f'--set pitch="{values["pitch"]}" is not a positive length in um')
    return layers, stack, labels, pitch


def region(layout, cell, layer):
    if layer is None:
        return db.Region()
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def within(inner, outer):
    return (inner - outer).is_empty()


def touches(first, second):
    return not (first & second).is_empty()


class Check:
    def __init__(self, layout, cell, layers, stack, labels, pitch):
        self.dbu = layout.dbu
        self.pitch = round(pitch / self.dbu)
        self.tolerance = round(GRID / self.dbu)
        self.failures = []

        shapes = {key: region(layout, cell, layer) for key, layer in layers.items()}
        self.poly = shapes["poly"]
        self.nwell = shapes["nwell"]
        self.pplus = shapes["pplus"]
        self.nplus = shapes["nplus"] if layers["nplus"] else None
        self.contact = shapes["contact"]
        self.metal = shapes["metal"]

        # metals above the first, each with the via below it, and the
        # labels of every metal by its level from the first
        self.stack = [(region(layout, cell, via), region(layout, cell, metal))
                      for via, metal in zip(stack[::2], stack[1::2])]
        levels = [layers["metal"]] + stack[1::2]
        self.labels = [(texts(layout, cell, text), levels.index(metal))
                       for text, metal in zip(labels[::2], labels[1::2])]

        # Where diffusion and tap share a layer (Activ on SG13G2), a tap is a
        # piece of it that no poly crosses. A tap that poly does cross drops
        # out of its ring, so the gates inside it fail rather than pass.
        if layers["tap"] == layers["diffusion"]:
            self.diffusion = shapes["diffusion"].overlapping(self.poly)
            self.tap = shapes["diffusion"].not_overlapping(self.poly)
        else:
            self.diffusion = shapes["diffusion"]
            self.tap = shapes["tap"]

        # tap types
        if self.nplus is None:
            self.ptap = (self.tap & self.pplus) - self.nwell
            self.ntap = (self.tap & self.nwell) - self.pplus
        else:
            self.ptap = (self.tap & self.pplus) - self.nplus - self.nwell
            self.ntap = (self.tap & self.nplus & self.nwell) - self.pplus

        self.rings = []
        for kind, taps in (("p+", self.ptap), ("n+", self.ntap)):
            for polygon in taps.each():
                if polygon.holes() == 0:
                    continue
                holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                         for index in range(polygon.holes())]
                self.rings.append({"kind": kind, "polygon": polygon, "holes": holes,
                                   "name": f"{kind} ring {self.box(polygon.bbox())}",
                                   "gates": 0, "contacts": 0, "largest": 0, "bare": 0, "net": set()})
        self.rings.sort(key=lambda ring: (ring["kind"] == "n+", ring["polygon"].bbox().bottom,
                                          ring["polygon"].bbox().left))

        gates = (self.poly & self.diffusion).each()
        self.gates = sorted(gates, key=lambda gate: (gate.bbox().center().y, gate.bbox().center().x))
        self.counts = {"nMOS": 0, "pMOS": 0}

    def um(self, value):
        return f"{round(value * self.dbu, 4) + 0.0:.4f}".rstrip("0").rstrip(".")

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def box(self, box):
        return f"{self.point(box.p1)}-{self.point(box.p2)}"

    def fail(self, message):
        self.failures.append(message)

    # The type of a gate follows from its part off the tap, so a gate that
    # runs into its own ring is still named by its implant and then fails
    # the ring test.
    def kind(self, gate):
        core = gate - self.tap
        if core.is_empty():
            return None, "lies on tap"
        n = not touches(core, self.pplus) and (self.nplus is None or within(core, self.nplus))
        p = within(core, self.pplus) and (self.nplus is None or not touches(core, self.nplus))
        inside = within(core, self.nwell)
        outside = not touches(core, self.nwell)
        if n and outside:
            return "nMOS", ""
        if p and inside:
            return "pMOS", ""
        implant = "n+" if n else "p+" if p else "of mixed or no implant"
        well = "in the n-well" if inside else "outside the n-well" if outside else "partly in the n-well"
        return None, f"is {implant} {well}"

    def check_gates(self):
        for polygon in self.gates:
            gate = db.Region(polygon)
            where = self.point(polygon.bbox().center())
            kind, reason = self.kind(gate)
            if kind is None:
                self.fail(f"gate at {where} is neither an nMOS nor a pMOS: it {reason}")
                continue
            self.counts[kind] += 1
            wanted = "p+" if kind == "nMOS" else "n+"
            holders = [ring for ring in self.rings
                       if ring["kind"] == wanted and any(within(gate, hole) for hole in ring["holes"])]
            if not holders:
                self.fail(f"{kind} gate at {where} is not inside a closed {wanted} tap ring")
                continue
            min(holders, key=lambda ring: ring["polygon"].area())["gates"] += 1

    def check_rings(self):
        for ring in self.rings:
            polygon = ring["polygon"]
            name = ring["name"]
            area = db.Region(polygon)

            hull = db.Polygon(list(polygon.each_point_hull()))
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            if polygon.holes() != 1 or not hull.is_box() or not hole.is_box():
                self.fail(f"{name} is not a plain rectangular ring, so its contacts cannot be checked")
                continue

            # first metal
            closed = False
            for cover in (self.metal & area).each():
                for index in range(cover.holes()):
                    inner = db.Region(db.Polygon(list(cover.each_point_hole(index))))
                    closed = closed or within(ring["holes"][0], inner)
            if not closed:
                self.fail(f"{name}: the first metal over it does not close around the ring")

            contacts = [shape.bbox() for shape in self.contact.inside(area).inside(self.metal).each()]
            ring["contacts"] = len(contacts)
            if not contacts:
                self.fail(f"{name} has no contact to the first metal")
                continue
            self.check_sides(ring, hole.bbox(), contacts)

    # Each side is measured on its own between the corner squares. The kits'
    # generators leave the corners bare, so that the contact metal of two
    # sides cannot collide there, and centre each row of contacts on its
    # side; up to two pitches of bare ring are accepted at either end of a
    # side. A contact in a corner square counts for both of its sides.
    def check_sides(self, ring, hole, contacts):
        limit = self.pitch + self.tolerance
        end_limit = 2 * self.pitch + self.tolerance
        sides = (
            ("bottom", "x", lambda box: box.center().y < hole.bottom, hole.left, hole.right, "lower left", "lower right"),
            ("top", "x", lambda box: box.center().y > hole.top, hole.left, hole.right, "upper left", "upper right"),
            ("left", "y", lambda box: box.center().x < hole.left, hole.bottom, hole.top, "lower left", "upper left"),
            ("right", "y", lambda box: box.center().x > hole.right, hole.bottom, hole.top, "lower right", "upper right"),
        )
        name = ring["name"]
        for side, axis, on_side, start, end, first_corner, last_corner in sides:
            row = sorted((box.center().x, box.width() / 2) if axis == "x" else (box.center().y, box.height() / 2)
                         for box in contacts if on_side(box))
            if not row:
                self.fail(f"{name} has no contact along its {side} side")
                continue

            for bare, corner in ((row[0][0] - row[0][1] - start, first_corner),
                                 (end - row[-1][0] - row[-1][1], last_corner)):
                ring["bare"] = max(ring["bare"], bare)
                if bare > end_limit:
                    self.fail(f"{name}: its {side} side has no contact for {self.um(bare)} um "
                              f"from its {corner} corner")

            for (before, _), (after, _) in zip(row, row[1:]):
                ring["largest"] = max(ring["largest"], after - before)
                if after - before > limit:
                    self.fail(f"{name}: contacts along its {side} side are {self.um(after - before)} um apart, "
                              f"from {axis} = {self.um(before)} to {self.um(after)}")

    # Each ring's net is extracted by KLayout from its tap through the
    # contacts and up the stack. Device diffusion, poly and the wells are left
    # out, so a net cannot pass through a channel or a well.
    def check_nets(self):
        extractor = db.LayoutToNetlist("rings", self.dbu)

        def conductor(shapes, key):
            extractor.register(shapes, key)
            found = extractor.layer_by_name(key)
            extractor.connect(found)
            return found

        taps = {"p+": conductor(self.ptap, "ptap"), "n+": conductor(self.ntap, "ntap")}
        contact = conductor(self.contact, "contact")
        metals = [conductor(self.metal, "metal0")]
        for tap in taps.values():
            extractor.connect(tap, contact)
        extractor.connect(contact, metals[0])
        for level, (via, metal) in enumerate(self.stack, 1):
            via = conductor(via, f"via{level}")
            metals.append(conductor(metal, f"metal{level}"))
            extractor.connect(metals[-2], via)
            extractor.connect(via, metals[-1])
        extractor.extract_netlist()

        # labels by net
        named = {}
        for collection, level in self.labels:
            for text in collection.each():
                net = extractor.probe_net(metals[level], db.Point(text.x, text.y))
                if net is not None:
                    named.setdefault(net.cluster_id, set()).add(text.string)

        circuit = extractor.netlist().top_circuit()
        for net in circuit.each_net() if circuit else []:
            for kind, tap in taps.items():
                shapes = extractor.shapes_of_net(net, tap, True)
                for ring in self.rings:
                    if ring["kind"] == kind and touches(db.Region(ring["polygon"]), shapes):
                        ring["net"] = named.get(net.cluster_id, set())

        # A ring on the other rail would forward-bias the junctions of the
        # devices inside it, so a p+ ring must be on vss and an n+ ring on vdd.
        for ring in self.rings:
            rail = RAILS[ring["kind"]]
            if ring["net"] != {rail}:
                alone = " alone" if rail in ring["net"] else ""
                self.fail(f"{ring['name']} reaches {reached(ring['net'])}, not {rail}{alone}")

    def report(self, cell):
        lines = []
        for kind, tap in (("nMOS", "p+"), ("pMOS", "n+")):
            rings = sum(1 for ring in self.rings if ring["kind"] == tap)
            lines.append(f"{kind} gates: {self.counts[kind]}, {tap} tap rings: {rings}")
        for ring in self.rings:
            lines.append(f"{ring['name']}: reaches {reached(ring['net'])}, {count(ring['gates'], 'gate')}, "
                         f"{count(ring['contacts'], 'contact')}, largest pitch {self.um(ring['largest'])} um, "
                         f"bare ends up to {self.um(ring['bare'])} um")
        if self.failures:
            header = f"guard_ring: {cell} fails with {count(len(self.failures), 'failure')}"
            return [header] + self.failures + lines
        return [f"guard_ring: {cell} passes"] + lines


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def reached(labels):
    return " and ".join(sorted(labels)) if labels else "no label"


def main(argv):
    try:
        options = gds.options(argv)
        layers, stack, labels, pitch = settings(options.pairs)
        layout, cell = gds.read(options.gds, options.cell)
        check = Check(layout, cell, layers, stack, labels, pitch)
        if not check.gates:
            raise gds.InputError(f"cell {options.cell} in {options.gds} has no gate (poly over diffusion)")
    except gds.InputError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2

    check.check_gates()
    check.check_rings()
    check.check_nets()
    print("\n".join(check.report(options.cell)))
    return 1 if check.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
