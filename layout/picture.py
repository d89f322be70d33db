import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/pumps.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/pumps_layout.png'
colours = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1000)
