import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# writes doc/pfd_layout.png and doc/charge_pump_layout.png from the gds that make layout builds
for cell, width in (("pfd", 900), ("charge_pump", 1600)):
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", f"{cell}.gds"))
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    path = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    print(path)
