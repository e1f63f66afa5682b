"""$PYTHON_EXE flow/draw_layout.py build/signoff/qdll/spec/flow/tt/orfs/results/asap7/qdll_ctrl/base/6_final.gds doc/img/controller_layout.png

Draws the metals of the routed controller from the GDS in a flow bench's run folder (any
folder that flow/run.sh wrote) and names that GDS inside the PNG.
"""

import argparse
import os
import pathlib
import struct
import sys
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
WIDTH = 800
HEIGHT = 800
MAX_BYTES = 200_000

COLOURS = {"M1": 0x6a7fa8, "M2": 0xd2453a, "M3": 0x3aa655, "M4": 0xe0b43a, "M5": 0xb04fc4, "M6": 0x3ab7c4,
           "M7": 0xe07b39}  # drawing purpose only; the kit's own colours are near white for every metal


def add_comment(png, text):
    """Put TEXT in a tEXt chunk right after the PNG header, so the picture names its source."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError(f"{png} is not a PNG")
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def draw(gds, png, width=WIDTH, height=HEIGHT):
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        words = layer.name.split()  # for example "19 / 0 M1 drawing"
        layer.visible = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[words[3]]
            layer.dither_pattern = 1 if words[3] == "M1" else 5
    view.max_hier()
    view.zoom_fit()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    add_comment(png, f"Drawn by flow/draw_layout.py from the {gds.name} of a flow/run.sh run")
    size = png.stat().st_size
    if size > MAX_BYTES:
        raise ValueError(f"{png} is {size} bytes, more than {MAX_BYTES}")
    return size


def main():
    usage, _, description = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(usage=usage, description=description)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()
    try:
        size = draw(args.gds, args.png)
    except (FileNotFoundError, ValueError) as error:
        print(f"draw_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
