# Rule script test cases

import json
import math
import os
import random
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
LAYER_FILE = os.path.join(KIT, "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
CELL_FILE = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# N+ collector strip of the kit's npn13G2, the only N+ active in that cell
COLLECTOR = (-0.925, 0.98, 0.925, 1.28)

CONTACT = 0.16
COUNTS = ["lub_violations", "metal1_space_violations", "metal2to5_space_violations", "topmetal2_space_violations"]
SPACE_WORSTS = ["metal1_space_worst_um", "metal2to5_space_worst_um", "topmetal2_space_worst_um"]
TOLERANCE = 0.002


# Read the kit's layer numbers by the names its deck uses
def kit_layers():
    layers = {}
    with open(LAYER_FILE) as deck:
        for line in deck:
            match = re.match(r"\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", line)
            if match:
                layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    return layers


LAYERS = kit_layers()


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.expect = {name: 0 for name in COUNTS}
        self.absent = list(SPACE_WORSTS)
        self.top_name = None

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def ring(self, name, outer, inner):
        dbu = self.layout.dbu
        shape = db.Region(db.DBox(*outer).to_itype(dbu)) - db.Region(db.DBox(*inner).to_itype(dbu))
        self.top.shapes(self.layer(name)).insert(shape)

    def label(self, name, text, x, y, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DText(text, x, y))

    # A contacted p+ tie whose contact is the square from (x, y)
    def tie(self, x, y, net="VSS", label_layer="metal1_text"):
        self.box("activ_drw", x - 0.07, y - 0.07, x + CONTACT + 0.07, y + CONTACT + 0.07)
        self.box("psd_drw", x - 0.2, y - 0.2, x + CONTACT + 0.2, y + CONTACT + 0.2)
        self.box("cont_drw", x, y, x + CONTACT, y + CONTACT)
        self.box("metal1_drw", x - 0.05, y - 0.05, x + CONTACT + 0.05, y + CONTACT + 0.05)
        if net:
            self.label(label_layer, net, x + CONTACT / 2, y + CONTACT / 2)

    def nplus(self, left, bottom, right, top):
        self.box("activ_drw", left, bottom, right, top)

    # Spacing cases carry a far tie so that the VSS label is found
    def anchor(self):
        self.tie(-100.0, -100.0)
        self.expect["lub_worst_um"] = 0.0

    def write(self, folder):
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        entry = {"name": self.name, "file": path, "fails": False,
                 "expect": self.expect, "absent": self.absent}
        if self.top_name:
            entry["top"] = self.top_name
        return entry


# Largest distance from a box of N+ to a box of tie
def farthest(nplus, tie):
    left, bottom, right, top = tie
    worst = 0.0
    for x in (nplus[0], nplus[2]):
        for y in (nplus[1], nplus[3]):
            dx = max(left - x, x - right, 0.0)
            dy = max(bottom - y, y - top, 0.0)
            worst = max(worst, math.hypot(dx, dy))
    return worst


TIE = (0.0, 0.0, CONTACT, CONTACT)


def latchup_cases():
    cases = []

    # Straight reach beside the limit
    for name, reach, count in (("lub_reach_19p9", 19.9, 0), ("lub_reach_20p1", 20.1, 1)):
        case = Case(name)
        case.tie(0.0, 0.0)
        area = (10.0, 0.0, CONTACT + reach, CONTACT)
        case.nplus(*area)
        case.expect.update(lub_violations=count, lub_worst_um=farthest(area, TIE))
        cases.append(case)

    # Diagonal reach, inside a square grow of 20 um in both cases
    for name, reach, count in (("lub_corner_19p9", 19.9, 0), ("lub_corner_20p1", 20.1, 1)):
        case = Case(name)
        case.tie(0.0, 0.0)
        offset = round(reach / math.sqrt(2), 3)
        corner = CONTACT + offset
        area = (corner - 0.3, corner - 0.3, corner, corner)
        case.nplus(*area)
        case.expect.update(lub_violations=count, lub_worst_um=farthest(area, TIE))
        cases.append(case)

    # Uncontacted p+ ring close round an N+ area far from the tie
    case = Case("lub_ring_not_tie")
    case.tie(0.0, 0.0)
    area = (24.16, 0.0, 25.16, CONTACT)
    case.nplus(*area)
    outer = (area[0] - 2.5, area[1] - 2.5, area[2] + 2.5, area[3] + 2.5)
    inner = (area[0] - 2.0, area[1] - 2.0, area[2] + 2.0, area[3] + 2.0)
    case.ring("activ_drw", outer, inner)
    case.ring("psd_drw", (outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2),
              (inner[0] + 0.2, inner[1] + 0.2, inner[2] - 0.2, inner[3] - 0.2))
    case.expect.update(lub_violations=1, lub_worst_um=farthest(area, TIE))
    cases.append(case)

    # Contacted p+ on another net beside the N+ area
    case = Case("lub_other_net")
    case.tie(0.0, 0.0)
    area = (24.16, 0.0, 25.16, CONTACT)
    case.nplus(*area)
    case.tie(24.5, 2.0, net="VDD")
    case.expect.update(lub_violations=1, lub_worst_um=farthest(area, TIE))
    cases.append(case)

    # N+ inside an NWell is left out
    case = Case("lub_nwell")
    case.tie(0.0, 0.0)
    area = (10.0, 0.0, 10.16 + CONTACT, CONTACT)
    case.nplus(*area)
    case.nplus(40.0, 0.0, 41.0, 1.0)
    case.box("nwell_drw", 39.0, -1.0, 42.0, 2.0)
    case.expect.update(lub_violations=0, lub_worst_um=farthest(area, TIE))
    cases.append(case)

    # Tie reaches the VSS label through Via1 and Metal2, and fails without the via
    for name, via in (("lub_via_path", True), ("lub_via_path_broken", False)):
        case = Case(name)
        case.tie(0.0, 0.0, net=None)
        if via:
            case.box("via1_drw", -0.01, -0.01, 0.18, 0.18)
        case.box("metal2_drw", -0.1, -0.1, 5.0, 0.26)
        case.label("metal2_pin", "VSS", 4.0, 0.08)
        area = (10.0, 0.0, 15.16, CONTACT)
        case.nplus(*area)
        if via:
            case.expect.update(lub_violations=0, lub_worst_um=farthest(area, TIE))
        else:
            case.expect.update(lub_violations=1)
            case.absent.append("lub_worst_um")
        cases.append(case)

    # Worst area drawn first and drawn second
    far_area = (CONTACT + 24.0, 0.0, CONTACT + 25.0, CONTACT)
    near_area = (0.0, CONTACT + 21.0, CONTACT, CONTACT + 22.0)
    for name, areas in (("lub_worst_first", (far_area, near_area)), ("lub_worst_second", (near_area, far_area))):
        case = Case(name)
        case.tie(0.0, 0.0)
        for area in areas:
            case.nplus(*area)
        case.expect.update(lub_violations=2, lub_worst_um=farthest(far_area, TIE))
        cases.append(case)

    # No N+ at all
    case = Case("lub_no_nplus")
    case.tie(0.0, 0.0)
    case.expect.update(lub_worst_um=0.0)
    cases.append(case)

    # Kit npn13G2 beside a contacted tie, near and far
    kit = db.Layout()
    kit.read(CELL_FILE)
    source = kit.cell("npn13G2")
    strips = [box.to_dtype(kit.dbu) for box in db.Region(source.begin_shapes_rec(kit.layer(*LAYERS["activ_drw"]))).each()]
    if not any(abs(strip.bbox().left - COLLECTOR[0]) < 1e-6 and abs(strip.bbox().top - COLLECTOR[3]) < 1e-6 for strip in strips):
        raise SystemExit(f"make_rule_cases.py: no collector strip at {COLLECTOR} in npn13G2 of {CELL_FILE}")
    for name, gap, count in (("lub_npn_near", 10.0, 0), ("lub_npn_far", 25.0, 1)):
        case = Case(name)
        npn = case.layout.create_cell("npn13G2")
        npn.copy_tree(source)
        case.top.insert(db.CellInstArray(npn.cell_index(), db.Trans()))
        case.tie(gap, 1.0)
        case.expect.update(lub_violations=count,
                           lub_worst_um=farthest(COLLECTOR, (gap, 1.0, gap + CONTACT, 1.0 + CONTACT)))
        cases.append(case)
    return cases


# A wide line and a neighbour above it, overlapping by run
def pair(case, layer, width, gap, run, length, neighbour_width, x=0.0, y=0.0):
    case.box(layer, x, y, x + length, y + width)
    start = x + length - run
    case.box(layer, start, y + width + gap, start + length, y + width + gap + neighbour_width)


def spacing_cases():
    cases = []

    def add(name, placements, count_name, count, worst):
        case = Case(name)
        case.anchor()
        for layer, width, gap, run, length, neighbour_width, y in placements:
            pair(case, layer, width, gap, run, length, neighbour_width, y=y)
        case.expect[count_name] = count
        worst_name = count_name.replace("_violations", "_worst_um")
        if worst is not None:
            case.expect[worst_name] = worst
            case.absent.remove(worst_name)
        cases.append(case)

    metal1 = "metal1_space_violations"
    add("m1_space_0p21", [("metal1_drw", 0.5, 0.21, 5.0, 5.0, 0.2, 0.0)], metal1, 1, 0.21)
    add("m1_space_0p23", [("metal1_drw", 0.5, 0.23, 5.0, 5.0, 0.2, 0.0)], metal1, 0, None)
    add("m1_width_0p29", [("metal1_drw", 0.29, 0.21, 5.0, 5.0, 0.2, 0.0)], metal1, 0, None)
    add("m1_width_0p31", [("metal1_drw", 0.31, 0.21, 5.0, 5.0, 0.2, 0.0)], metal1, 1, 0.21)
    add("m1_run_0p9", [("metal1_drw", 0.5, 0.21, 0.9, 5.0, 0.2, 0.0)], metal1, 0, None)
    add("m1_run_1p1", [("metal1_drw", 0.5, 0.21, 1.1, 5.0, 0.2, 0.0)], metal1, 1, 0.21)
    add("m1_both_wide", [("metal1_drw", 0.5, 0.21, 5.0, 5.0, 0.5, 0.0)], metal1, 1, 0.21)
    worse = ("metal1_drw", 0.5, 0.15, 5.0, 5.0, 0.2, 0.0)
    milder = ("metal1_drw", 0.5, 0.20, 5.0, 5.0, 0.2, 10.0)
    add("m1_worst_first", [worse, milder], metal1, 2, 0.15)
    add("m1_worst_second", [milder, worse], metal1, 2, 0.15)

    metal2 = "metal2to5_space_violations"
    add("m2_space_0p23", [("metal2_drw", 0.5, 0.23, 5.0, 5.0, 0.2, 0.0)], metal2, 1, 0.23)
    add("m2_space_0p25", [("metal2_drw", 0.5, 0.25, 5.0, 5.0, 0.2, 0.0)], metal2, 0, None)
    add("m2_width_0p38", [("metal2_drw", 0.38, 0.23, 5.0, 5.0, 0.2, 0.0)], metal2, 0, None)
    add("m2_width_0p40", [("metal2_drw", 0.40, 0.23, 5.0, 5.0, 0.2, 0.0)], metal2, 1, 0.23)
    add("m2_run_0p9", [("metal2_drw", 0.5, 0.23, 0.9, 5.0, 0.2, 0.0)], metal2, 0, None)
    add("m2_run_1p1", [("metal2_drw", 0.5, 0.23, 1.1, 5.0, 0.2, 0.0)], metal2, 1, 0.23)
    add("m2_wide_0p59", [("metal2_drw", 10.5, 0.59, 12.0, 20.0, 0.5, 0.0)], metal2, 1, 0.59)
    add("m2_wide_0p61", [("metal2_drw", 10.5, 0.61, 12.0, 20.0, 0.5, 0.0)], metal2, 0, None)
    add("m2_wide_short_run", [("metal2_drw", 10.5, 0.5, 9.0, 20.0, 0.5, 0.0)], metal2, 0, None)
    add("m5_wide_0p59", [("metal5_drw", 10.5, 0.59, 12.0, 20.0, 0.5, 0.0)], metal2, 1, 0.59)
    add("m2to5_each_layer", [(layer, 0.5, 0.23, 5.0, 5.0, 0.2, 0.0)
                             for layer in ("metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw")], metal2, 4, 0.23)
    add("m1_pair_on_metal2", [("metal2_drw", 0.31, 0.23, 5.0, 5.0, 0.2, 0.0)], metal2, 0, None)
    worse = ("metal4_drw", 0.5, 0.18, 5.0, 5.0, 0.2, 0.0)
    milder = ("metal2_drw", 10.5, 0.59, 12.0, 20.0, 0.5, 20.0)
    add("m2to5_worst_first", [worse, milder], metal2, 2, 0.18)
    add("m2to5_worst_second", [milder, worse], metal2, 2, 0.18)

    topmetal2 = "topmetal2_space_violations"
    add("tm2_space_4p9", [("topmetal2_drw", 6.0, 4.9, 60.0, 100.0, 2.0, 0.0)], topmetal2, 1, 4.9)
    add("tm2_space_5p1", [("topmetal2_drw", 6.0, 5.1, 60.0, 100.0, 2.0, 0.0)], topmetal2, 0, None)
    add("tm2_width_4p9", [("topmetal2_drw", 4.9, 4.9, 60.0, 100.0, 2.0, 0.0)], topmetal2, 0, None)
    add("tm2_run_49", [("topmetal2_drw", 6.0, 4.9, 49.0, 100.0, 2.0, 0.0)], topmetal2, 0, None)
    worse = ("topmetal2_drw", 6.0, 4.5, 60.0, 100.0, 2.0, 0.0)
    milder = ("topmetal2_drw", 6.0, 4.9, 60.0, 100.0, 2.0, 30.0)
    add("tm2_worst_first", [worse, milder], topmetal2, 2, 4.5)
    add("tm2_worst_second", [milder, worse], topmetal2, 2, 4.5)
    return cases


def top_cases():
    cases = []

    # Two top cells, each with its own tie and N+ area
    def two_tops(name, top_name):
        case = Case(name)
        case.tie(0.0, 0.0)
        area = (5.0, 0.0, 5.16, CONTACT)
        case.nplus(*area)
        other = case.layout.create_cell("spare")
        case.box("metal1_drw", 0.0, 0.0, 1.0, 1.0, cell=other)
        case.top_name = top_name
        case.expect["lub_worst_um"] = farthest(area, TIE)
        return case

    cases.append(two_tops("two_tops_named", "core"))
    return cases


def failing_cases(folder, sample):
    entries = []

    def entry(name, path, top=None):
        item = {"name": name, "file": path, "fails": True}
        if top:
            item["top"] = top
        entries.append(item)

    def write_bytes(name, data):
        path = os.path.join(folder, f"{name}.gds")
        with open(path, "wb") as gds:
            gds.write(data)
        entry(name, path)

    entry("missing_file", os.path.join(folder, "missing.gds"))
    write_bytes("empty_file", b"")
    noise = random.Random(11)
    write_bytes("garbled_noise", bytes(noise.randrange(256) for _ in range(4096)))
    write_bytes("garbled_after_header", b"\x00\x06\x00\x02" + bytes(noise.randrange(256) for _ in range(4096)))
    with open(sample, "rb") as gds:
        data = gds.read()
    write_bytes("truncated", data[:len(data) // 2])
    entry("wrong_top_name", sample, top="nocell")

    layout = db.Layout()
    path = os.path.join(folder, "no_top.gds")
    layout.write(path)
    entry("no_top", path)

    case = Case("two_tops_unnamed")
    case.tie(0.0, 0.0)
    other = case.layout.create_cell("spare")
    case.box("metal1_drw", 0.0, 0.0, 1.0, 1.0, cell=other)
    entry(case.name, case.write(folder)["file"])

    case = Case("no_vss_label")
    case.tie(0.0, 0.0, net="VDD")
    case.nplus(5.0, 0.0, 5.16, CONTACT)
    entry(case.name, case.write(folder)["file"])

    case = Case("vss_label_off_metal")
    case.tie(0.0, 0.0, net=None)
    case.label("metal1_text", "VSS", 3.0, 3.0)
    entry(case.name, case.write(folder)["file"])

    case = Case("vss_label_in_subcell")
    child = case.layout.create_cell("tap")
    case.tie(0.0, 0.0, net=None)
    case.box("metal1_drw", 2.0, 2.0, 3.0, 3.0, cell=child)
    case.label("metal1_text", "VSS", 2.5, 2.5, cell=child)
    case.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    entry(case.name, case.write(folder)["file"])
    return entries


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: make_rule_cases.py FOLDER")
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    entries = []
    for case in latchup_cases() + spacing_cases() + top_cases():
        entries.append(case.write(folder))
        print(f"wrote {case.name}")
    entries += failing_cases(folder, entries[0]["file"])
    for entry in entries:
        entry["tolerance"] = TOLERANCE
    with open(os.path.join(folder, "cases.json"), "w") as manifest:
        json.dump(entries, manifest, indent=1)
    print(f"wrote {len(entries)} cases into {folder}")


if __name__ == "__main__":
    main(sys.argv[1:])
