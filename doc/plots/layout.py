# PNG of a drawn cell: klayout -zz -r doc/plots/layout.py -rd gds=GDS -rd png=PNG
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
