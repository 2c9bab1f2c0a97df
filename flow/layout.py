import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/sequencer/base/6_final.gds"
lyp = os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp")
png = "doc/sequencer_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 500, 500, 1, 1, 0, db.DBox(), False)
