# ==============================================================================
# cell_picture.py  makes the layout picture doc/datasheets/CELL.png
# ==============================================================================

# klayout -zz -r scripts/cell_picture.py -rd gds=build/gds/CELL.gds -rd cell=CELL -rd out=doc/datasheets/CELL.png
# $PYTHON_EXE scripts/cell_picture.py gds=build/gds/CELL.gds cell=CELL out=doc/datasheets/CELL.png

import math
import os
import struct
import sys
import zlib
from array import array

try:
    import pya as lay
    db = lay
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

WIDTH_PIXELS   = 800
WIDTH_RANGE    = (100, 10000)
MARGIN_SHARE   = 0.04
SEGMENT_ASPECT = 2.75
GAP_PIXELS     = 8
LABEL_PIXELS   = 18
STRIP_PIXELS   = 36
LABEL_LAYER    = "cell_picture label"
WHITE          = 0xFFFFFFFF


def fail(message):
    # KLayout exits 0 on a SystemExit that carries a message, so the code is given alone
    sys.stderr.write(f"cell_picture: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def settings():
    given = {}
    for name in ("gds", "cell", "out", "lyp", "width"):
        if name in globals():
            given[name] = globals()[name]
    for argument in sys.argv[1:]:
        name, equals, value = argument.partition("=")
        if equals:
            given[name] = value
    missing = [name for name in ("gds", "cell", "out") if not given.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not given (gds=FILE cell=NAME out=FILE.png)")
    if not given.get("lyp"):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            fail("PDK_ROOT is not set and no lyp=FILE was given")
        given["lyp"] = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    text = str(given.get("width", WIDTH_PIXELS)).strip()
    lowest, highest = WIDTH_RANGE
    if not text.isdecimal() or not lowest <= int(text) <= highest:
        fail(f"width={text} is not a whole number of pixels from {lowest} to {highest}")
    given["width"] = int(text)
    return given


# ----------------------------------------------------------------------------
# PNG
# ----------------------------------------------------------------------------

def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)


def png(kind, width, height, rows, palette=b""):
    header = struct.pack(">IIBBBBB", width, height, 8, kind, 0, 0, 0)
    body = chunk(b"PLTE", palette) if palette else b""
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + body
            + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))


def palette_png(width, words):
    # A picture drawn without oversampling has a handful of colours, and a palette
    # makes its file a third of a 24-bit PNG. None means over 256 colours.
    height = len(words) // width
    colours = {}
    rows = bytearray()
    for y in range(height):
        rows.append(0)
        for word in words[y * width:(y + 1) * width]:
            index = colours.setdefault(word & 0xFFFFFF, len(colours))
            if index > 255:
                return None
            rows.append(index)
    palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
    return png(3, width, height, rows, palette)


def colour_png(width, words):
    height = len(words) // width
    rows = bytearray()
    for y in range(height):
        rows.append(0)
        for word in words[y * width:(y + 1) * width]:
            rows += struct.pack(">I", word)[1:]
    return png(2, width, height, rows)


def pixel_words(pixels):
    width, height = pixels.width(), pixels.height()
    # to_bytes is missing from the KLayout 0.30.8 application, so pixel() stands in.
    # The Python module puts the width and height ahead of the pixels, so the
    # pixels are taken from the end.
    if hasattr(pixels, "to_bytes"):
        data = pixels.to_bytes()
        words = array("I")
        words.frombytes(data[len(data) - 4 * width * height:])
        return words
    return array("I", (pixels.pixel(x, y) for y in range(height) for x in range(width)))


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def segment_count(box):
    return max(1, math.ceil(box.width() / (SEGMENT_ASPECT * box.height())))


def windows(box, count):
    # The margin on each cut side also serves as the overlap with the
    # neighbouring segment, so the two end segments frame the cell exactly
    # as a single picture would.
    share = box.width() / count
    margin = MARGIN_SHARE * max(share, box.height())
    return [db.DBox(box.left + index * share - margin, box.bottom - margin,
                    box.left + (index + 1) * share + margin, box.top + margin)
            for index in range(count)]


def label_layer(view, layout, index):
    layer = layout.layer(db.LayerInfo(LABEL_LAYER))
    node = lay.LayerPropertiesNode()
    node.source = f"'{LABEL_LAYER}'@{index + 1}"
    node.name = "label"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    return layer


def segment_label(window, box, number, count, scale):
    left, right = max(window.left, box.left), min(window.right, box.right)
    indent = (window.width() - box.width() / count) / 2
    lift = (STRIP_PIXELS - LABEL_PIXELS) / 2 / scale
    text = db.DText(f"x {left:.2f} to {right:.2f} um   ({number} of {count})",
                    db.DTrans(db.DVector(window.left + indent, box.top + lift)))
    text.size = LABEL_PIXELS / scale
    return text


def segment_words(view, layout, index, cell, box, count, width):
    # Net names in the layer colours are lost on hatched metal at this scale,
    # so every text is drawn in black.
    view.set_config("text-color", "#000000")

    # The titles go on a layer added to the loaded copy of the layout. Each is
    # cleared before the next segment is drawn, because the overlap would show
    # it in the neighbour's strip.
    labels = cell.shapes(label_layer(view, layout, index))
    words = array("I")
    for number, window in enumerate(windows(box, count), 1):
        scale = width / window.width()
        frame = db.DBox(window.left, window.bottom, window.right, box.top + STRIP_PIXELS / scale)
        height = max(1, round(width * frame.height() / frame.width()))
        labels.insert(segment_label(window, box, number, count, scale))
        if number > 1:
            words.extend([WHITE] * (width * GAP_PIXELS))
        words.extend(pixel_words(view.get_pixels_with_options(width, height, 0, 1, 0, frame)))
        labels.clear()
    return words


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def main():
    given = settings()
    for key in ("gds", "lyp"):
        if not os.path.isfile(given[key]):
            fail(f"{given[key]}: no such file")
    width = given["width"]

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-font", "1")
    try:
        index = view.load_layout(given["gds"], False)
    except RuntimeError as error:
        fail(f"{given['gds']}: cannot be read ({error})")
    layout = view.cellview(index).layout()
    if not layout.has_cell(given["cell"]):
        fail(f"{given['gds']} has no cell {given['cell']}")
    cell = layout.cell(given["cell"])
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(given["lyp"])
    view.max_hier()

    # frame
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {given['cell']} is empty")
    if box.width() <= 0 or box.height() <= 0:
        fail(f"cell {given['cell']} has no area to draw")
    count = segment_count(box)

    # drawing
    if count == 1:
        margin = MARGIN_SHARE * max(box.width(), box.height())
        frame = box.enlarged(margin, margin)
        height = max(1, round(width * frame.height() / frame.width()))
        words = pixel_words(view.get_pixels_with_options(width, height, 0, 1, 0, frame))
    else:
        words = segment_words(view, layout, index, cell, box, count, width)

    # file
    data = palette_png(width, words) or colour_png(width, words)
    os.makedirs(os.path.dirname(os.path.abspath(given["out"])), exist_ok=True)
    with open(given["out"], "wb") as stream:
        stream.write(data)
    size = f"{width} x {len(words) // width}"
    if count > 1:
        scale = width / windows(box, count)[0].width()
        size += f", {count} segments of {box.width() / count:.2f} um at {scale:.1f} pixels/um"
    print(f"wrote {given['out']} ({size})")


main()
