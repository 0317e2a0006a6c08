"""PNGs of the drawn core for the README: doc/img/int1_core.png (the top int1: int1_caps | ota1 |
bias) and doc/img/int1_caps.png (the capacitor array). Reads build/gds (make layout first); run
with $PYTHON_EXE (klayout.lay), `make layout-png`. The PNGs it writes are generated files."""
import os

import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech")


def png(cell, out, width):
    v = lay.LayoutView()
    v.load_layout(f"build/gds/{cell}.gds", os.path.join(TECH, "sky130A.lyt"), True)
    v.load_layer_props(os.path.join(TECH, "sky130A.lyp"))
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.max_hier()
    bb = v.active_cellview().cell.dbbox()
    v.zoom_box(bb.enlarged(1.0, 1.0))
    v.save_image(out, width, int(width * bb.height() / bb.width()))


if __name__ == "__main__":
    os.makedirs("doc/img", exist_ok=True)
    png("int1", "doc/img/int1_core.png", 900)
    png("int1_caps", "doc/img/int1_caps.png", 600)
