# =============================================================================
# picture.py    PNG of the routed logic for the datasheet
# =============================================================================
import struct
import zlib

import pya

WIDTH = 800
NOTE = "made by flow/picture.py (python3 flow/flow.py --picture) from the last flow run's 6_final.gds"

# ---------------------------------------------------------------------- render
# Metal layers alone, each in its own colour, with no text.
LAYERS = [
    ("met1", 68, 20, 0x3060ff),
    ("met2", 69, 20, 0xff40a0),
    ("met3", 70, 20, 0x30c0ff),
    ("met4", 71, 20, 0xffc020),
    ("met5", 72, 20, 0x60ff60),
]

view = pya.LayoutView()
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#000000")
view.load_layout(gds, False)         # noqa: F821, set by -rd
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1         # clear fill, frames only
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, WIDTH)   # noqa: F821

# -------------------------------------------------------------- generator note
# A tEXt chunk after the header names the generator.
with open(png, "rb") as stream:      # noqa: F821
    data = stream.read()
body = b"Comment\0" + NOTE.encode()
chunk = struct.pack(">I", len(body)) + b"tEXt" + body
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
header_end = 8 + 8 + 13 + 4
with open(png, "wb") as stream:      # noqa: F821
    stream.write(data[:header_end] + chunk + data[header_end:])
