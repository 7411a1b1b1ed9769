"""png.py -- writes a PNG picture of a GDS cell (the drawn blocks for the documents).
This script generated doc/sqn_core.png, sqn_lna.png, sqn_bias.png and sqn_buffer.png
(`make layout-png`); run it with KLayout's Python:
    klayout -zz -r layout/png.py -rd gds=build/layout/sqn_core.gds -rd png=doc/sqn_core.png
Layer colours are the kit's (sky130A.lyp); the fill layers of wells and implants are hidden so
that the devices, metals and MIMs read."""
import os

import klayout.db as db  # noqa: F401  (KLayout's own module when run under klayout -zz)
import klayout.lay as lay

gds = globals().get("gds") or "build/layout/sqn_core.gds"
png = globals().get("png") or "doc/sqn_core.png"
width = int(globals().get("width") or 1200)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"png.py: no GDS at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
hide = {"nwell", "pwell", "nsdm", "psdm", "hvi", "npc", "areaid", "lvtn", "hvtp", "dnwell", "pr_boundary"}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    name = (props.name or "").lower()
    if any(h in name for h in hide) or "label" in name or "pin" in name.split(".")[-1]:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
bbox = view.cellview(0).layout().top_cell().dbbox()
height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
view.zoom_box(bbox.enlarged(0.02 * bbox.width(), 0.02 * bbox.width()))
view.save_image(png, width, height)
print(f"png.py: wrote {png} ({width} x {height})")
