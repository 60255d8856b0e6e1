#!/usr/bin/env python3
# Writes doc/azumo_amp_layout.png from build/layout/azumo_amp.gds (klayout's Python, no display).
import os
import sys

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/azumo_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/azumo_amp_layout.png"

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(PDK + "/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 500)
