"""Writes doc/core_layout.png from build/layout/core.gds (run with $PYTHON_EXE, which has klayout)."""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds="build/layout/core.gds", png="doc/core_layout.png"):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make build/layout/core.gds first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 860)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(*sys.argv[1:])
