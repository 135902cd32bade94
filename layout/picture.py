# writes doc/integrator_layout.png from build/gds/integrator.gds; run as klayout -zz -r layout/picture.py
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

# nwell, diff, tap, poly, rpm, met1, met2, met3, capm, met4
COLOURS = {(64, 20): 0xa5d6a7, (65, 20): 0x2e7d32, (65, 44): 0x558b2f, (66, 20): 0xd32f2f, (86, 20): 0xf8bbd0,
           (68, 20): 0x1565c0, (69, 20): 0x8e24aa, (70, 20): 0xef6c00, (89, 44): 0x6d4c41, (71, 20): 0x00897b}
HATCHED = (64, 86, 89)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(str(ROOT / "build" / "gds" / "integrator.gds"), 0)
view.clear_layers()
for (number, kind), colour in COLOURS.items():
    layer = pya.LayerPropertiesNode()
    layer.source = f"{number}/{kind}@1"
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = 1 if number in HATCHED else 5
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(str(ROOT / "doc" / "integrator_layout.png"), 600, 920, 0, 0, 0, pya.DBox(), False)
