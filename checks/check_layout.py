import os
import sys

import pya

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
    "psdm": (94, 20),
}
TOLERANCE_UM = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"
# Magic writes the instance name as GDS property 61
NAME_PROPERTY = 61


class CheckError(Exception):
    pass


def option(name, default=None):
    value = globals().get(name, default)
    if value is None or str(value).strip() == "":
        raise CheckError("no %s given (-rd %s=...)" % (name, name))
    return str(value).strip()


def names(text):
    return [word for word in text.replace(",", " ").split() if word]


def read_gds(path):
    if not os.path.isfile(path):
        raise CheckError("no GDS file at %s" % path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError("%s cannot be read: %s" % (path, error.strerror))
    if head != GDS_HEADER:
        raise CheckError("%s is not a GDS file (it does not start with a GDS header record)" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("%s cannot be read as GDS: %s" % (path, str(error).splitlines()[0]))
    return layout


def find_cell(layout, name, path, what):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError("%s cell %s is not in %s" % (what, name, path))
    return cell


class Block:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.tolerance = int(round(TOLERANCE_UM / layout.dbu))
        self.cell_gates = {}
        self.flat = dict((key, self.region(top, key)) for key in LAYERS)
        self.nwell = self.flat["nwell"]
        self.gates = self.flat["poly"] & self.flat["diff"]

    # one layer of a cell and its subcells, flattened
    def region(self, cell, key):
        index = self.layout.find_layer(*LAYERS[key])
        if index is None:
            return pya.Region()
        return pya.Region(cell.begin_shapes_rec(index))

    def um(self, value):
        return "%.3f" % (value * self.dbu)

    def point(self, x, y):
        return "x %s, y %s um" % (self.um(x), self.um(y))

    # gate polygons of a cell with all of its subcells, in its own frame
    def gates_of(self, cell_index):
        if cell_index not in self.cell_gates:
            cell = self.layout.cell(cell_index)
            gates = self.region(cell, "poly") & self.region(cell, "diff")
            self.cell_gates[cell_index] = list(gates.each_merged())
        return self.cell_gates[cell_index]

    # placements of the target cells under the top; the walk stops at every
    # cell of stops, so that a row cell held inside a dummy is not counted
    def placements(self, targets, stops):
        found = []

        def walk(cell, trans, path):
            for instance in cell.each_inst():
                child = instance.cell_index
                name = instance.property(NAME_PROPERTY)
                label = name if name else self.layout.cell(child).name
                members = list(instance.cell_inst.each_cplx_trans())
                for number, member in enumerate(members):
                    placed = trans * member
                    where = path + [label + ("[%d]" % number if len(members) > 1 else "")]
                    if child in targets:
                        found.append((child, placed, "/".join(where)))
                    elif child not in stops:
                        walk(self.layout.cell(child), placed, where)

        walk(self.top, pya.ICplxTrans(), [])
        return found

    def kind(self, polygon):
        gate = pya.Region(polygon)
        return "pfet" if not (gate & self.nwell).is_empty() else "nfet"

    # gates of every placement as dicts: kind, box, twice the centre x, instance
    def placed_gates(self, targets, stops):
        gates = []
        for number, (cell_index, trans, where) in enumerate(self.placements(targets, stops)):
            for polygon in self.gates_of(cell_index):
                placed = polygon.transformed(trans)
                box = placed.bbox()
                gates.append({
                    "kind": self.kind(placed),
                    "box": box,
                    "x2": box.left + box.right,
                    "instance": number,
                    "where": where,
                    "cell": self.layout.cell(cell_index).name,
                })
        return gates


# rows: gates of one kind chained by overlapping y extent
def group_rows(gates):
    rows = []
    for kind in ("nfet", "pfet"):
        current = None
        for gate in sorted((g for g in gates if g["kind"] == kind), key=lambda g: g["box"].bottom):
            box = gate["box"]
            if current is not None and box.bottom < current["top"]:
                current["gates"].append(gate)
                current["top"] = max(current["top"], box.top)
            else:
                current = {"kind": kind, "bottom": box.bottom, "top": box.top, "gates": [gate]}
                rows.append(current)
    return rows


def check_rows(block, rows, dummies, dummy_name, say):
    tolerance2 = 2 * block.tolerance
    for row in rows:
        name = "%s row y %s to %s um" % (row["kind"], block.um(row["bottom"]), block.um(row["top"]))
        by_instance = {}
        for gate in row["gates"]:
            by_instance.setdefault(gate["instance"], []).append(gate["x2"])
        if len(by_instance) < 2:
            gate = row["gates"][0]
            say("%s: a single instance (%s, %s), the pitch is undefined"
                % (name, gate["where"], gate["cell"]))
            continue

        # pitch from the nearest gates of neighbouring instances
        ordered = sorted(by_instance.values(), key=min)
        pitch2 = min(abs(b - a) for left, right in zip(ordered, ordered[1:])
                     for a in left for b in right)
        left_end = min(min(xs) for xs in ordered)
        right_end = max(max(xs) for xs in ordered)

        beside = [d["x2"] for d in dummies
                  if d["kind"] == row["kind"] and d["box"].bottom < row["top"] and d["box"].top > row["bottom"]]
        for side, end, past in (("left", left_end, [left_end - x for x in beside]),
                                ("right", right_end, [x - right_end for x in beside])):
            within = [d for d in past if 0 < d <= pitch2 + tolerance2]
            if within:
                continue
            outside = [d for d in past if d > 0]
            if outside:
                nearest = "the nearest is %s um past it" % block.um(min(outside) / 2.0)
            else:
                nearest = "none on that side"
            say("%s, %s end gate at x %s um: no %s gate within the pitch of %s um (%s)"
                % (name, side, block.um(end / 2.0), dummy_name, block.um(pitch2 / 2.0), nearest))


# uncovered stretches between the first and last covered point of a projection
def gaps_of(intervals):
    gaps = []
    reach = None
    for low, high in sorted(intervals):
        if reach is not None and low > reach:
            gaps.append((reach, low))
        reach = high if reach is None else max(reach, high)
    return gaps


# the four sides of a ring: the bands between its extent and the gates',
# either corner to corner or only across from the gates
def sides(outer, inner, corners=True):
    low = outer if corners else inner
    return (
        ("bottom", pya.Box(low.left, outer.bottom, low.right, inner.bottom), "x"),
        ("top", pya.Box(low.left, inner.top, low.right, outer.top), "x"),
        ("left", pya.Box(outer.left, low.bottom, inner.left, low.top), "y"),
        ("right", pya.Box(inner.right, low.bottom, outer.right, low.top), "y"),
    )


def encloses(polygon, gates):
    hull = pya.Region(pya.Polygon(list(polygon.each_point_hull())))
    return gates.not_inside(hull).is_empty()


def locate_gaps(block, shapes, outer, inner, what, say):
    found = False
    edges = {"bottom": outer.bottom, "top": outer.top, "left": outer.left, "right": outer.right}
    middles = dict((side, band) for side, band, axis in sides(outer, inner, corners=False))
    for side, band, axis in sides(outer, inner):
        piece = shapes & pya.Region(band)
        if piece.is_empty():
            say("guard ring: no %s on the %s side" % (what, side))
            found = True
            continue

        # the ring's place across the side, from its run between the corners
        run = (shapes & pya.Region(middles[side])).bbox()
        if run.empty():
            across = edges[side]
        elif axis == "x":
            across = run.center().y
        else:
            across = run.center().x

        boxes = [polygon.bbox() for polygon in piece.each_merged()]
        if axis == "x":
            intervals = [(box.left, box.right) for box in boxes]
        else:
            intervals = [(box.bottom, box.top) for box in boxes]
        for low, high in gaps_of(intervals):
            if axis == "x":
                where = "x %s to %s, y %s um" % (block.um(low), block.um(high), block.um(across))
            else:
                where = "x %s, y %s to %s um" % (block.um(across), block.um(low), block.um(high))
            say("guard ring: %s open on the %s side at %s (gap of %s um)"
                % (what, side, where, block.um(high - low)))
            found = True
    return found


# contacts and metal on one closed ring
def check_contacts(block, ring, inner, say):
    gates = block.gates
    outer = ring.bbox()
    body = pya.Region(ring)
    for what in ("li", "met1"):
        over = block.flat[what] & body
        over.min_coherence = True
        if not any(polygon.holes() > 0 and encloses(polygon, gates) for polygon in over.each_merged()):
            if not locate_gaps(block, over, outer, inner, what + " over the tap", say):
                say("guard ring: %s over the tap does not enclose the devices" % what)
    for what in ("licon", "mcon"):
        cuts = block.flat[what].interacting(body)
        for side, band, axis in sides(outer, inner, corners=False):
            if cuts.interacting(pya.Region(band)).is_empty():
                say("guard ring: no %s on the tap on the %s side" % (what, side))


def check_ring(block, say):
    gates = block.gates
    tap = (block.flat["tap"] & block.flat["psdm"]) - block.nwell
    inner = gates.bbox()
    if tap.is_empty():
        say("guard ring: no substrate tap (tap with psdm outside n-well) in the block")
        return

    # a closed ring has the gates in its holes. shapes that meet only at a
    # corner point are kept apart, because such a ring is open.
    tap.min_coherence = True
    polygons = list(tap.each_merged())
    closed = [polygon for polygon in polygons if polygon.holes() > 0 and encloses(polygon, gates)]
    if not closed:
        ring = max(polygons, key=lambda polygon: polygon.bbox().area())
        outer = ring.bbox()
        if not outer.contains(inner.p1) or not outer.contains(inner.p2):
            outside = gates.not_inside(pya.Region(outer)).bbox()
            say("guard ring: gates from %s to %s lie outside the substrate tap from %s to %s"
                % (block.point(outside.left, outside.bottom), block.point(outside.right, outside.top),
                   block.point(outer.left, outer.bottom), block.point(outer.right, outer.top)))
            return
        if not locate_gaps(block, pya.Region(ring), outer, inner, "tap", say):
            say("guard ring: the substrate tap from %s to %s does not enclose the devices, and no gap was located"
                % (block.point(outer.left, outer.bottom), block.point(outer.right, outer.top)))
        return

    # the devices need one complete ring, and the innermost is reported
    # when none is complete
    closed.sort(key=lambda polygon: pya.Polygon(list(polygon.each_point_hull())).area())
    innermost = []
    for ring in closed:
        found = []
        check_contacts(block, ring, inner, found.append)
        if not found:
            return
        if not innermost:
            innermost = found
    for text in innermost:
        say(text)


def main():
    block_name = option("block")
    prefix = "check_layout: %s" % block_name
    findings = []

    def say(text):
        findings.append(text)
        print("%s: %s" % (prefix, text))

    try:
        path = option("gds", os.path.join("build", "gds", block_name + ".gds"))
        row_names = names(option("cells", "inv_stage reset_nor reset_nand"))
        dummy_name = option("dummy", "dummy_end")
        layout = read_gds(path)
        top = find_cell(layout, block_name, path, "block")
        block = Block(layout, top)
        if block.gates.is_empty():
            raise CheckError("block %s in %s has no devices (no poly over diff)" % (block_name, path))
        row_cells = set(find_cell(layout, name, path, "row").cell_index() for name in row_names)
        dummy_cell = find_cell(layout, dummy_name, path, "dummy").cell_index()
        stops = row_cells | {dummy_cell}
        row_gates = block.placed_gates(row_cells, stops)
        if not row_gates:
            raise CheckError("block %s in %s holds no devices of the row cells %s"
                             % (block_name, path, ", ".join(row_names)))
    except CheckError as error:
        print("%s: error: %s" % (prefix, error))
        print("%s: fail" % prefix)
        return 2

    rows = group_rows(row_gates)
    check_rows(block, rows, block.placed_gates({dummy_cell}, stops), dummy_name, say)
    check_ring(block, say)

    summary = "%d rows, %d gates" % (len(rows), block.gates.merged().count())
    if findings:
        count = "1 finding" if len(findings) == 1 else "%d findings" % len(findings)
        print("%s: fail (%s, %s)" % (prefix, count, summary))
        return 1
    print("%s: pass (%s)" % (prefix, summary))
    return 0


try:
    status = main()
except CheckError as error:
    print("check_layout: error: %s" % error)
    status = 2
sys.exit(status)
