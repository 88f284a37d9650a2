#!/usr/bin/env python3
# ==============================================================================
# node_spacing.py  diffusion spacing of storage nodes and clock rails
# ==============================================================================

# $PYTHON_EXE scripts/node_spacing.py --gds build/gds/crt_tnul_x1.gds --cell crt_tnul_x1 --out build/spacing/crt_tnul_x1.csv
#     [--outcomes build/study/inject-tnul-typ_1p20V_25C.csv build/study/inject-tnul-slow_1p08V_125C.csv]

import argparse
import collections
import csv
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_PROPERTIES_FILE = "sg13g2.lyp"
MAP_FILE = "sg13g2.map"
RAIL_LIMIT_UM = 3.0

# conducting layers, bottom to top, each joined to the next by the layer between
STACK = ["Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"]
CONDUCTORS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing"] + STACK
LABELS = {
    "Metal1.text": "Metal1.drawing",
    "Metal2.text": "Metal2.drawing",
    "Metal3.text": "Metal3.drawing",
}
DRAWN_IN_EVERY_CELL = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"]

# Module of every storage and stack node of crt_tnul_x1. The storage nodes
# follow the role table of doc/tnul_reconstruction.rst, section 2 (Nodes),
# and the stack nodes the module lists of its section 3 (Devices), which
# the module blocks of cells/crt_tnul_x1/crt_tnul_x1.spice match.
TNUL_MODULES = {
    "storage": {
        "n1": "one",   "n2": "one",   "n3": "one",    "n4": "one",
        "n5": "two",   "n6": "two",   "n7": "two",    "n8": "two",
        "n9": "three", "n10": "three", "n11": "three", "qs": "three",
    },
    "stack": {
        "h1": "one",   "h2": "one",    "h3": "one",    "h4": "one",
        "h5": "two",   "h6": "two",    "h7": "two",    "h8": "two",
        "h9": "three", "h10": "three", "h11": "three", "h12": "three",
    },
}
TNUL_RAILS = (("nck1", "clk1"), ("nck2", "clk2"))

Spacing = collections.namedtuple(
    "Spacing", "kind node_a node_b module_a module_b pair_class distance_um x_a y_a x_b y_b")
CSV_HEADER = ["kind", "node_a", "node_b", "module_a", "module_b", "class", "distance_um",
              "x_a_um", "y_a_um", "x_b_um", "y_b_um"]

# outcome table of crest inject
OUTCOME_HEADER = "set,stored,nodes,shape,start,corner,recovered"
SET_SIZES      = {"singles": 1, "pairs": 2, "triples": 3}
SHAPES         = ("long", "short")
STARTS         = ("written", "held")
JOINED_SET     = "pairs"

Case = collections.namedtuple("Case", "set_name stored_one nodes shape start corner recovered where")
Outcomes = collections.namedtuple("Outcomes", "corners counts")


class SpacingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

def parse_source(text):
    layer, _, datatype = text.strip().partition("/")
    try:
        return int(layer), int(datatype.split("@")[0])
    except ValueError:
        return None


