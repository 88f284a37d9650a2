# ==============================================================================
# cell_picture.py  makes the layout picture doc/datasheets/CELL.png
# ==============================================================================

# klayout -zz -r scripts/cell_picture.py -rd gds=build/gds/CELL.gds -rd cell=CELL -rd out=doc/datasheets/CELL.png
# $PYTHON_EXE scripts/cell_picture.py gds=build/gds/CELL.gds cell=CELL out=doc/datasheets/CELL.png

import os
import struct
import sys
import zlib

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

WIDTH_PIXELS = 800
MARGIN_SHARE = 0.04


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
    return given


# ----------------------------------------------------------------------------
# Palette PNG
# ----------------------------------------------------------------------------

def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)


def palette_png(pixels):
    # A picture drawn without oversampling has a handful of colours, and a palette
    # makes its file a third of KLayout's 24-bit PNG. None means over 256 colours.
    width, height = pixels.width(), pixels.height()
    # to_bytes is missing from the KLayout 0.30.8 application, so pixel() stands in
    if hasattr(pixels, "to_bytes"):
        words = memoryview(pixels.to_bytes()).cast("I")
        row = lambda y: words[y * width:(y + 1) * width]
    else:
        row = lambda y: (pixels.pixel(x, y) for x in range(width))
    colours = {}
    rows = bytearray()
    for y in range(height):
        rows.append(0)
        for word in row(y):
            index = colours.setdefault(word & 0xFFFFFF, len(colours))
            if index > 255:
                return None
            rows.append(index)
    palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette)
            + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def main():
    given = settings()
    for key in ("gds", "lyp"):
        if not os.path.isfile(given[key]):
            fail(f"{given[key]}: no such file")
    width = int(given.get("width", WIDTH_PIXELS))

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-font", "1")
    index = view.load_layout(given["gds"], False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(given["cell"]):
        fail(f"{given['gds']} has no cell {given['cell']}")
    view.select_cell(layout.cell(given["cell"]).cell_index(), index)
    view.load_layer_props(given["lyp"])
    view.max_hier()

    # frame
    box = layout.cell(given["cell"]).dbbox()
    if box.empty():
        fail(f"cell {given['cell']} is empty")
    margin = MARGIN_SHARE * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, box)
    data = palette_png(pixels) or pixels.to_png_data()
    os.makedirs(os.path.dirname(os.path.abspath(given["out"])), exist_ok=True)
    with open(given["out"], "wb") as stream:
        stream.write(data)
    print(f"wrote {given['out']} ({width} x {height})")


main()
