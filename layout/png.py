#==============================================================================
# png.py    picture of the drawn filter, for klayout -zz
#==============================================================================
import os
import tempfile
import pya
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.image as mpimg

lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
box = lv.active_cellview().cell.dbbox()
raw = os.path.join(tempfile.mkdtemp(), "raw.png")
lv.save_image(raw, 900, int(900 * box.height() / box.width()))

# title with the drawn area
w, h = box.width(), box.height()
fig = plt.figure(figsize=(7, 7 * h / w + 0.5), dpi=90)
ax = fig.add_axes([0, 0, 1, 7 * h / w / (7 * h / w + 0.5)])
ax.imshow(mpimg.imread(raw))
ax.axis("off")
fig.suptitle(f"ctf, drawn by layout/ctf.py: {w:.1f} x {h:.1f} um, {w * h:,.0f} um\u00b2", fontsize=10)
fig.savefig(png, dpi=90)

# 64 colours, a small file
from PIL import Image
Image.open(png).convert("RGB").quantize(64).save(png, optimize=True)
