#!/usr/bin/env python3
# ==============================================================================
# gds_dump.py  canonical GDS text dump through klayout.db
# ==============================================================================

import ctypes
import math
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class DumpError(Exception):
    pass


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def layer_name(layout, index):
    info = layout.get_info(index)
    return f"{info.layer}/{info.datatype}"


def rotation(angle):
    return math.floor(angle + 0.5) % 360


def quote(text):
    out = []
    for char in text:
        code = ord(char)
        if char in '"\\':
            out.append("\\" + char)
        elif 0x20 <= code < 0x7F:
            out.append(char)
        elif code < 0x100:
            out.append(f"\\x{code:02x}")
        else:
            out.append(f"\\u{code:04x}")
    return '"' + "".join(out) + '"'


def points(pairs):
    return " ".join(f"{x},{y}" for x, y in pairs)


# ----------------------------------------------------------------------------
# Polygon normal form
# ----------------------------------------------------------------------------

def cross(a, b, c):
    return (b[0] - a[0]) * (c[1] - b[1]) - (b[1] - a[1]) * (c[0] - b[0])


def normalise(hull):
    pts = list(hull)

    # closing point and repeats
    if len(pts) > 1 and pts[0] == pts[-1]:
        pts.pop()
    kept = []
    for p in pts:
        if not kept or kept[-1] != p:
            kept.append(p)
    while len(kept) > 1 and kept[0] == kept[-1]:
        kept.pop()

    # collinear points, spikes included
    stack = []
    for p in kept:
        stack.append(p)
        while len(stack) >= 3 and cross(stack[-3], stack[-2], stack[-1]) == 0:
            del stack[-2]
    while len(stack) >= 3:
        if cross(stack[-2], stack[-1], stack[0]) == 0:
            stack.pop()
        elif cross(stack[-1], stack[0], stack[1]) == 0:
            stack.pop(0)
        else:
            break
    kept = stack

    # clockwise from lowest x, then lowest y
    area = sum(kept[i - 1][0] * kept[i][1] - kept[i][0] * kept[i - 1][1]
               for i in range(len(kept)))
    if area > 0:
        kept.reverse()
    if kept:
        start = kept.index(min(kept))
        kept = kept[start:] + kept[:start]
    return kept


# ----------------------------------------------------------------------------
# Shapes and instances
# ----------------------------------------------------------------------------

def path_line(layer, path):
    width = path.width
    begin, end = path.bgn_ext, path.end_ext
    if path.round:
        kind = 1
    elif begin == 0 and end == 0:
        kind = 0
    elif begin == end == width // 2:
        kind = 2
    else:
        kind = 4
    pts = points((p.x, p.y) for p in path.each_point())
    return f"path {layer} w={width} type={kind} ext={begin},{end} {pts}"


def shape_line(cell, layer, shape, user_per_dbu):
    if shape.is_box() or shape.is_polygon():
        polygon = shape.polygon
        if polygon.holes() != 0:
            raise DumpError(f"polygon with holes in cell {cell.name}")
        hull = normalise((p.x, p.y) for p in polygon.each_point_hull())
        return f"polygon {layer} {points(hull)}"
    if shape.is_path():
        return path_line(layer, shape.path)
    if shape.is_text():
        text = shape.text
        trans = text.trans
        mag = text.size * user_per_dbu if text.size != 0 else 1.0
        return (f"text {layer} {trans.disp.x},{trans.disp.y} {quote(text.string)} "
                f"rot={rotation(trans.angle * 90)} mirror={int(trans.is_mirror())} "
                f"mag={mag:.3f}")
    raise DumpError(f"unsupported shape {shape} in cell {cell.name}")


def instance_line(layout, inst):
    array = inst.cell_inst
    trans = inst.cplx_trans
    name = layout.cell(inst.cell_index).name
    head = (f"{name} {trans.disp.x},{trans.disp.y} rot={rotation(trans.angle)} "
            f"mirror={int(trans.is_mirror())} mag={trans.mag:.3f}")
    if not array.is_regular_array():
        return f"sref {head}"

    # KLayout keeps rows on the a axis and columns on the b axis
    return (f"aref {head} cols={array.nb} rows={array.na} "
            f"col={array.b.x},{array.b.y} row={array.a.x},{array.a.y}")


# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

def dump(path):
    if not os.path.isfile(path):
        raise DumpError("no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise DumpError(error.strerror) from None
    if header != GDS_HEADER:
        raise DumpError("not a GDSII stream (no HEADER record)")

    # KLayout prints reader warnings on standard output, so that descriptor
    # points at standard error while the file is read.
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DumpError(str(error).strip()) from None
    finally:
        ctypes.CDLL(None).fflush(None)
        os.dup2(saved, 1)
        os.close(saved)

    # text size is stored in database units, MAG in user units
    user_per_dbu = layout.meta_info_value("dbuu")
    if user_per_dbu is None:
        raise DumpError("no UNITS record")
    user_per_dbu = float(user_per_dbu)

    lines = [f"dbu_nm {layout.dbu * 1000.0:.3f}"]
    layers = list(layout.layer_indexes())
    for cell in sorted(layout.each_cell(), key=lambda c: c.name.encode()):
        items = []
        for index in layers:
            layer = layer_name(layout, index)
            for shape in cell.shapes(index).each():
                items.append(shape_line(cell, layer, shape, user_per_dbu))
        for inst in cell.each_inst():
            items.append(instance_line(layout, inst))
        lines.append(f"cell {cell.name}")
        lines.extend("  " + item for item in sorted(items, key=str.encode))
    return "".join(line + "\n" for line in lines)


def main(argv):
    if len(argv) != 2:
        print("usage: gds_dump.py FILE.gds", file=sys.stderr)
        return 2
    try:
        text = dump(argv[1])
    except DumpError as error:
        print(f"gds_dump: {argv[1]}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