def layer_properties(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SpacingError(f"{path}: {error}") from None
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and "." in name and source and parse_source(source):
            layers[name] = parse_source(source)
    return layers


def stream_map(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise SpacingError(f"{path}: {error.strerror}") from None
    layers = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise SpacingError(f"{path}: cannot read line '{line.strip()}'")
        number = (int(words[2]), int(words[3]))
        if words[0] == "NAME":
            layers[words[1].split("/")[0] + ".text"] = number
        elif words[1].startswith("NET"):
            layers[words[0] + ".drawing"] = number
    return layers


def kit_layers(pdk_root):
    """GDS layer of every layer the measurement uses, from the kit's layer properties and stream map."""
    tech = os.path.join(pdk_root, KIT_TECH)
    layers = layer_properties(os.path.join(tech, LAYER_PROPERTIES_FILE))

    # the map holds the text layers, and where both files name a layer they must agree
    for name, number in stream_map(os.path.join(tech, MAP_FILE)).items():
        if name in layers and layers[name] != number:
            raise SpacingError(f"{MAP_FILE} puts {name} on {number[0]}/{number[1]}, "
                               f"{LAYER_PROPERTIES_FILE} on {layers[name][0]}/{layers[name][1]}")
        layers.setdefault(name, number)

    needed = CONDUCTORS + list(LABELS)
    missing = [name for name in needed if name not in layers]
    if missing:
        raise SpacingError(f"{tech}: no layer {', '.join(missing)} in {LAYER_PROPERTIES_FILE} or {MAP_FILE}")
    return {name: db.LayerInfo(*layers[name]) for name in needed}


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise SpacingError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise SpacingError(f"{path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise SpacingError(f"{path}: not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SpacingError(f"{path}: {str(error).strip()}") from None
    if not layout.has_cell(cell_name):
        raise SpacingError(f"{path} has no cell {cell_name}")
    return layout


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

class Nets:
    """Source/drain diffusion of each labelled net of one cell, flattened."""

    def __init__(self, layout, cell_name, layers):
        if not layout.has_cell(cell_name):
            raise SpacingError(f"layout has no cell {cell_name}")
        cell = layout.cell(cell_name)
        self.dbu = layout.dbu

        # flat copy of the conducting layers
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        top = self.flat.create_cell(cell_name)
        for name in CONDUCTORS:
            index = layout.find_layer(layers[name])
            shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            if shapes.is_empty() and name in DRAWN_IN_EVERY_CELL:
                raise SpacingError(f"cell {cell_name} has no shapes on {name} ({layers[name]})")
            top.shapes(self.flat.layer(layers[name])).insert(shapes)

        # connectivity
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, top, []))
        region = {name: self.l2n.make_polygon_layer(self.flat.layer(layers[name]), name) for name in CONDUCTORS}
        self.diffusion = region["Activ.drawing"] - region["GatPoly.drawing"]
        self.l2n.register(self.diffusion, "diffusion")
        for layer in [self.diffusion, region["GatPoly.drawing"], region["Cont.drawing"]] + [region[n] for n in STACK]:
            self.l2n.connect(layer)
        self.l2n.connect(self.diffusion, region["Cont.drawing"])
        self.l2n.connect(region["GatPoly.drawing"], region["Cont.drawing"])
        self.l2n.connect(region["Cont.drawing"], region["Metal1.drawing"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(region[lower], region[upper])
        self.l2n.extract_netlist()

        # labels of the top cell only, each probed on the metal it names
        self.labels = collections.defaultdict(list)
        for text_layer, metal in LABELS.items():
            index = layout.find_layer(layers[text_layer])
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                net = self.l2n.probe_net(region[metal], point)
                self.labels[shape.text.string].append((net, point, metal))
        self.cell_name = cell_name

    def net(self, name):
        found = self.labels.get(name)
        if not found:
            raise SpacingError(f"cell {self.cell_name} has no label {name}")
        clusters = set()
        for net, point, metal in found:
            if net is None:
                raise SpacingError(f"label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) "
                                   f"is on no {metal} shape")
            clusters.add(net.cluster_id)
        if len(clusters) > 1:
            raise SpacingError(f"label {name} is on {len(clusters)} unconnected nets")
        return found[0][0]

    def diffusion_of(self, name):
        shapes = self.l2n.shapes_of_net(self.net(name), self.diffusion, True)
        if shapes.is_empty():
            raise SpacingError(f"net {name} has no source/drain diffusion")
        return shapes

    def check_apart(self, names):
        """Two names of the measurement on one net would measure as zero, so that fails."""
        owner = {}
        for name in names:
            cluster = self.net(name).cluster_id
            if cluster in owner:
                raise SpacingError(f"labels {owner[cluster]} and {name} are on one net")
            owner[cluster] = name


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

class Islands:
    """Merged polygons of one region as edge lists, in an order that does not depend on drawing order."""

    def __init__(self, region):
        self.items = []
        for polygon in region.each_merged():
            box = polygon.bbox()
            edges = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()]
            self.items.append(((box.left, box.bottom, box.right, box.top), edges))
        self.items.sort(key=lambda item: item[0])


def nearest_on_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return start
    t = ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length2
    t = min(1.0, max(0.0, t))
    return (start[0] + t * dx, start[1] + t * dy)


def side(a, b, c):
    value = (b[0] - a[0]) * (c[1] - a[1]) - (b[1] - a[1]) * (c[0] - a[0])
    return (value > 0) - (value < 0)


def segment_gap(a, b):
    """Squared distance of two segments and the nearest point on each."""
    (a0, a1), (b0, b1) = a, b

    # proper crossing
    if side(a0, a1, b0) * side(a0, a1, b1) < 0 and side(b0, b1, a0) * side(b0, b1, a1) < 0:
        t = (((b0[0] - a0[0]) * (b1[1] - b0[1]) - (b0[1] - a0[1]) * (b1[0] - b0[0]))
             / ((a1[0] - a0[0]) * (b1[1] - b0[1]) - (a1[1] - a0[1]) * (b1[0] - b0[0])))
        point = (a0[0] + t * (a1[0] - a0[0]), a0[1] + t * (a1[1] - a0[1]))
        return 0.0, point, point

    best = None
    for p, q in ((a0, nearest_on_segment(a0, b0, b1)), (a1, nearest_on_segment(a1, b0, b1)),
                 (nearest_on_segment(b0, a0, a1), b0), (nearest_on_segment(b1, a0, a1), b1)):
        gap = (p[0] - q[0]) ** 2 + (p[1] - q[1]) ** 2
        if best is None or gap < best[0]:
            best = (gap, p, q)
    return best


def box_gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def least_distance(first, second):
    """Least distance between two sets of islands, in database units, with the nearest point on each."""
    best = None
    for box_a, edges_a in first.items:
        for box_b, edges_b in second.items:
            if best is not None and box_gap(box_a, box_b) >= best[0]:
                continue
            for edge_a in edges_a:
                for edge_b in edges_b:
                    found = segment_gap(edge_a, edge_b)
                    if best is None or found[0] < best[0]:
                        best = found
    return math.sqrt(best[0]), best[1], best[2]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(layout, cell_name, layers, modules, rails=None, cross=()):
    """Spacing rows of every node pair within each kind of the module table, then the rail separation.

    modules maps a kind (storage, stack) to {node: module}. rails is a pair
    of net-name lists, or None. cross lists further pairs whose two nodes
    are of different kinds, each measured under the two kinds joined by a
    hyphen (storage-stack).
    """
    nets = Nets(layout, cell_name, layers)
    rail_names = [name for group in rails for name in group] if rails else []
    nets.check_apart([node for table in modules.values() for node in table] + rail_names)
    islands = {}

    def islands_of(name):
        if name not in islands:
            islands[name] = Islands(nets.diffusion_of(name))
        return islands[name]

    def row(kind, node_a, node_b, module_a, module_b, pair_class):
        distance, point_a, point_b = least_distance(islands_of(node_a), islands_of(node_b))
        dbu = nets.dbu
        return Spacing(kind, node_a, node_b, module_a, module_b, pair_class, distance * dbu,
                       point_a[0] * dbu, point_a[1] * dbu, point_b[0] * dbu, point_b[1] * dbu)

    # every diffusion is looked up first, so that a missing one fails before any distance
    for table in modules.values():
        for node in table:
            islands_of(node)

    rows = []
    for kind, table in modules.items():
        nodes = list(table)
        for index, node_a in enumerate(nodes):
            for node_b in nodes[index + 1:]:
                same = table[node_a] == table[node_b]
                rows.append(row(kind, node_a, node_b, table[node_a], table[node_b],
                                "same-module" if same else "cross-module"))

    # pairs across kinds, such as the paper's storage and stack node pairs
    kind_of = {node: kind for kind, table in modules.items() for node in table}
    for node_a, node_b in cross:
        if node_a not in kind_of or node_b not in kind_of:
            raise SpacingError(f"pair {node_a} {node_b} names a node of no kind of the module table")
        if kind_of[node_a] == kind_of[node_b]:
            raise SpacingError(f"pair {node_a} {node_b} lies within the kind {kind_of[node_a]}")
        module_a, module_b = modules[kind_of[node_a]][node_a], modules[kind_of[node_b]][node_b]
        rows.append(row(f"{kind_of[node_a]}-{kind_of[node_b]}", node_a, node_b, module_a, module_b,
                        "same-module" if module_a == module_b else "cross-module"))

    # rail separation, over every net of one rail against every net of the other
    if rails:
        candidates = [row("rail", a, b, "rail1", "rail2", "cross-rail") for a in rails[0] for b in rails[1]]
        rows.append(least(candidates))
    return rows


def least(rows):
    """The row of least distance, the first of equals."""
    best = None
    for row in rows:
        if best is None or row.distance_um < best.distance_um:
            best = row
    return best


def closest(rows, kind, pair_class):
    return least([row for row in rows if row.kind == kind and row.pair_class == pair_class])


def meets_rail_limit(distance_um):
    return round(distance_um, 4) >= RAIL_LIMIT_UM


# ----------------------------------------------------------------------------
# Injection outcomes
# ----------------------------------------------------------------------------

def parse_case(line, where):
    fields = line.split(",")
    if len(fields) != len(OUTCOME_HEADER.split(",")):
        raise SpacingError(f"{where}: {len(fields)} fields, not {len(OUTCOME_HEADER.split(','))}")
    set_name, stored, nodes, shape, start, corner, recovered = fields
    if set_name not in SET_SIZES:
        raise SpacingError(f"{where}: set '{set_name}' is none of {', '.join(SET_SIZES)}")
    if stored not in ("0", "1"):
        raise SpacingError(f"{where}: stored '{stored}' is neither 0 nor 1")
    names = nodes.split(" ")
    if len(names) != SET_SIZES[set_name] or "" in names or len(set(names)) != len(names):
        raise SpacingError(f"{where}: '{nodes}' is not {SET_SIZES[set_name]} distinct nodes "
                           f"separated by single spaces, as a {set_name} case must be")
    if shape not in SHAPES:
        raise SpacingError(f"{where}: shape '{shape}' is none of {', '.join(SHAPES)}")
    if start not in STARTS:
        raise SpacingError(f"{where}: start '{start}' is none of {', '.join(STARTS)}")
    if not re.fullmatch(r"[A-Za-z0-9_.]+", corner):
        raise SpacingError(f"{where}: '{corner}' is no corner name")
    if recovered not in ("0", "1"):
        raise SpacingError(f"{where}: recovered '{recovered}' is neither 0 nor 1")
    return Case(set_name, stored == "1", tuple(names), shape, start, corner, recovered == "1", where)


def read_outcomes(paths):
    """Every case of the outcome files, each checked, in file order."""
    cases = []
    seen = {}
    for path in paths:
        try:
            with open(path, encoding="utf-8") as stream:
                lines = stream.read().splitlines()
        except OSError as error:
            raise SpacingError(f"{path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise SpacingError(f"{path}: not a text file") from None
        if not lines or lines[0] != OUTCOME_HEADER:
            raise SpacingError(f"{path}: the header is not '{OUTCOME_HEADER}'")
        if len(lines) == 1:
            raise SpacingError(f"{path}: no cases")
        for number, line in enumerate(lines[1:], start=2):
            case = parse_case(line, f"{path}, line {number}")

            # one case in two lines, in either node order, would be counted twice
            key = (case.set_name, case.stored_one, frozenset(case.nodes), case.shape, case.start, case.corner)
            if key in seen:
                raise SpacingError(f"{case.where}: the case of {seen[key]} again")
            seen[key] = case.where
            cases.append(case)

    for corner in dict.fromkeys(case.corner for case in cases):
        if not any(case.set_name == JOINED_SET and case.corner == corner for case in cases):
            raise SpacingError(f"corner {corner} has no {JOINED_SET} case in {', '.join(paths)}")
    return cases


def cross_kind_pairs(cases, modules):
    """Pairs of the joined set whose nodes are of different kinds, in module-table order."""
    kinds = list(modules)
    kind_of = {node: kind for kind, table in modules.items() for node in table}
    pairs = []
    for case in cases:
        if case.set_name != JOINED_SET:
            continue
        for node in case.nodes:
            if node not in kind_of:
                raise SpacingError(f"{case.where}: {JOINED_SET} case {' '.join(case.nodes)} names {node}, "
                                   f"which the spacing table does not know")
        node_a, node_b = sorted(case.nodes, key=lambda node: kinds.index(kind_of[node]))
        if kind_of[node_a] != kind_of[node_b] and (node_a, node_b) not in pairs:
            pairs.append((node_a, node_b))
    return pairs


def join(rows, cases):
    """Recovered and run counts of the joined set's cases, by unordered node pair and corner."""
    corners = list(dict.fromkeys(case.corner for case in cases))
    known = {frozenset((row.node_a, row.node_b)) for row in rows if row.kind != "rail"}
    counts = {}
    for case in cases:
        if case.set_name != JOINED_SET:
            continue
        pair = frozenset(case.nodes)
        if pair not in known:
            raise SpacingError(f"{case.where}: no spacing row for the pair {' '.join(case.nodes)}")
        count = counts.setdefault(pair, {}).setdefault(case.corner, [0, 0])
        count[0] += case.recovered
        count[1] += 1
    return Outcomes(corners, counts)


def tally(outcomes, row, corner):
    """(recovered, cases) of one row at one corner, or None where the pair was never struck there."""
    if row.kind == "rail":
        return None
    found = outcomes.counts.get(frozenset((row.node_a, row.node_b)), {}).get(corner)
    return tuple(found) if found else None


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def write_csv(rows, path, outcomes=None):
    corners = outcomes.corners if outcomes else []
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_HEADER + [f"{corner}_{field}" for corner in corners for field in ("recovered", "cases")])
        for row in rows:
            fields = [row.kind, row.node_a, row.node_b, row.module_a, row.module_b, row.pair_class,
                      f"{row.distance_um:.4f}", f"{row.x_a:.4f}", f"{row.y_a:.4f}",
                      f"{row.x_b:.4f}", f"{row.y_b:.4f}"]
            for corner in corners:
                found = tally(outcomes, row, corner)
                fields += [str(found[0]), str(found[1])] if found else ["", ""]
            writer.writerow(fields)


def where(row):
    return f"({row.x_a:.3f}, {row.y_a:.3f}) to ({row.x_b:.3f}, {row.y_b:.3f})"


def summary(rows, cell_name):
    lines = []
    kinds = list(dict.fromkeys(row.kind for row in rows if row.kind != "rail"))
    counts = ", ".join(f"{sum(1 for row in rows if row.kind == kind)} {kind} pairs" for kind in kinds)
    lines.append(f"{cell_name}: {counts}")
    for kind in kinds:
        for pair_class in ("same-module", "cross-module"):
            row = closest(rows, kind, pair_class)
            if row is None:
                lines.append(f"  {kind:<13} closest {pair_class:<13} none")
                continue
            lines.append(f"  {kind:<13} closest {pair_class:<13} {row.node_a:>4} {row.node_b:<4} "
                         f"{row.distance_um:7.3f} um  modules {row.module_a}, {row.module_b}  {where(row)}")
    for row in rows:
        if row.kind == "rail":
            verdict = "meets" if meets_rail_limit(row.distance_um) else "is below"
            lines.append(f"  rail separation  {row.node_a} to {row.node_b} {row.distance_um:7.3f} um  {where(row)}, "
                         f"{verdict} the {RAIL_LIMIT_UM:.0f} um of the rail rule")
    return "\n".join(lines)


def share(recovered, cases):
    return f"{100.0 * recovered / cases:6.2f} %" if cases else "     - %"


def outcome_summary(rows, outcomes):
    """Pair cases and the share recovered by kind, class and corner, then the pairs with a miss, closest first."""
    joined = [row for row in rows if row.kind != "rail"]
    lines = [f"injection outcomes of the {JOINED_SET} set at {', '.join(outcomes.corners)}"]
    groups = list(dict.fromkeys((row.kind, row.pair_class) for row in joined))
    groups.sort(key=lambda group: group[1] != "same-module")
    for corner in outcomes.corners:
        for kind, pair_class in groups:
            found = [tally(outcomes, row, corner) for row in joined if (row.kind, row.pair_class) == (kind, pair_class)]
            recovered = sum(entry[0] for entry in found if entry)
            cases = sum(entry[1] for entry in found if entry)
            struck = sum(1 for entry in found if entry)
            lines.append(f"  {corner:<16} {kind:<13} {pair_class:<13} {cases:5d} cases of {struck:3d} pairs "
                         f"{recovered:5d} recovered {share(recovered, cases)}")

    for pair_class in ("same-module", "cross-module"):
        missed = []
        for row in joined:
            found = {corner: tally(outcomes, row, corner) for corner in outcomes.corners}
            if row.pair_class == pair_class and any(entry and entry[0] < entry[1] for entry in found.values()):
                missed.append((row, found))
        missed.sort(key=lambda item: item[0].distance_um)
        lines.append(f"  {pair_class} pairs with a miss, closest first: {len(missed)}")
        for row, found in missed:
            counts = ", ".join(f"{corner} {entry[0]} of {entry[1]}" if entry else f"{corner} none"
                               for corner, entry in found.items())
            lines.append(f"    {row.node_a:>4} {row.node_b:<4} {row.distance_um:7.3f} um  {row.kind:<13} "
                         f"recovered {counts}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Diffusion spacing of the storage nodes and clock rails of a cell.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--outcomes", nargs="+", action="extend", metavar="FILE",
                        help="outcome tables of crest inject, whose pairs cases are joined to the rows")
    options = parser.parse_args(argv)

    try:
        cases = read_outcomes(options.outcomes) if options.outcomes else []
        cross = cross_kind_pairs(cases, TNUL_MODULES)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SpacingError("PDK_ROOT is not set")
        layers = kit_layers(pdk_root)
        layout = read_cell(options.gds, options.cell)
        rows = measure(layout, options.cell, layers, TNUL_MODULES, TNUL_RAILS, cross)
        outcomes = join(rows, cases) if options.outcomes else None
        write_csv(rows, options.out, outcomes)
    except SpacingError as error:
        print(f"node_spacing: {error}", file=sys.stderr)
        return 1
    print(summary(rows, options.cell))
    if outcomes:
        print(outcome_summary(rows, outcomes))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
