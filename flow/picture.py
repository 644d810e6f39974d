# =============================================================================
# picture.py    PNG of the routed logic for the datasheet
# =============================================================================
# Run by KLayout: klayout -zz -r flow/picture.py -rd gds=IN -rd lyp=IN -rd png=OUT
import struct
import zlib

import pya

WIDTH = 800
NOTE = "made by flow/picture.py from the stock flow's 6_final.gds (make flow)"

# ------------------------------------------------------------------ render
view = pya.LayoutView()
view.load_layout(gds, True)          # noqa: F821, set by -rd
view.load_layer_props(lyp)           # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, WIDTH)   # noqa: F821

# ------------------------------------------------------------- generator note
# A tEXt chunk after the header names the generator.
with open(png, "rb") as stream:      # noqa: F821
    data = stream.read()
body = b"Comment\0" + NOTE.encode()
chunk = struct.pack(">I", len(body)) + b"tEXt" + body
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
header_end = 8 + 8 + 13 + 4
with open(png, "wb") as stream:      # noqa: F821
    stream.write(data[:header_end] + chunk + data[header_end:])
