#!/usr/bin/env python3
# ==============================================================================
# test_node_spacing.py  node spacing measure on drawn diffusion islands
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "node_spacing.py"

specification = importlib.util.spec_from_file_location("node_spacing", SCRIPT)
spacing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(spacing)

TOLERANCE_UM = 0.001

# the kit's numbers, which test_kit_layers holds to the kit files
LAYERS = {
    "Activ.drawing":   db.LayerInfo(1, 0),
    "GatPoly.drawing": db.LayerInfo(5, 0),
    "Cont.drawing":    db.LayerInfo(6, 0),
    "Metal1.drawing":  db.LayerInfo(8, 0),
    "Via1.drawing":    db.LayerInfo(19, 0),
    "Metal2.drawing":  db.LayerInfo(10, 0),
    "Via2.drawing":    db.LayerInfo(29, 0),
    "Metal3.drawing":  db.LayerInfo(30, 0),
    "Metal1.text":     db.LayerInfo(8, 25),
    "Metal2.text":     db.LayerInfo(10, 25),
    "Metal3.text":     db.LayerInfo(30, 25),
}

CONTACT = 0.16
PAD = 0.30
VIA = 0.19


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    """Shapes kept in a list, so that a cell can be written in either order."""

    def __init__(self):
        self.shapes = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.DBox(x0, y0, x1, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, name):
        self.shapes.append((layer, db.DText(name, db.DTrans(db.DVector(x, y)))))

    def pad(self, x, y, name=None):
        self.square("Metal1.drawing", x, y, PAD)
        if name:
            self.label("Metal1.text", x, y, name)

    def island(self, x0, y0, x1, y1, name=None):
        """Diffusion with a contact and a Metal1 pad at its centre."""
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        self.box("Activ.drawing", x0, y0, x1, y1)
        self.square("Cont.drawing", x, y, CONTACT)
        self.pad(x, y, name)
        return x, y

    def via1(self, x, y):
        self.square("Via1.drawing", x, y, VIA)

    def layout(self, reverse=False, name="islands", without=()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, shape in reversed(self.shapes) if reverse else self.shapes:
            if layer not in without:
                cell.shapes(layout.layer(LAYERS[layer])).insert(shape)
        return layout


def known_drawing():
    """Islands at chosen distances, a gate-split island and a pair of nets of several islands each."""
    drawing = Drawing()

    # a to b 0.50 and b to c 1.20 along x, c to d 3.00 on the diagonal (1.80, 2.40)
    drawing.island(0.0, 0.0, 1.0, 1.0, "a")
    drawing.island(1.5, 0.0, 2.5, 1.0, "b")
    drawing.island(3.7, 0.0, 4.7, 1.0, "c")
    drawing.island(6.5, 3.4, 7.5, 4.4, "d")

    # m over three islands and p over two, nearest between m's middle island and p's right one
    # at 1.00 on the diagonal (0.60, 0.80); the next nearest is 1.10 (m's left, p's left)
    centres = [drawing.island(*box) for box in ((0.0, 10.0, 1.0, 11.0), (3.0, 10.0, 4.0, 11.0), (7.0, 10.0, 8.0, 11.0))]
    for x, y in centres:
        drawing.via1(x, y)
    drawing.box("Metal2.drawing", 0.35, 10.35, 7.65, 10.65)
    drawing.label("Metal1.text", *centres[0], "m")
    centres = [drawing.island(*box) for box in ((4.6, 11.8, 5.6, 12.8), (0.5, 12.1, 1.5, 13.1))]
    for x, y in centres:
        drawing.via1(x, y)
    drawing.box("Metal2.drawing", 0.85, 12.15, 5.25, 12.75)
    drawing.square("Via2.drawing", 3.0, 12.45, VIA)
    drawing.square("Metal3.drawing", 3.0, 12.45, PAD)
    drawing.label("Metal3.text", 3.0, 12.45, "p")

    # s faces the middle of t's edge at 0.50, and the corner of v faces the
    # middle of u's 45-degree edge at 1/sqrt(2), nearest at (21, 1)
    drawing.island(10.0, 0.3, 10.5, 0.7, "s")
    drawing.island(11.0, -1.0, 12.0, 2.0, "t")
    drawing.shapes.append(("Activ.drawing", db.DPolygon([db.DPoint(20, 0), db.DPoint(22, 0), db.DPoint(20, 2)])))
    drawing.square("Cont.drawing", 20.5, 0.5, CONTACT)
    drawing.pad(20.5, 0.5, "u")
    drawing.island(21.5, 1.5, 22.5, 2.5, "v")

    # one island split by a 0.13 gate into e and f
    drawing.box("Activ.drawing", 0.0, 20.0, 2.13, 21.0)
    drawing.box("GatPoly.drawing", 1.0, 19.8, 1.13, 21.2)
    for x, name in ((0.5, "e"), (1.63, "f")):
        drawing.square("Cont.drawing", x, 20.5, CONTACT)
        drawing.pad(x, 20.5, name)
    return drawing


KNOWN_MODULES = {
    "storage": {"a": "one", "b": "one", "c": "two", "d": "two"},
    "stack": {"e": "one", "f": "two"},
}

KNOWN_DISTANCES = {
    ("a", "b"): 0.50,
    ("a", "c"): 2.70,
    ("a", "d"): math.hypot(5.5, 2.4),
    ("b", "c"): 1.20,
    ("b", "d"): math.hypot(4.0, 2.4),
    ("c", "d"): 3.00,
    ("e", "f"): 0.13,
}


def by_pair(rows):
    return {(row.node_a, row.node_b): row for row in rows}


def write_gds(layout, folder, name="cell.gds"):
    path = os.path.join(folder, name)
    layout.write(path)
    return path


# ----------------------------------------------------------------------------
# Distances
# ----------------------------------------------------------------------------

class KnownDistances(unittest.TestCase):

    def test_each_pair_within_a_nanometre(self):
        for reverse in (False, True):
            rows = spacing.measure(known_drawing().layout(reverse), "islands", LAYERS, KNOWN_MODULES)
            found = by_pair(rows)
            self.assertEqual(set(found), set(KNOWN_DISTANCES))
            for pair, distance in KNOWN_DISTANCES.items():
                with self.subTest(pair=pair, reverse=reverse):
                    self.assertAlmostEqual(found[pair].distance_um, distance, delta=TOLERANCE_UM)

    def test_nearest_point_inside_an_edge(self):
        modules = {"offset": {"s": "one", "t": "one", "u": "two", "v": "two"}}
        for reverse in (False, True):
            found = by_pair(spacing.measure(known_drawing().layout(reverse), "islands", LAYERS, modules))
            with self.subTest(reverse=reverse):
                self.assertAlmostEqual(found[("s", "t")].distance_um, 0.50, delta=TOLERANCE_UM)
                self.assertAlmostEqual(found[("s", "t")].x_b, 11.0, delta=TOLERANCE_UM)
                self.assertTrue(0.3 - TOLERANCE_UM <= found[("s", "t")].y_b <= 0.7 + TOLERANCE_UM)
                row = found[("u", "v")]
                self.assertAlmostEqual(row.distance_um, 1 / math.sqrt(2), delta=TOLERANCE_UM)
                self.assertEqual((round(row.x_a, 3), round(row.y_a, 3), round(row.x_b, 3), round(row.y_b, 3)),
                                 (21.0, 1.0, 21.5, 1.5))

    def test_diagonal_pair_names_its_corners(self):
        row = by_pair(spacing.measure(known_drawing().layout(), "islands", LAYERS, KNOWN_MODULES))[("c", "d")]
        self.assertAlmostEqual(row.x_a, 4.7, delta=TOLERANCE_UM)
        self.assertAlmostEqual(row.y_a, 1.0, delta=TOLERANCE_UM)
        self.assertAlmostEqual(row.x_b, 6.5, delta=TOLERANCE_UM)
        self.assertAlmostEqual(row.y_b, 3.4, delta=TOLERANCE_UM)

    def test_classes_follow_the_module_table(self):
        found = by_pair(spacing.measure(known_drawing().layout(), "islands", LAYERS, KNOWN_MODULES))
        self.assertEqual(found[("a", "b")].pair_class, "same-module")
        self.assertEqual(found[("c", "d")].pair_class, "same-module")
        self.assertEqual(found[("b", "c")].pair_class, "cross-module")
        self.assertEqual((found[("b", "c")].module_a, found[("b", "c")].module_b), ("one", "two"))
        self.assertEqual(found[("e", "f")].kind, "stack")
        self.assertEqual(found[("e", "f")].pair_class, "cross-module")

        # the same islands under another table change class, not distance
        swapped = {"storage": {"a": "one", "b": "two", "c": "two", "d": "one"}}
        found = by_pair(spacing.measure(known_drawing().layout(), "islands", LAYERS, swapped))
        self.assertEqual(found[("a", "b")].pair_class, "cross-module")
        self.assertEqual(found[("b", "c")].pair_class, "same-module")
        self.assertAlmostEqual(found[("b", "c")].distance_um, 1.20, delta=TOLERANCE_UM)

    def test_nearest_islands_of_nets_with_several(self):
        for reverse in (False, True):
            for order in (("m", "p"), ("p", "m")):
                with self.subTest(reverse=reverse, order=order):
                    modules = {"storage": {name: "one" for name in order}}
                    [row] = spacing.measure(known_drawing().layout(reverse), "islands", LAYERS, modules)
                    self.assertEqual((row.node_a, row.node_b), order)
                    self.assertAlmostEqual(row.distance_um, 1.00, delta=TOLERANCE_UM)
                    corner = {"m": (4.0, 11.0), "p": (4.6, 11.8)}
                    self.assertAlmostEqual(row.x_a, corner[order[0]][0], delta=TOLERANCE_UM)
                    self.assertAlmostEqual(row.y_a, corner[order[0]][1], delta=TOLERANCE_UM)
                    self.assertAlmostEqual(row.x_b, corner[order[1]][0], delta=TOLERANCE_UM)
                    self.assertAlmostEqual(row.y_b, corner[order[1]][1], delta=TOLERANCE_UM)


# ----------------------------------------------------------------------------
# Least of several
# ----------------------------------------------------------------------------

class LeastOfSeveral(unittest.TestCase):

    def test_closest_pair_of_each_class_in_both_orders(self):
        rows = spacing.measure(known_drawing().layout(), "islands", LAYERS, KNOWN_MODULES)
        for ordered in (rows, list(reversed(rows))):
            self.assertEqual(spacing.closest(ordered, "storage", "same-module")[1:3], ("a", "b"))
            self.assertEqual(spacing.closest(ordered, "storage", "cross-module")[1:3], ("b", "c"))
            self.assertIsNone(spacing.closest(ordered, "stack", "same-module"))

    def test_rail_separation_in_both_orders(self):
        cases = [
            ((("a", "b"), ("c", "d")), ("b", "c")),
            ((("b", "a"), ("d", "c")), ("b", "c")),
            ((("c", "d"), ("a", "b")), ("c", "b")),
        ]
        for rails, nets in cases:
            with self.subTest(rails=rails):
                rows = spacing.measure(known_drawing().layout(), "islands", LAYERS, {}, rails)
                [row] = rows
                self.assertEqual((row.kind, row.node_a, row.node_b), ("rail", *nets))
                self.assertAlmostEqual(row.distance_um, 1.20, delta=TOLERANCE_UM)

    def test_rail_limit_either_side(self):
        self.assertFalse(spacing.meets_rail_limit(2.999))
        self.assertTrue(spacing.meets_rail_limit(3.000))
        self.assertTrue(spacing.meets_rail_limit(3.001))

        # c to d is drawn at exactly the limit, a to b well below it
        at_limit = spacing.measure(known_drawing().layout(), "islands", LAYERS, {}, (("c",), ("d",)))
        below = spacing.measure(known_drawing().layout(), "islands", LAYERS, {}, (("a",), ("b",)))
        self.assertIn("meets the 3 um", spacing.summary(at_limit, "islands"))
        self.assertIn("is below the 3 um", spacing.summary(below, "islands"))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

class Failures(unittest.TestCase):

    def assertFails(self, text, call, *arguments):
        with self.assertRaises(spacing.SpacingError) as caught:
            call(*arguments)
        self.assertIn(text, str(caught.exception))

    def test_labelled_net_without_diffusion(self):
        drawing = known_drawing()
        drawing.pad(12.0, 0.5, "g")
        modules = {"storage": {"a": "one", "g": "two"}}
        self.assertFails("net g has no source/drain diffusion", spacing.measure, drawing.layout(), "islands", LAYERS, modules)

    def test_missing_label(self):
        modules = {"storage": {"a": "one", "z": "two"}}
        self.assertFails("no label z", spacing.measure, known_drawing().layout(), "islands", LAYERS, modules)
        self.assertFails("no label z", spacing.measure, known_drawing().layout(), "islands", LAYERS, {}, (("a",), ("z",)))

    def test_label_off_metal(self):
        drawing = known_drawing()
        drawing.label("Metal1.text", 14.0, 0.5, "y")
        modules = {"storage": {"a": "one", "y": "two"}}
        self.assertFails("is on no Metal1.drawing shape", spacing.measure, drawing.layout(), "islands", LAYERS, modules)

    def test_one_label_on_two_nets(self):
        drawing = known_drawing()
        drawing.label("Metal1.text", 4.2, 0.5, "a")
        self.assertFails("label a is on 2 unconnected nets", spacing.measure, drawing.layout(), "islands", LAYERS, KNOWN_MODULES)

    def test_two_labels_on_one_net(self):
        drawing = known_drawing()
        drawing.label("Metal1.text", 2.0, 0.5, "b2")
        modules = {"storage": {"a": "one", "b": "one", "b2": "two"}}
        self.assertFails("labels b and b2 are on one net", spacing.measure, drawing.layout(), "islands", LAYERS, modules)

    def test_layer_missing_from_cell(self):
        layout = known_drawing().layout(without=("GatPoly.drawing",))
        self.assertFails("no shapes on GatPoly.drawing", spacing.measure, layout, "islands", LAYERS, KNOWN_MODULES)

    def test_missing_and_garbled_gds(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            self.assertFails("no such file", spacing.read_cell, os.path.join(folder, "absent.gds"), "islands")

            text = os.path.join(folder, "text.gds")
            with open(text, "w") as stream:
                stream.write("not a stream\n")
            self.assertFails("not a GDSII stream", spacing.read_cell, text, "islands")

            # a true header followed by a cut-off record
            whole = write_gds(known_drawing().layout(), folder)
            with open(whole, "rb") as stream:
                data = stream.read()
            cut = os.path.join(folder, "cut.gds")
            with open(cut, "wb") as stream:
                stream.write(data[:len(data) // 2])
            self.assertFails(cut, spacing.read_cell, cut, "islands")

            self.assertFails("has no cell nocell", spacing.read_cell, whole, "nocell")

    def test_written_gds_reads_back_the_same(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            path = write_gds(known_drawing().layout(), folder)
            found = by_pair(spacing.measure(spacing.read_cell(path, "islands"), "islands", LAYERS, KNOWN_MODULES))
        for pair, distance in KNOWN_DISTANCES.items():
            self.assertAlmostEqual(found[pair].distance_um, distance, delta=TOLERANCE_UM)


# ----------------------------------------------------------------------------
# Injection outcomes
# ----------------------------------------------------------------------------

def write_outcomes(folder, name, lines, header=spacing.OUTCOME_HEADER):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("".join(line + "\n" for line in [header] + lines))
    return path


# a b in both orders and twice with different results, c b reversed, a e across
# kinds, a c at slow only, b d and the stack pair e f never struck
TYP_LINES = [
    "singles,0,a,long,written,typ,1",
    "pairs,0,a b,long,written,typ,1",
    "pairs,0,b a,long,held,typ,0",
    "pairs,1,c b,short,written,typ,1",
    "pairs,0,c d,long,written,typ,0",
    "pairs,0,a e,long,written,typ,1",
    "triples,0,a b c,long,written,typ,1",
]
SLOW_LINES = [
    "pairs,0,a b,long,written,slow,1",
    "pairs,0,b c,long,written,slow,0",
    "pairs,0,d a,short,held,slow,0",
    "pairs,1,a c,short,held,slow,1",
    "singles,1,z,long,written,slow,0",
]


class Outcomes(unittest.TestCase):

    def joined(self, reverse=False):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            paths = [write_outcomes(folder, "typ.csv", TYP_LINES), write_outcomes(folder, "slow.csv", SLOW_LINES)]
            cases = spacing.read_outcomes(paths)
        cross = spacing.cross_kind_pairs(cases, KNOWN_MODULES)
        rows = spacing.measure(known_drawing().layout(reverse), "islands", LAYERS, KNOWN_MODULES, cross=cross)
        return rows, spacing.join(rows, cases)

    def test_counts_in_either_node_order(self):
        rows, outcomes = self.joined()
        self.assertEqual(outcomes.corners, ["typ", "slow"])
        found = {pair: {corner: spacing.tally(outcomes, row, corner) for corner in outcomes.corners}
                 for pair, row in by_pair(rows).items()}
        self.assertEqual(found[("a", "b")], {"typ": (1, 2), "slow": (1, 1)})
        self.assertEqual(found[("b", "c")], {"typ": (1, 1), "slow": (0, 1)})
        self.assertEqual(found[("c", "d")], {"typ": (0, 1), "slow": None})
        self.assertEqual(found[("a", "d")], {"typ": None, "slow": (0, 1)})
        self.assertEqual(found[("a", "c")], {"typ": None, "slow": (1, 1)})
        self.assertEqual(found[("b", "d")], {"typ": None, "slow": None})
        self.assertEqual(found[("e", "f")], {"typ": None, "slow": None})
        self.assertEqual(found[("a", "e")], {"typ": (1, 1), "slow": None})

    def test_pair_across_kinds_is_measured(self):
        rows, _ = self.joined()
        row = by_pair(rows)[("a", "e")]
        self.assertEqual((row.kind, row.module_a, row.module_b, row.pair_class),
                         ("storage-stack", "one", "one", "same-module"))
        self.assertAlmostEqual(row.distance_um, 19.0, delta=TOLERANCE_UM)

        # the storage node is named first whatever the order of the case
        cases = [spacing.parse_case("pairs,0,e a,long,written,typ,1", "line")]
        self.assertEqual(spacing.cross_kind_pairs(cases, KNOWN_MODULES), [("a", "e")])

    def test_csv_leaves_pairs_never_struck_empty(self):
        rows, outcomes = self.joined()
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            out = os.path.join(folder, "joined.csv")
            spacing.write_csv(rows, out, outcomes)
            with open(out) as stream:
                lines = [line.split(",") for line in stream.read().splitlines()]
        self.assertEqual(lines[0], spacing.CSV_HEADER + ["typ_recovered", "typ_cases", "slow_recovered", "slow_cases"])
        tails = {(line[1], line[2]): line[11:] for line in lines[1:]}
        self.assertEqual(tails[("a", "b")], ["1", "2", "1", "1"])
        self.assertEqual(tails[("c", "d")], ["0", "1", "", ""])
        self.assertEqual(tails[("a", "c")], ["", "", "1", "1"])
        self.assertEqual(tails[("b", "d")], ["", "", "", ""])
        self.assertEqual(tails[("e", "f")], ["", "", "", ""])
        self.assertEqual(len(lines), 1 + 6 + 1 + 1)

    def test_summary_shares_and_misses_closest_first(self):
        for reverse in (False, True):
            rows, outcomes = self.joined(reverse)
            for ordered in (rows, list(reversed(rows))):
                with self.subTest(reverse=reverse, rows_reversed=ordered is not rows):
                    lines = spacing.outcome_summary(ordered, outcomes).splitlines()
                    shares = [line.split() for line in lines if line.startswith("  typ ") or line.startswith("  slow ")]
                    shares = {(words[0], words[1], words[2]): (words[3], words[8], words[10]) for words in shares}
                    self.assertEqual(shares[("typ", "storage", "same-module")], ("3", "1", "33.33"))
                    self.assertEqual(shares[("typ", "storage", "cross-module")], ("1", "1", "100.00"))
                    self.assertEqual(shares[("typ", "storage-stack", "same-module")], ("1", "1", "100.00"))
                    self.assertEqual(shares[("slow", "storage", "same-module")], ("1", "1", "100.00"))
                    self.assertEqual(shares[("slow", "storage", "cross-module")], ("3", "1", "33.33"))
                    self.assertEqual(shares[("slow", "stack", "cross-module")], ("0", "0", "-"))

                    same = lines.index("  same-module pairs with a miss, closest first: 2")
                    cross = lines.index("  cross-module pairs with a miss, closest first: 2")
                    self.assertEqual([line.split()[:3] for line in lines[same + 1:cross]],
                                     [["a", "b", "0.500"], ["c", "d", "3.000"]])
                    self.assertEqual([line.split()[:3] for line in lines[cross + 1:]],
                                     [["b", "c", "1.200"], ["a", "d", "6.001"]])
                    self.assertIn("recovered typ 1 of 2, slow 1 of 1", lines[same + 1])
                    self.assertIn("recovered typ none, slow 0 of 1", lines[cross + 2])

    def test_only_the_pairs_set_is_joined(self):
        lines = ["singles,0,a b,long,written,typ,1"]
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            with self.assertRaises(spacing.SpacingError) as caught:
                spacing.read_outcomes([write_outcomes(folder, "one.csv", lines)])
        self.assertIn("'a b' is not 1 distinct nodes", str(caught.exception))

        # a triple of the table's nodes and a single of another node leave the counts alone
        _, outcomes = self.joined()
        self.assertEqual(sum(count[1] for pair in outcomes.counts.values() for count in pair.values()), 9)


class OutcomeFailures(unittest.TestCase):

    def assertFails(self, text, lines, header=spacing.OUTCOME_HEADER):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            path = write_outcomes(folder, "outcomes.csv", lines, header)
            with self.assertRaises(spacing.SpacingError) as caught:
                cases = spacing.read_outcomes([path])
                spacing.cross_kind_pairs(cases, KNOWN_MODULES)
        self.assertIn(text, str(caught.exception))

    def test_well_formed_lines_pass(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            cases = spacing.read_outcomes([write_outcomes(folder, "typ.csv", TYP_LINES)])
        self.assertEqual(len(cases), len(TYP_LINES))
        self.assertEqual(cases[2], spacing.Case("pairs", False, ("b", "a"), "long", "held", "typ", False, cases[2].where))
        self.assertTrue(cases[2].where.endswith("typ.csv, line 4"))

    def test_missing_and_unreadable_files(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            good = write_outcomes(folder, "typ.csv", TYP_LINES)
            binary = os.path.join(folder, "binary.csv")
            with open(binary, "wb") as stream:
                stream.write(b"\xff\xfe\x00\x01")
            for path, text in ((os.path.join(folder, "absent.csv"), "No such file"),
                               (folder, "Is a directory"),
                               (binary, "not a text file")):
                with self.subTest(path=path):
                    with self.assertRaises(spacing.SpacingError) as caught:
                        spacing.read_outcomes([good, path])
                    self.assertIn(path, str(caught.exception))
                    self.assertIn(text, str(caught.exception))

    def test_wrong_header(self):
        self.assertFails("the header is not", TYP_LINES, "set,stored,nodes,shape,start,recovered")
        self.assertFails("the header is not", TYP_LINES, "set,stored,nodes,shape,start,corner,recovered,extra")
        self.assertFails("the header is not", TYP_LINES, "stored,set,nodes,shape,start,corner,recovered")
        self.assertFails("the header is not", TYP_LINES, "")
        self.assertFails("no cases", [])

    def test_wrong_field_count(self):
        self.assertFails("line 3: 6 fields, not 7", TYP_LINES[:1] + ["pairs,0,a b,long,written,1"])
        self.assertFails("line 2: 8 fields, not 7", ["pairs,0,a b,long,written,typ,1,1"])
        self.assertFails("line 3: 1 fields, not 7", TYP_LINES[:1] + [""] + TYP_LINES[1:])

    def test_recovered_neither_zero_nor_one(self):
        for value in ("2", "", "yes", " 1", "-1"):
            with self.subTest(value=value):
                self.assertFails(f"recovered '{value}' is neither 0 nor 1", [f"pairs,0,a b,long,written,typ,{value}"])

    def test_other_names(self):
        self.assertFails("shape 'medium' is none of long, short", ["pairs,0,a b,medium,written,typ,1"])
        self.assertFails("shape 'Long' is none of", ["pairs,0,a b,Long,written,typ,1"])
        self.assertFails("start 'reset' is none of written, held", ["pairs,0,a b,long,reset,typ,1"])
        self.assertFails("set 'quads' is none of singles, pairs, triples", ["quads,0,a b c d,long,written,typ,1"])
        self.assertFails("stored '2' is neither 0 nor 1", ["pairs,2,a b,long,written,typ,1"])
        self.assertFails("'' is no corner name", ["pairs,0,a b,long,written,,1"])

        # lines of sets that are not joined are checked as well
        self.assertFails("line 3: shape 'medium'", ["pairs,0,a b,long,written,typ,1", "triples,0,a b c,medium,held,typ,1"])

    def test_nodes_of_a_case(self):
        self.assertFails("'a  b' is not 2 distinct nodes", ["pairs,0,a  b,long,written,typ,1"])
        self.assertFails("'a' is not 2 distinct nodes", ["pairs,0,a,long,written,typ,1"])
        self.assertFails("'a a' is not 2 distinct nodes", ["pairs,0,a a,long,written,typ,1"])
        self.assertFails("'a b' is not 3 distinct nodes", ["pairs,0,a c,long,written,typ,1", "triples,0,a b,long,written,typ,1"])

    def test_pair_case_of_an_unknown_node(self):
        self.assertFails("pairs case a z names z, which the spacing table does not know",
                         ["pairs,0,a b,long,written,typ,1", "pairs,0,a z,long,written,typ,1"])
        self.assertFails("pairs case z a names z", ["pairs,1,z a,short,held,typ,0"])

    def test_case_twice(self):
        self.assertFails("line 3: the case of", ["pairs,0,a b,long,written,typ,1", "pairs,0,b a,long,written,typ,0"])
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            path = write_outcomes(folder, "typ.csv", TYP_LINES)
            with self.assertRaises(spacing.SpacingError) as caught:
                spacing.read_outcomes([path, path])
        self.assertIn("typ.csv, line 2: the case of", str(caught.exception))

    def test_corner_without_pairs(self):
        self.assertFails("corner slow has no pairs case", ["pairs,0,a b,long,written,typ,1", "singles,0,a,long,written,slow,1"])

    def test_pair_without_a_row(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            cases = spacing.read_outcomes([write_outcomes(folder, "typ.csv", TYP_LINES)])
        rows = spacing.measure(known_drawing().layout(), "islands", LAYERS, KNOWN_MODULES)
        with self.assertRaises(spacing.SpacingError) as caught:
            spacing.join(rows, cases)
        self.assertIn("typ.csv, line 7: no spacing row for the pair a e", str(caught.exception))

    def test_cross_pairs_that_cannot_be_measured(self):
        for pair, text in ((("a", "b"), "lies within the kind storage"), (("a", "z"), "names a node of no kind")):
            with self.subTest(pair=pair):
                with self.assertRaises(spacing.SpacingError) as caught:
                    spacing.measure(known_drawing().layout(), "islands", LAYERS, KNOWN_MODULES, cross=[pair])
                self.assertIn(text, str(caught.exception))


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

def scratch_kit(folder, properties, stream_map):
    tech = os.path.join(folder, spacing.KIT_TECH)
    os.makedirs(tech)
    entries = "".join(f"  <properties>\n    <name>{name}</name>\n    <source>{source}@1</source>\n  </properties>\n"
                      for name, source in properties)
    with open(os.path.join(tech, spacing.LAYER_PROPERTIES_FILE), "w") as stream:
        stream.write(f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n{entries}</layer-properties>\n')
    with open(os.path.join(tech, spacing.MAP_FILE), "w") as stream:
        stream.write("# layer map\n" + stream_map)
    return folder


KIT_PROPERTIES = [(name, f"{info.layer}/{info.datatype}") for name, info in LAYERS.items() if name.endswith(".drawing")]
KIT_MAP = "".join(f"{name.split('.')[0]} NET,SPNET,PIN,LEFPIN,VIA {info.layer} {info.datatype}\n"
                  for name, info in LAYERS.items() if name.startswith("Metal") and name.endswith(".drawing"))
KIT_MAP += "".join(f"NAME {name.split('.')[0]}/PIN {info.layer} {info.datatype}\n"
                   for name, info in LAYERS.items() if name.endswith(".text"))


class KitLayers(unittest.TestCase):

    def test_kit_layers(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        found = spacing.kit_layers(pdk_root)
        self.assertEqual({name: str(info) for name, info in found.items()},
                         {name: str(info) for name, info in LAYERS.items()})

    def test_scratch_kit_reads(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            found = spacing.kit_layers(scratch_kit(folder, KIT_PROPERTIES, KIT_MAP))
        self.assertEqual(str(found["Metal2.text"]), "10/25")

    def test_layer_missing_from_kit(self):
        properties = [entry for entry in KIT_PROPERTIES if entry[0] != "GatPoly.drawing"]
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            with self.assertRaises(spacing.SpacingError) as caught:
                spacing.kit_layers(scratch_kit(folder, properties, KIT_MAP))
        self.assertIn("no layer GatPoly.drawing", str(caught.exception))

    def test_kit_files_that_disagree(self):
        properties = [(name, "8/1" if name == "Metal1.drawing" else source) for name, source in KIT_PROPERTIES]
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            with self.assertRaises(spacing.SpacingError) as caught:
                spacing.kit_layers(scratch_kit(folder, properties, KIT_MAP))
        self.assertIn("Metal1.drawing", str(caught.exception))

    def test_garbled_kit_files(self):
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            with self.assertRaises(spacing.SpacingError) as caught:
                spacing.kit_layers(scratch_kit(folder, KIT_PROPERTIES, KIT_MAP + "Metal9 NET eight 0\n"))
        self.assertIn("cannot read line", str(caught.exception))
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            scratch_kit(folder, KIT_PROPERTIES, KIT_MAP)
            with open(os.path.join(folder, spacing.KIT_TECH, spacing.LAYER_PROPERTIES_FILE), "a") as stream:
                stream.write("<properties>\n")
            with self.assertRaises(spacing.SpacingError):
                spacing.kit_layers(folder)
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            with self.assertRaises(spacing.SpacingError):
                spacing.kit_layers(os.path.join(folder, "nokit"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def tnul_stand_in():
    """One island for every net that the command measures, 1.00 um apart in a row."""
    names = [node for table in spacing.TNUL_MODULES.values() for node in table]
    names += [net for rail in spacing.TNUL_RAILS for net in rail]
    drawing = Drawing()
    drawing.box("GatPoly.drawing", -2.0, 0.0, -1.87, 1.0)
    for index, name in enumerate(names):
        drawing.island(2.0 * index, 0.0, 2.0 * index + 1.0, 1.0, name)
    return drawing


class CommandLine(unittest.TestCase):

    def run_script(self, gds, cell, out, pdk_root=None, more=()):
        environment = dict(os.environ)
        if pdk_root is None:
            environment.pop("PDK_ROOT", None)
        else:
            environment["PDK_ROOT"] = pdk_root
        return subprocess.run([sys.executable, str(SCRIPT), "--gds", gds, "--cell", cell, "--out", out, *more],
                              capture_output=True, text=True, env=environment)

    def test_stand_in_cell(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            gds = write_gds(tnul_stand_in().layout(name="crt_tnul_x1"), folder)
            out = os.path.join(folder, "spacing", "crt_tnul_x1.csv")
            result = self.run_script(gds, "crt_tnul_x1", out, pdk_root)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as stream:
                lines = stream.read().splitlines()
        self.assertEqual(lines[0], ",".join(spacing.CSV_HEADER))
        self.assertEqual(len(lines), 1 + 66 + 66 + 1)

        # facing edges are equally near along their overlap, so y may be any point of it
        first = lines[1].split(",")
        self.assertEqual(first[:9], ["storage", "n1", "n2", "one", "one", "same-module", "1.0000", "1.0000", first[8]])
        self.assertEqual(first[9:], ["2.0000", first[8]])
        self.assertTrue(0.0 <= float(first[8]) <= 1.0, lines[1])
        self.assertTrue(lines[-1].startswith("rail,clk1,nck2,rail1,rail2,cross-rail,1.0000,"), lines[-1])
        self.assertIn("66 storage pairs, 66 stack pairs", result.stdout)
        self.assertIn("is below the 3 um", result.stdout)

    def test_failures_exit_non_zero(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            out = os.path.join(folder, "out.csv")
            known = write_gds(known_drawing().layout(name="crt_tnul_x1"), folder, "known.gds")
            stand_in = write_gds(tnul_stand_in().layout(name="crt_tnul_x1"), folder, "stand_in.gds")
            garbled = os.path.join(folder, "garbled.gds")
            with open(garbled, "wb") as stream:
                stream.write(b"\x00\x06\x00\x02\xff\xff")
            cases = [
                ("no label n1", known, "crt_tnul_x1", pdk_root),
                ("no such file", os.path.join(folder, "absent.gds"), "crt_tnul_x1", pdk_root),
                (garbled, garbled, "crt_tnul_x1", pdk_root),
                ("has no cell nocell", stand_in, "nocell", pdk_root),
                ("PDK_ROOT is not set", stand_in, "crt_tnul_x1", None),
                ("sg13g2.lyp", stand_in, "crt_tnul_x1", os.path.join(folder, "nokit")),
            ]
            for message, gds, cell, kit in cases:
                with self.subTest(message=message):
                    result = self.run_script(gds, cell, out, kit)
                    self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                    self.assertIn(message, result.stderr)
            self.assertFalse(os.path.exists(out))

    def test_stand_in_with_outcomes(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        typ = [
            "pairs,0,n2 n3,long,written,typ_1p20V_25C,1",
            "pairs,0,n3 n2,short,held,typ_1p20V_25C,0",
            "pairs,0,n3 h4,long,written,typ_1p20V_25C,1",
            "pairs,0,n4 n8,long,written,typ_1p20V_25C,0",
        ]
        slow = [
            "pairs,1,n3 n2,long,written,slow_1p08V_125C,1",
            "triples,0,n2 n3 n4,long,written,slow_1p08V_125C,0",
        ]
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            gds = write_gds(tnul_stand_in().layout(name="crt_tnul_x1"), folder)
            out = os.path.join(folder, "crt_tnul_x1.csv")
            files = [write_outcomes(folder, "typ.csv", typ), write_outcomes(folder, "slow.csv", slow)]

            # one option with both files, and the option given once for each
            for more in (["--outcomes", *files], ["--outcomes", files[0], "--outcomes", files[1]]):
                with self.subTest(more=more):
                    result = self.run_script(gds, "crt_tnul_x1", out, pdk_root, more)
                    self.assertEqual(result.returncode, 0, result.stderr)
                    with open(out) as stream:
                        lines = [line.split(",") for line in stream.read().splitlines()]
                    self.assertEqual(lines[0][11:], ["typ_1p20V_25C_recovered", "typ_1p20V_25C_cases",
                                                     "slow_1p08V_125C_recovered", "slow_1p08V_125C_cases"])
                    self.assertEqual(len(lines), 1 + 66 + 66 + 1 + 1)
                    found = {(line[1], line[2]): line for line in lines[1:]}
                    self.assertEqual(found[("n2", "n3")][11:], ["1", "2", "1", "1"])
                    self.assertEqual(found[("n4", "n8")][11:], ["0", "1", "", ""])
                    self.assertEqual(found[("n2", "n4")][11:], ["", "", "", ""])
                    self.assertEqual(found[("n3", "h4")][0], "storage-stack")
                    self.assertEqual(found[("n3", "h4")][6], "25.0000")
                    self.assertEqual(found[("clk1", "nck2")][11:], ["", "", "", ""])
                    self.assertIn("same-module pairs with a miss, closest first: 1", result.stdout)
                    self.assertIn("cross-module pairs with a miss, closest first: 1", result.stdout)
                    self.assertRegex(result.stdout, r"typ_1p20V_25C +storage +same-module +2 cases of +1 pairs +1 recovered +50.00 %")

    def test_outcome_failures_exit_non_zero(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory(prefix="spacing-") as folder:
            gds = write_gds(tnul_stand_in().layout(name="crt_tnul_x1"), folder)
            out = os.path.join(folder, "out.csv")
            good = write_outcomes(folder, "good.csv", ["pairs,0,n2 n3,long,written,typ_1p20V_25C,1"])
            cases = [
                ("No such file", [os.path.join(folder, "absent.csv")]),
                ("the header is not", [write_outcomes(folder, "header.csv", ["pairs,0,n2 n3,long,written,typ,1"], "set,nodes")]),
                ("6 fields, not 7", [write_outcomes(folder, "count.csv", ["pairs,0,n2 n3,long,typ,1"])]),
                ("recovered 'x'", [write_outcomes(folder, "recovered.csv", ["pairs,0,n2 n3,long,written,typ,x"])]),
                ("qint, which the spacing table does not know",
                 [good, write_outcomes(folder, "kit.csv", ["pairs,0,qint qint_b,long,written,typ,0"])]),
            ]
            for message, files in cases:
                with self.subTest(message=message):
                    result = self.run_script(gds, "crt_tnul_x1", out, pdk_root, ["--outcomes", *files])
                    self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                    self.assertIn(message, result.stderr)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main(verbosity=2)
