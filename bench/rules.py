# Layout rule checks

import math
import os
import sys

# Hold numpy's thread pool to one thread
# It starts a thread for every core at import, which the shared machine does not allow.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import klayout.db as db
import numpy

# Kit layers as (layer, datatype), from the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VIAS = [("Metal1", (19, 0), "Metal2"), ("Metal2", (29, 0), "Metal3"), ("Metal3", (49, 0), "Metal4"),
        ("Metal4", (66, 0), "Metal5"), ("Metal5", (125, 0), "TopMetal1"), ("TopMetal1", (133, 0), "TopMetal2")]
LABEL_DATATYPES = (0, 2, 25)

GROUND = "VSS"
TIE_REACH = 20.0

# Wide-line spacing: figure, layers, then (width above, run above, space) for each rule
SPACING = [
    ("metal1_space", ["Metal1"], [(0.3, 1.0, 0.22)]),
    ("metal2to5_space", ["Metal2", "Metal3", "Metal4", "Metal5"], [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2_space", ["TopMetal2"], [(5.0, 50.0, 5.0)]),
]

# LU.b search settings in um and counts
RESOLUTION = 0.001
MAX_ROUNDS = 200
MAX_PIECES = 500000
CHUNK = 1000000
BIN = 5.0

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, top_name):
    # Check the GDS header
    try:
        with open(path, "rb") as gds:
            header = gds.read(len(GDS_HEADER))
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not header:
        fail(f"{path} is empty")
    if header != GDS_HEADER:
        fail(f"{path} is not a GDS file")

    # Point stdout at stderr while reading
    # KLayout's reader prints its warnings on stdout, where they would mix with the figures.
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    # Find the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        fail(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def check_grid(dbu):
    thresholds = [TIE_REACH, RESOLUTION]
    for _, _, rules in SPACING:
        for width, run, space in rules:
            thresholds += [width / 2, run, space]
    for value in thresholds:
        if abs(value / dbu - round(value / dbu)) > 1e-6:
            fail(f"database unit {dbu} um does not divide {value} um")


# Ground labels of the top cell
# Labels in subcells are left out, because a local VSS inside a cell names nothing at the top.
def ground_labels(layout, top):
    labels = []
    for name, layer in METALS.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == GROUND:
                    labels.append((name, shape.text.position()))
    return labels


def region(layout, top, key):
    return db.Region(top.begin_shapes_rec(layout.layer(*key))).merged()


# Contacts on the ground net
# Conduction runs through contacts, metal and vias only, so a tie reached only through
# diffusion or poly does not count.
def ground_contacts(layout, top, labels):
    for key in [CONT] + [(layer, 0) for layer in METALS.values()] + [via for _, via, _ in VIAS]:
        layout.layer(*key)
    # Connect contacts, metals and vias
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    netlist.threads = 1
    contacts = netlist.make_polygon_layer(layout.layer(*CONT), "cont")
    metals = {name: netlist.make_polygon_layer(layout.layer(layer, 0), name) for name, layer in METALS.items()}
    netlist.connect(contacts)
    for metal in metals.values():
        netlist.connect(metal)
    netlist.connect(contacts, metals["Metal1"])
    for below, key, above in VIAS:
        via = netlist.make_polygon_layer(layout.layer(*key), f"via{key[0]}")
        netlist.connect(via)
        netlist.connect(metals[below], via)
        netlist.connect(via, metals[above])
    netlist.extract_netlist()

    # Collect the contacts of every labelled net
    found = db.Region()
    labelled = 0
    for name, point in labels:
        net = netlist.probe_net(metals[name], point)
        if net is None:
            continue
        labelled += 1
        found += netlist.shapes_of_net(net, contacts, True)
    if not labelled:
        fail(f"no {GROUND} label on metal in cell {top.name}")
    return found.merged()


# Derive the LU.b layers as the kit's deck does
def latchup_layers(layout, top, contacts, dbu):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nsd_block = region(layout, top, NSD_BLOCK)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)
    digisub = region(layout, top, DIGISUB)

    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = db.Region(top.bbox()) - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    ptap = (activ & psd) & pwell
    return (nactiv & pwell).merged(), (ptap & contacts).merged()


