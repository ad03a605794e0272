import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "core.gds"), True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 720, 760)
