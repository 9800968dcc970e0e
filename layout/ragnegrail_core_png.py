import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ragnegrail_core.gds")
PNG = os.path.join(ROOT, "doc", "ragnegrail_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        print(f"{os.path.relpath(GDS, ROOT)} is missing: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1400, 1000)
    print(f"wrote {os.path.relpath(PNG, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
