# ==========================================================================
# png.py - layout picture of crivreg_core for the datasheet
# ==========================================================================
# $PYTHON_EXE layout/png.py [GDS] [PNG] [WIDTH] [X1 Y1 X2 Y2 (um)]
import io
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/crivreg_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/crivreg_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 480
if not os.environ.get("PDK_ROOT"):
    sys.exit("png.py: PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# picture geometry, pixels
LEFT = 56          # pin labels
LEGEND = 132       # layer key
BOTTOM = 34        # scale bar
TOP = 8
FONT = 8           # points at 100 dpi: 11 px
SWATCH = (18, 10)
MAX_BYTES = 100_000
if width < 2 * (LEFT + LEGEND):
    sys.exit(f"png.py: WIDTH {width} is under {2 * (LEFT + LEGEND)} px, too narrow for the labels and the key")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
cv = view.cellview(0)
ly, cell = cv.layout(), cv.cell
box = cell.dbbox()
if len(sys.argv) > 7:
    box = db.DBox(*[float(v) for v in sys.argv[4:8]])

# layers drawn inside the box; text and pin purposes give way to the pin labels
shown, pins = [], []
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    li = node.layer_index()
    purpose = node.name.rsplit(".", 1)[-1]
    if li >= 0 and purpose in ("text", "pin"):
        node.visible = False
        view.set_layer_properties(it, node)
        if purpose == "pin":
            pins += [s.dbbox() for s in cell.shapes(li).each() if not s.is_text()]
    elif li >= 0 and node.visible and not cell.begin_shapes_rec_touching(li, box).at_end():
        shown.append((node.name, li))
    it.next()

# ports: the top cell's labels that sit on a pin shape
ports = {}
for li in ly.layer_indexes():
    for s in cell.shapes(li).each():
        if s.is_text():
            p = db.DPoint(s.dtext.x, s.dtext.y)
            if any(b.contains(p) for b in pins):
                ports[s.text_string] = p
if not ports:
    sys.exit(f"png.py: no port label on a pin shape in {cell.name}")
ports = {n: p for n, p in ports.items() if box.contains(p)}
# margin wide enough for the longest pin name
LEFT = max(LEFT, 20 + 9 * max((len(n) for n in ports), default=0))

# scale and the whole picture's window, um
scale = (width - LEFT - LEGEND) / box.width()
window = db.DBox(box.left - LEFT / scale, box.bottom - BOTTOM / scale,
                 box.left + (width - LEFT) / scale, box.top + TOP / scale)
height = int(round(window.height() * scale))


def render(v, region, w, h):
    """pixels of one view's region, w x h"""
    v.zoom_box(region)
    with tempfile.TemporaryDirectory() as tmp:
        v.save_image(os.path.join(tmp, "view.png"), w, h)
        return plt.imread(os.path.join(tmp, "view.png"))


# layout alone, so that nothing outside the box shows
drawn = render(view, box, width - LEFT - LEGEND, int(round(box.height() * scale)))

# layer key: one swatch a layer, in a layout of its own drawn through the same properties (1 um a pixel)
key_ly = db.Layout()
key_ly.dbu = 0.001
key_cell = key_ly.create_cell("key")
rows = len(shown)
pitch = min(22.0, (height - BOTTOM - TOP - 20) / max(rows, 1))
for i, (name, li) in enumerate(shown):
    info = ly.get_info(li)
    y = -(i + 0.5) * pitch
    key_cell.shapes(key_ly.layer(info.layer, info.datatype)).insert(
        db.DBox(2, y - SWATCH[1] / 2, 2 + SWATCH[0], y + SWATCH[1] / 2))
key_view = lay.LayoutView()
key_view.set_config("background-color", "#ffffff")
key_view.set_config("grid-visible", "false")
key_view.show_layout(key_ly, False)
key_view.load_layer_props(lyp)
key_view.max_hier()
key_h = int(round(rows * pitch))
swatches = render(key_view, db.DBox(0, -key_h, SWATCH[0] + 4, 0), SWATCH[0] + 4, key_h)

dpi = 100
fig = plt.figure(figsize=(width / dpi, height / dpi), dpi=dpi)
ax = fig.add_axes((0, 0, 1, 1))
ax.imshow(drawn, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
x0 = box.right + 8 / scale
y0 = box.top - 20 / scale
ax.imshow(swatches, extent=(x0, x0 + (SWATCH[0] + 4) / scale, y0 - key_h / scale, y0), interpolation="none")
ax.set_xlim(window.left, window.right)
ax.set_ylim(window.bottom, window.top)
ax.axis("off")

# layer key names; the purpose only where a layer shows two
ax.text(x0, box.top - 6 / scale, "layers", fontsize=FONT, fontweight="bold", va="center")
bases = [name.split(".")[0] for name, li in shown]
for i, (name, li) in enumerate(shown):
    label = name if bases.count(bases[i]) > 1 else bases[i]
    ax.text(x0 + (SWATCH[0] + 8) / scale, y0 - (i + 0.5) * pitch / scale, label, fontsize=FONT - 1, va="center")

# pin labels in the left margin, spread apart, each with its leader
gap = 13 / scale
order = sorted(ports.items(), key=lambda kv: -kv[1].y)
groups = [[p.y, [n]] for n, p in order]
merged = True
while merged:
    merged = False
    for i in range(len(groups) - 1):
        (c1, n1), (c2, n2) = groups[i], groups[i + 1]
        if (c1 - (len(n1) - 1) * gap / 2) - (c2 + (len(n2) - 1) * gap / 2) < gap:
            names = n1 + n2
            centre = sum(ports[n].y for n in names) / len(names)
            groups[i:i + 2] = [[centre, names]]
            merged = True
            break
xl = box.left - 16 / scale
for centre, names in groups:
    for k, n in enumerate(names):
        y = centre + ((len(names) - 1) / 2 - k) * gap
        p = ports[n]
        ax.plot([xl + 2 / scale, box.left - 4 / scale, p.x], [y, y, p.y], color="black", lw=0.8)
        ax.plot([p.x], [p.y], marker="s", ms=3.5, mfc="white", mec="black", mew=0.8)
        ax.text(xl, y, n, fontsize=FONT + 1, fontweight="bold", ha="right", va="center")

# scale bar: the largest 1-2-5 length within a quarter of the layout's width
bar = max(m * 10 ** e for e in range(-2, 5) for m in (1, 2, 5) if m * 10 ** e <= box.width() / 4)
yb = box.bottom - 14 / scale
ax.add_patch(plt.Rectangle((box.left, yb - 2 / scale), bar, 4 / scale, color="black"))
ax.text(box.left + bar + 6 / scale, yb, f"{bar:g} um", fontsize=FONT, va="center")
where = f"{box.width():.1f} x {box.height():.1f} um" if box == cell.dbbox() else \
    f"({box.left:g},{box.bottom:g})-({box.right:g},{box.top:g}) um"
ax.text(x0, yb, f"{cell.name}\n{where}", fontsize=FONT - 1, va="center", color="#444444", linespacing=1.1)

# palette PNG, well under the size bound
buf = io.BytesIO()
fig.savefig(buf, dpi=dpi, format="png")
plt.close(fig)
Image.open(buf).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(png, optimize=True)
size = os.path.getsize(png)
if size > MAX_BYTES:
    sys.exit(f"png.py: {png} is {size} bytes, over {MAX_BYTES}")
print(f"{png}: {width} x {height} px, {size} bytes, {len(shown)} layers, ports {' '.join(ports)}, from {gds}")
