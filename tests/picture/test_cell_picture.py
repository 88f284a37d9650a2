#!/usr/bin/env python3
# ==============================================================================
# test_cell_picture.py  layout pictures of short and long drawn cells
# ==============================================================================

import os
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
import zlib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "cell_picture.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LYP = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def setUpModule():
    # the pictures take their colours from the kit, so a missing kit fails every test
    if not PDK_ROOT or not LYP.is_file():
        raise RuntimeError(f"no ihp-sg13g2 layer properties under PDK_ROOT={PDK_ROOT!r}")

# the script's own numbers
WIDTH_PIXELS = 800
MARGIN_SHARE = 0.04
GAP_PIXELS   = 8
STRIP_PIXELS = 36

HEIGHT_UM = 3.78
SHORT_UM  = 3.36
LONG_UM   = 40.32


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_row(layout, name, width):
    """Rails, gates and net labels of a cell row of the given width."""
    cell = layout.create_cell(name)
    metal = layout.layer(8, 0)
    poly = layout.layer(5, 0)
    label = layout.layer(8, 25)
    cell.shapes(metal).insert(db.DBox(0, -0.16, width, 0.16))
    cell.shapes(metal).insert(db.DBox(0, HEIGHT_UM - 0.16, width, HEIGHT_UM + 0.16))
    x = 0.24
    while x + 0.13 < width:
        cell.shapes(poly).insert(db.DBox(x, 0.4, x + 0.13, HEIGHT_UM - 0.4))
        x += 0.48
    for number in range(int(width // 2)):
        cell.shapes(label).insert(db.DText(f"n{number}", db.DTrans(db.DVector(2 * number + 1, 0.72))))
    return cell


def read_png(path):
    """Rows of 24-bit colours of a PNG written without row filters."""
    data = Path(path).read_bytes()
    position = 8
    chunks = {}
    stream = b""
    while position < len(data):
        length, = struct.unpack(">I", data[position:position + 4])
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        if kind == b"IDAT":
            stream += body
        else:
            chunks[kind] = body
        position += 12 + length
    width, height, depth, kind = struct.unpack(">IIBB", chunks[b"IHDR"][:10])
    raw = zlib.decompress(stream)
    if kind == 3:
        palette = chunks[b"PLTE"]
        colours = [int.from_bytes(palette[3 * index:3 * index + 3], "big") for index in range(len(palette) // 3)]
        stride = width + 1
        return [[colours[value] for value in raw[y * stride + 1:(y + 1) * stride]] for y in range(height)]
    stride = 3 * width + 1
    return [[int.from_bytes(raw[y * stride + 1 + 3 * x:y * stride + 4 + 3 * x], "big") for x in range(width)]
            for y in range(height)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class CellPicture(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = Path(tempfile.mkdtemp(prefix="cell-picture."))
        layout = db.Layout()
        layout.dbu = 0.001
        draw_row(layout, "short", SHORT_UM)
        draw_row(layout, "long", LONG_UM)
        layout.create_cell("blank")
        cls.gds = cls.scratch / "cells.gds"
        layout.write(str(cls.gds))
        cls.box = {name: layout.cell(name).dbbox() for name in ("short", "long")}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.scratch)

    def python(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), f"lyp={LYP}", *arguments],
                              capture_output=True, text=True)

    def klayout(self, *arguments):
        options = [word for argument in (f"lyp={LYP}", *arguments) for word in ("-rd", argument)]
        return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), *options], capture_output=True, text=True)

    def picture(self, cell, run=None):
        out = self.scratch / f"{cell}-{(run or self.python).__name__}.png"
        result = (run or self.python)(f"gds={self.gds}", f"cell={cell}", f"out={out}")
        self.assertEqual(result.returncode, 0, result.stderr)
        return out, result.stdout

    def refuses(self, text, *arguments):
        out = self.scratch / "refused.png"
        result = self.python(*arguments, f"out={out}")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(text, result.stderr)
        self.assertFalse(out.exists())

    # single picture
    def test_short_cell_is_one_picture(self):
        out, said = self.picture("short")
        rows = read_png(out)
        box = self.box["short"]
        margin = MARGIN_SHARE * max(box.width(), box.height())
        self.assertNotIn("segments", said)
        self.assertEqual(len(rows[0]), WIDTH_PIXELS)
        self.assertEqual(len(rows), round(WIDTH_PIXELS * (box.height() + 2 * margin) / (box.width() + 2 * margin)))

    # segments
    def test_long_cell_is_cut_into_titled_segments(self):
        out, said = self.picture("long")
        rows = read_png(out)
        count = int(re.search(r"(\d+) segments of ([\d.]+) um", said).group(1))
        share = float(re.search(r"segments of ([\d.]+) um", said).group(1))
        self.assertEqual(count, 4)
        self.assertLessEqual(share, 12.0)

        segment, remainder = divmod(len(rows) - (count - 1) * GAP_PIXELS, count)
        self.assertEqual(remainder, 0)
        strips = []
        for number in range(count):
            top = number * (segment + GAP_PIXELS)
            if number:
                gap = rows[top - GAP_PIXELS:top]
                self.assertTrue(all(colour == 0xFFFFFF for row in gap for colour in row), f"gap above {number + 1}")
            strip = rows[top:top + STRIP_PIXELS]
            self.assertTrue(any(colour == 0x000000 for row in strip for colour in row), f"no title on {number + 1}")
            strips.append(strip)
        self.assertEqual(len({repr(strip) for strip in strips}), count)

    def test_both_ways_of_running_agree(self):
        self.assertIsNotNone(shutil.which("klayout"), "no klayout on PATH")
        for cell in ("short", "long"):
            with self.subTest(cell=cell):
                python, _ = self.picture(cell)
                application, _ = self.picture(cell, self.klayout)
                self.assertEqual(python.read_bytes(), application.read_bytes())

    # refusals
    def test_missing_file(self):
        self.refuses("no such file", f"gds={self.scratch / 'absent.gds'}", "cell=short")

    def test_missing_cell(self):
        self.refuses("has no cell absent", f"gds={self.gds}", "cell=absent")

    def test_empty_cell(self):
        self.refuses("is empty", f"gds={self.gds}", "cell=blank")

    def test_bad_width(self):
        for width in ("wide", "0", "-800", "12.5", "99"):
            with self.subTest(width=width):
                self.refuses("not a whole number of pixels", f"gds={self.gds}", "cell=short", f"width={width}")


if __name__ == "__main__":
    unittest.main()
