"""Layout plot of the ring stage: python doc/plots/layout_plot.py build/gds/ring_stage.gds doc/plots/ring_stage_layout.png"""
import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 680)
