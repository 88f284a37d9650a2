#!/usr/bin/env python3
# ==============================================================================
# test_coupling.py  phase coupling report on hand-summed netlists
# ==============================================================================

import csv
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
WIRING = CASES / "tnul_wiring.spice"

specification = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(specification)
specification.loader.exec_module(coupling)

TOLERANCE = 1e-9


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def measure(path):
    return coupling.measure(coupling.read_netlist(path), path)


def by_node(rows):
    return {row.node: row for row in rows}


def femto(value):
    return float(value * coupling.FEMTO)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path


def uniform_netlist(extra, reverse=False):
    """Every storage node on 1 fF to VSS and every phase net on 1 fF to VDD, then the extra lines."""
    lines = [f"{node} VSS 1f" for node in coupling.STORAGE_NODES]
    lines += [f"{phase} VDD 1f" for phase in coupling.PHASE_NETS]
    lines += extra
    if reverse:
        lines.reverse()
    body = [f"Cw{index} {line}" for index, line in enumerate(lines)]
    return "\n".join([".subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS"] + body + [".ends crt_tnul_x1", ""])


def wiring_without(net):
    """The hand-summed netlist with every capacitor on one net left out."""
    kept = [line for line in WIRING.read_text().splitlines()
            if not (line.startswith("C") and net in line.split()[1:3])]
    return "\n".join(kept) + "\n"


# ----------------------------------------------------------------------------
# Hand sums
# ----------------------------------------------------------------------------

