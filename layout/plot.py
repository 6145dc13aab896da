"""Writes doc/core_layout.png from build/layout/core.gds (run with $PYTHON_EXE, which has klayout)."""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION_LAYER = (68, 5)  # met1 label, which the kit's layer table shows


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "layout", "xschem"], capture_output=True, text=True).stdout
    if not commit:
        sys.exit("no git commit to name the run by")
    return f"make layout at {commit}" + (" with uncommitted changes" if dirty.strip() else "")


def main(gds="build/layout/core.gds", png="doc/core_layout.png"):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make build/layout/core.gds first")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # caption below the cell, in the plot only
    caption = f"core, {box.width():.0f} x {box.height():.0f} um, {run_name()}"
    layer = layout.layer(*CAPTION_LAYER)
    top.shapes(layer).insert(db.DText(caption, db.DTrans(db.DVector(box.left, box.bottom - 6))))

    view.load_layer_props(LAYERS)
    view.set_config("text-font", "0")
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 4, box.bottom - 12, box.right + 4, box.top + 4))
    view.save_image(png, 900, 1000)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(*sys.argv[1:])