# Distance to the nearest tie
# Points are grouped by square bins, and each bin is measured only against the ties that
# can be nearest to some point of it, which keeps large cores fast.
class TieDistance:
    def __init__(self, ties, dbu):
        boxes = []
        segments = []
        for polygon in ties.each():
            if polygon.is_box():
                box = polygon.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            else:
                for edge in polygon.each_edge():
                    segments.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
        self.boxes = numpy.array(boxes, dtype=float).reshape(-1, 4) * dbu
        self.segments = numpy.array(segments, dtype=float).reshape(-1, 4) * dbu
        ax, ay, bx, by = self.segments.T
        self.segment_bounds = numpy.stack([numpy.minimum(ax, bx), numpy.minimum(ay, by),
                                           numpy.maximum(ax, bx), numpy.maximum(ay, by)], axis=1)
        self.nearby = {}

    @staticmethod
    def exact(points, boxes, segments):
        result = numpy.full(len(points), numpy.inf)
        step = max(1, CHUNK // max(1, len(boxes) + len(segments)))
        for start in range(0, len(points), step):
            x = points[start:start + step, 0:1]
            y = points[start:start + step, 1:2]
            nearest = numpy.full(len(x), numpy.inf)
            if len(boxes):
                left, bottom, right, top = boxes.T
                dx = numpy.maximum(numpy.maximum(left - x, x - right), 0.0)
                dy = numpy.maximum(numpy.maximum(bottom - y, y - top), 0.0)
                nearest = numpy.minimum(nearest, numpy.hypot(dx, dy).min(axis=1))
            if len(segments):
                ax, ay, bx, by = segments.T
                ux = bx - ax
                uy = by - ay
                along = numpy.clip(((x - ax) * ux + (y - ay) * uy) / (ux * ux + uy * uy), 0.0, 1.0)
                distance = numpy.hypot(ax + along * ux - x, ay + along * uy - y)
                nearest = numpy.minimum(nearest, distance.min(axis=1))
            result[start:start + step] = nearest
        return result

    @staticmethod
    def gap(bin_box, bounds):
        left, bottom, right, top = bin_box
        dx = numpy.maximum(numpy.maximum(bounds[:, 0] - right, left - bounds[:, 2]), 0.0)
        dy = numpy.maximum(numpy.maximum(bounds[:, 1] - top, bottom - bounds[:, 3]), 0.0)
        return numpy.hypot(dx, dy)

    # Ties that can be nearest to a point of one bin
    def near(self, key):
        if key not in self.nearby:
            bin_box = (key[0] * BIN, key[1] * BIN, (key[0] + 1) * BIN, (key[1] + 1) * BIN)
            centre = numpy.array([[(key[0] + 0.5) * BIN, (key[1] + 0.5) * BIN]])
            reach = self.exact(centre, self.boxes, self.segments)[0] + BIN / math.sqrt(2) + RESOLUTION
            self.nearby[key] = (self.boxes[self.gap(bin_box, self.boxes) <= reach],
                                self.segments[self.gap(bin_box, self.segment_bounds) <= reach])
        return self.nearby[key]

    def __call__(self, points):
        result = numpy.empty(len(points))
        keys = numpy.floor(points / BIN).astype(numpy.int64)
        unique, inverse = numpy.unique(keys, axis=0, return_inverse=True)
        order = numpy.argsort(inverse.ravel(), kind="stable")
        ends = numpy.cumsum(numpy.bincount(inverse.ravel(), minlength=len(unique)))
        for number, key in enumerate(unique):
            members = order[ends[number - 1] if number else 0:ends[number]]
            boxes, segments = self.near((int(key[0]), int(key[1])))
            result[members] = self.exact(points[members], boxes, segments)
        return result


def clip(vertices, axis, middle, below):
    kept = []
    for index in range(len(vertices)):
        current = vertices[index]
        previous = vertices[index - 1]
        current_in = current[axis] <= middle if below else current[axis] >= middle
        previous_in = previous[axis] <= middle if below else previous[axis] >= middle
        if current_in != previous_in:
            fraction = (middle - previous[axis]) / (current[axis] - previous[axis])
            kept.append(previous + fraction * (current - previous))
        if current_in:
            kept.append(current)
    return numpy.array(kept)


def split(vertices):
    low = vertices.min(axis=0)
    high = vertices.max(axis=0)
    axis = 0 if high[0] - low[0] >= high[1] - low[1] else 1
    middle = (low[axis] + high[axis]) / 2
    halves = [clip(vertices, axis, middle, True), clip(vertices, axis, middle, False)]
    return [half for half in halves if len(half) >= 3]


# LU.b by branch and bound
# Each N+ area is cut into convex pieces, and a piece is split until the distance at its
# centre plus its radius, an upper bound for every point of it, settles the question. The
# answer is exact to RESOLUTION, where a square or octagonal grow of the ties is not. Each
# N+ area with any part beyond reach counts as one violation.
def latchup(nplus, ties, dbu):
    areas = list(nplus.each())
    if not areas:
        return 0, 0.0
    if ties.is_empty():
        return len(areas), None
    distance = TieDistance(ties, dbu)

    # Cut the N+ areas into convex pieces
    pieces = []
    for index, area in enumerate(areas):
        for convex in area.decompose_convex():
            vertices = numpy.array([(point.x, point.y) for point in convex.each_point()], dtype=float) * dbu
            pieces.append((index, vertices))

    violating = set()
    worst = 0.0
    for _ in range(MAX_ROUNDS):
        if not pieces:
            return len(violating), worst
        if len(pieces) > MAX_PIECES:
            break
        # Measure every piece at its corners and centre
        centres = [vertices.mean(axis=0) for _, vertices in pieces]
        points = numpy.concatenate([vertices for _, vertices in pieces] + [numpy.array(centres)])
        reach = distance(points)

        bounds = []
        offset = 0
        for number, (index, vertices) in enumerate(pieces):
            centre = centres[number]
            centre_reach = reach[len(points) - len(pieces) + number]
            lower = max(reach[offset:offset + len(vertices)].max(), centre_reach)
            offset += len(vertices)
            radius = numpy.hypot(*(vertices - centre).T).max()
            if lower > TIE_REACH + 1e-9:
                violating.add(index)
            worst = max(worst, lower)
            bounds.append(centre_reach + radius)

        # Keep a piece while it can raise the worst or decide its area
        remaining = []
        for (index, vertices), upper in zip(pieces, bounds):
            open_worst = upper > worst + RESOLUTION
            open_count = index not in violating and upper > TIE_REACH + RESOLUTION
            if open_worst or open_count:
                remaining += [(index, half) for half in split(vertices)]
        pieces = remaining
    fail("LU.b search did not settle")


# Wide-line spacing for one family of rules
# Shielding is turned off, because the edges that a wide line shares with the metal would
# otherwise shield the space between two wide lines. Each merged patch between facing edges
# is one place, so two wide lines facing each other count once and each layer counts apart.
def spacing(layout, top, layers, rules, dbu):
    places = 0
    worst = None
    for name in layers:
        metal = region(layout, top, (METALS[name], 0))
        markers = db.Region()
        for width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                           min_projection=round(run / dbu) + 1, shielded=False)
            markers += pairs.polygons(1)
            for pair in pairs.each():
                gap = pair.distance() * dbu
                worst = gap if worst is None else min(worst, gap)
        places += markers.merged().count()
    return places, worst


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rules.py GDS [TOP]")
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    # Read the layout and its ground labels
    layout, top = load(path, top_name)
    dbu = layout.dbu
    check_grid(dbu)
    labels = ground_labels(layout, top)
    if not labels:
        fail(f"no {GROUND} label in cell {top.name}")
    top.flatten(True)

    # Measure LU.b
    contacts = ground_contacts(layout, top, labels)
    nplus, ties = latchup_layers(layout, top, contacts, dbu)
    figures = []
    count, worst = latchup(nplus, ties, dbu)
    figures.append(("lub_violations", str(count)))
    if worst is None:
        print(f"rules.py: no contacted {GROUND} tie, so lub_worst_um is not given", file=sys.stderr)
    else:
        figures.append(("lub_worst_um", f"{worst:.3f}"))

    # Measure the wide-line spaces
    for figure, layers, rules in SPACING:
        count, worst = spacing(layout, top, layers, rules, dbu)
        figures.append((f"{figure}_violations", str(count)))
        if worst is not None:
            figures.append((f"{figure}_worst_um", f"{worst:.3f}"))

    # Print the figures once all have been found
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
