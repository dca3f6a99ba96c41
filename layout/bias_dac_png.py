import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech"))
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(str(ROOT / "build/gds/bias_dac.gds"), True)
view.load_layer_props(str(TECH / "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# main layers only, so the arrays stay readable at this size
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(str(ROOT / "doc/layout_bias_dac.png"), 900, 840)
