# ----------------------------------------------------------------------------
# layout_png.py   Pictures of the drawn cells for the datasheet
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r doc/plots/layout_png.py [-rd cells=CELL,CELL]
# Reads build/layout/CELL.gds (make layout) and writes doc/plots/CELL_layout.png,
# which are generated files.

import os

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")
CELLS = ("lna_core", "bias_dac", "gm_replica", "gm_comparator", "lna_macro")
WIDTH = 900


def picture(cell):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: {gds} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = os.path.join(ROOT, "doc", "plots", f"{cell}_layout.png")
    view.save_image(out, WIDTH, height)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


chosen = globals().get("cells")
for name in (chosen.split(",") if chosen else CELLS):
    if name not in CELLS:
        raise SystemExit(f"layout_png: {name} is not a drawn cell")
    picture(name)