class HandSums(unittest.TestCase):

    def test_share_of_n1(self):
        row = by_node(measure(WIRING)[0])["n1"]

        # 4.0 fF to VSS + 0.5 fF to n2 + 1.2 fF to clk1 + 0.3 fF to nck2 = 6.0 fF,
        # of which 1.2 + 0.3 = 1.5 fF go to phases, so 1.5 / 6.0 = 25 %
        self.assertAlmostEqual(femto(row.total), 4.0 + 0.5 + 1.2 + 0.3, delta=TOLERANCE)
        self.assertAlmostEqual(femto(row.phases), 1.2 + 0.3, delta=TOLERANCE)
        self.assertAlmostEqual(float(row.share), 1.5 / 6.0, delta=TOLERANCE)
        self.assertEqual(row.largest_phase, "clk1")
        self.assertAlmostEqual(femto(row.largest_value), 1.2, delta=TOLERANCE)
        self.assertTrue(row.over)

    def test_storage_pair_counts_for_both(self):
        rows = by_node(measure(WIRING)[0])

        # n1 to n2 is 0.5 fF, so n2 = 0.5 + 2.0 to VDD + 0.3 to clk2 = 2.8 fF
        self.assertAlmostEqual(femto(rows["n2"].total), 0.5 + 2.0 + 0.3, delta=TOLERANCE)
        self.assertAlmostEqual(float(rows["n2"].share), 0.3 / 2.8, delta=TOLERANCE)
        self.assertAlmostEqual(femto(rows["h1"].total), 0.1 + 0.02, delta=TOLERANCE)
        self.assertAlmostEqual(femto(rows["h2"].total), 0.1 + 0.02, delta=TOLERANCE)

    def test_node_with_no_phase(self):
        row = by_node(measure(WIRING)[0])["n9"]
        self.assertAlmostEqual(femto(row.total), 2.0, delta=TOLERANCE)
        self.assertEqual(row.phases, 0)
        self.assertIsNone(row.largest_phase)
        self.assertFalse(row.over)

    def test_phase_totals(self):
        _, totals = measure(WIRING)
        expected = {
            "clk1": 1.2 + 1.501 + 0.4 + 2.0,
            "nck1": 0.15 + 0.4 + 1.0,
            "clk2": 0.3 + 0.1499 + 0.25 + 1.5,
            "nck2": 0.3 + 0.05 + 0.25 + 1.2,
        }
        self.assertEqual(list(totals), coupling.PHASE_NETS)
        for phase, total in expected.items():
            with self.subTest(phase=phase):
                self.assertAlmostEqual(femto(totals[phase]), total, delta=TOLERANCE)

    def test_printed_report(self):
        result = run("--netlist", WIRING)
        self.assertEqual(result.returncode, 1, result.stderr)
        lines = [" ".join(line.split()) for line in result.stdout.splitlines()]
        self.assertIn("wiring capacitance only, device capacitance is in the models", lines)
        self.assertIn("n1 6.000 1.500 25.00 clk1 1.200 over", lines)
        self.assertIn("n3 1.000 0.150 15.00 nck1 0.150", lines)
        self.assertIn("n9 2.000 0.000 0.00 - -", lines)
        self.assertIn("clk1 5.101", lines)
        self.assertIn("largest share 25.00 % at n1, limit 15 %", lines)
        self.assertEqual(len([line for line in lines if line.endswith(" over")]), 2)

    def test_csv_rows(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = os.path.join(folder, "report", "crt_tnul_x1.csv")
            result = run("--netlist", WIRING, "--csv", path)
            self.assertEqual(result.returncode, 1, result.stderr)
            with open(path, newline="") as stream:
                rows = list(csv.DictReader(stream))
        self.assertEqual([row["node"] for row in rows], coupling.STORAGE_NODES)
        first = rows[0]
        self.assertAlmostEqual(float(first["total_ff"]), 6.0, delta=TOLERANCE)
        self.assertAlmostEqual(float(first["phases_ff"]), 1.5, delta=TOLERANCE)
        self.assertAlmostEqual(float(first["share_percent"]), 25.0, delta=TOLERANCE)
        self.assertEqual((first["largest_phase"], first["over"]), ("clk1", "over"))
        self.assertEqual([row["node"] for row in rows if row["over"]], ["n1", "n4"])


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

class Limit(unittest.TestCase):

    def test_either_side_of_the_limit(self):
        total = coupling.parse_value("1f")
        self.assertTrue(coupling.is_over(coupling.parse_value("0.1501f"), total))
        self.assertFalse(coupling.is_over(coupling.parse_value("0.15f"), total))
        self.assertFalse(coupling.is_over(coupling.parse_value("0.1499f"), total))

    def test_nodes_of_the_netlist(self):
        rows = by_node(measure(WIRING)[0])

        # n3 0.15 over 1.0 is 15 % exactly, n4 1.501 over 10.0 is 15.01 %, n5 0.1499 over 1.0 is 14.99 %
        self.assertEqual(rows["n3"].share, Fraction(15, 100))
        self.assertFalse(rows["n3"].over)
        self.assertAlmostEqual(float(rows["n4"].share), 0.1501, delta=TOLERANCE)
        self.assertTrue(rows["n4"].over)
        self.assertAlmostEqual(float(rows["n5"].share), 0.1499, delta=TOLERANCE)
        self.assertFalse(rows["n5"].over)

    def test_limit_is_fifteen_percent(self):
        self.assertEqual(coupling.LIMIT_PERCENT, 15)


# ----------------------------------------------------------------------------
# Largest of several
# ----------------------------------------------------------------------------

class LargestOfSeveral(unittest.TestCase):

    def rows(self, extra, reverse):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "uniform.spice", uniform_netlist(extra, reverse))
            rows, _ = measure(path)
        return rows

    def test_largest_share_in_both_orders(self):
        # n6 0.10 over 1.10 is 9.09 %, n7 0.12 over 1.12 is 10.71 %
        cases = [
            (["n6 clk1 0.10f", "n7 clk2 0.12f"], "n7"),
            (["n6 clk1 0.12f", "n7 clk2 0.10f"], "n6"),
        ]
        for extra, expected in cases:
            for reverse in (False, True):
                with self.subTest(extra=extra, reverse=reverse):
                    rows = self.rows(extra, reverse)
                    self.assertEqual(coupling.largest_share(rows).node, expected)
                    self.assertEqual(coupling.largest_share(list(reversed(rows))).node, expected)

    def test_largest_phase_of_a_node_in_both_orders(self):
        cases = [
            (["n6 clk1 0.10f", "nck2 n6 0.12f"], "nck2", 0.12),
            (["n6 clk1 0.12f", "nck2 n6 0.10f"], "clk1", 0.12),
        ]
        for extra, expected, value in cases:
            for reverse in (False, True):
                with self.subTest(extra=extra, reverse=reverse):
                    row = by_node(self.rows(extra, reverse))["n6"]
                    self.assertEqual(row.largest_phase, expected)
                    self.assertAlmostEqual(femto(row.largest_value), value, delta=TOLERANCE)
                    self.assertAlmostEqual(femto(row.phases), 0.22, delta=TOLERANCE)

    def test_printed_largest_follows(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            for extra, expected in ((["n6 clk1 0.10f", "n7 clk2 0.12f"], "n7"),
                                    (["n6 clk1 0.12f", "n7 clk2 0.10f"], "n6")):
                path = write(folder, "uniform.spice", uniform_netlist(extra))
                result = run("--netlist", path)
                with self.subTest(expected=expected):
                    self.assertEqual(result.returncode, 0, result.stderr)
                    self.assertIn(f"largest share 10.71 % at {expected}", result.stdout)


# ----------------------------------------------------------------------------
# Scale suffixes
# ----------------------------------------------------------------------------

class Suffixes(unittest.TestCase):

    def test_accepted(self):
        self.assertEqual(float(coupling.parse_value("1.5f")), 1.5e-15)
        cases = {
            "1.5f": Fraction(15, 10) / 10 ** 15,
            "1.5F": Fraction(15, 10) / 10 ** 15,
            "1.5fF": Fraction(15, 10) / 10 ** 15,
            "1.5FF": Fraction(15, 10) / 10 ** 15,
            "1500a": Fraction(15, 10) / 10 ** 15,
            "0.0015p": Fraction(15, 10) / 10 ** 15,
            "0.0015pF": Fraction(15, 10) / 10 ** 15,
            "1.5e-15": Fraction(15, 10) / 10 ** 15,
            "1.5E-15": Fraction(15, 10) / 10 ** 15,
            ".0000015n": Fraction(15, 10) / 10 ** 15,
            "2u": Fraction(2, 10 ** 6),
            "3m": Fraction(3, 1000),
            "3MEG": Fraction(3 * 10 ** 6),
            "4k": Fraction(4000),
            "5g": Fraction(5 * 10 ** 9),
            "6t": Fraction(6 * 10 ** 12),
            "7": Fraction(7),
            "+8.": Fraction(8),
        }
        for text, value in cases.items():
            with self.subTest(text=text):
                self.assertEqual(coupling.parse_value(text), value)

    def test_rejected(self):
        for text in ("", "abc", "f", "1.5x", "1.5fFF", "1.5ff2", "1e", "1.5e-", "--1", "1.5 f", "1,5f", "0x10"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    coupling.parse_value(text)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

class Failures(unittest.TestCase):

    def assertFails(self, text, path):
        with self.assertRaises(coupling.CouplingError) as caught:
            measure(path)
        self.assertIn(text, str(caught.exception))

        # the command exits non-zero and names the file on stderr
        result = run("--netlist", path)
        self.assertEqual(result.returncode, 2)
        self.assertIn(str(path), result.stderr)
        self.assertIn(text, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_storage_node(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "no_h7.spice", wiring_without("h7"))
            self.assertFails("no capacitor touches storage node h7", path)

    def test_missing_phase_net(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "no_nck1.spice", wiring_without("nck1"))
            self.assertFails("no capacitor touches phase net nck1", path)

    def test_value_missing(self):
        self.assertFails(f"{CASES / 'value_missing.spice'}:6: capacitor Cw1 has no value",
                         CASES / "value_missing.spice")

    def test_value_not_a_number(self):
        self.assertFails(f"{CASES / 'value_abc.spice'}:6: capacitor Cw1 has the value 'abc'",
                         CASES / "value_abc.spice")

    def test_no_subckt(self):
        self.assertFails(f"{CASES / 'no_subckt.spice'}:4: capacitor Cw0 comes before any .subckt line",
                         CASES / "no_subckt.spice")
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "devices.spice", "* devices only\nX0 qn qs VDD VDD sg13_lv_pmos w=0.42u l=0.13u\n")
            self.assertFails("no .subckt line", path)

    def test_another_cell(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "ce2.spice", WIRING.read_text().replace(".subckt crt_tnul_x1", ".subckt crt_ce2_x1"))
            self.assertFails(":4: .subckt names crt_ce2_x1, not crt_tnul_x1", path)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            self.assertFails("no such file", os.path.join(folder, "absent.spice"))

    def test_empty_file(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            self.assertFails("empty file", write(folder, "empty.spice", ""))
            self.assertFails("empty file", write(folder, "blank.spice", "\n  \n"))

    def test_non_positive_total(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "zero.spice", WIRING.read_text().replace("Cw31 h9 VSS 0.1f", "Cw31 h9 VSS 0f"))
            self.assertFails("storage node h9 has a total of 0 fF", path)

    def test_negative_capacitor(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "negative.spice", WIRING.read_text().replace("Cw31 h9 VSS 0.1f", "Cw31 h9 VSS -0.1f"))
            self.assertFails("capacitor Cw31 is negative", path)

    def test_unread_line(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "include.spice", WIRING.read_text().replace(".ends", ".include other.spice\n.ends"))
            self.assertFails("cannot read '.include other.spice'", path)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

class Pending(unittest.TestCase):

    def test_known_misses_pass(self):
        result = run("--netlist", WIRING, "--pending", CASES / "pending_known.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("known miss", result.stdout)
        self.assertNotIn("stale", result.stdout)

    def test_stale_row_fails(self):
        result = run("--netlist", WIRING, "--pending", CASES / "pending_stale.txt")
        self.assertEqual(result.returncode, 1, result.stderr)
        stale = [line.split() for line in result.stdout.splitlines() if "stale row" in line]
        self.assertEqual([words[0] for words in stale], ["n3"])

    def test_unlisted_miss_fails(self):
        result = run("--netlist", WIRING, "--pending", CASES / "pending_unlisted.txt")
        self.assertEqual(result.returncode, 1, result.stderr)
        missing = [line.split() for line in result.stdout.splitlines() if "missing row" in line]
        self.assertEqual([words[0] for words in missing], ["n4"])

    def test_unknown_node_fails(self):
        result = run("--netlist", WIRING, "--pending", CASES / "pending_unknown.txt")
        self.assertEqual(result.returncode, 1, result.stderr)
        unknown = [line.split() for line in result.stdout.splitlines() if "unknown node" in line]
        self.assertEqual([words[0] for words in unknown], ["n12"])

    def test_without_pending_every_miss_fails(self):
        result = run("--netlist", WIRING)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("over the 15 % limit with no pending file: n1, n4", result.stdout)

    def test_judged_rows(self):
        rows, _ = measure(WIRING)
        pending = coupling.read_pending(CASES / "pending_stale.txt")
        verdict = coupling.judge(rows, pending)
        self.assertEqual([entry.node for entry in verdict.known], ["n1", "n4"])
        self.assertEqual([entry.node for entry in verdict.stale], ["n3"])
        self.assertEqual(verdict.unknown, [])
        self.assertEqual(verdict.missing, [])

        # rows of other cells and other checks are passed over
        pending = coupling.read_pending(CASES / "pending_known.txt")
        self.assertEqual([entry.node for entry in pending], ["n1", "n4"])

    def test_unreadable_pending_file(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            absent = os.path.join(folder, "absent")
            result = run("--netlist", WIRING, "--pending", absent)
            self.assertEqual(result.returncode, 2)
            self.assertIn(f"{absent}: no such file", result.stderr)

            # a directory stands in for a file that cannot be opened
            result = run("--netlist", WIRING, "--pending", folder)
            self.assertEqual(result.returncode, 2)
            self.assertIn(folder, result.stderr)

    def test_row_without_reason(self):
        with tempfile.TemporaryDirectory(prefix="coupling-") as folder:
            path = write(folder, "pending", "coupling:crt_tnul_x1:n1\n")
            result = run("--netlist", WIRING, "--pending", path)
            self.assertEqual(result.returncode, 2)
            self.assertIn(f"{path}:1: row coupling:crt_tnul_x1:n1 gives no reason", result.stderr)


if __name__ == "__main__":
    unittest.main()
