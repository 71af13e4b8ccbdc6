"""Draws the high-side leg from build/layout into a PNG; run under `klayout -zz -r`."""
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

HERE = pathlib.Path(__file__).resolve().parent
SOURCE = "build/layout/basil_highside.gds"
TECHNOLOGY = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech"

view = lay.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(str(TECHNOLOGY / "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(str(HERE / "layout_basil_highside.png"), 900, 700, 0, 0, 0, db.DBox(), False)
