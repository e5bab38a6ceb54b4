"""Generator of doc/slice_array_layout.png, drawn from build/gds/slice_array.gds."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from png_source import source_digest, stamp  # noqa: E402

GDS = ROOT / "build" / "gds" / "slice_array.gds"
PNG = ROOT / "doc" / "slice_array_layout.png"

# layers shown, bottom up: (layer, datatype, colour)
SHOWN = [
    (64, 20, 0x8c8c8c), (65, 20, 0x2e9e3e), (65, 44, 0x7fbf3f), (66, 20, 0xd62728),
    (68, 20, 0x1f77b4), (69, 20, 0xe377c2), (70, 20, 0x17becf), (89, 44, 0xff7f0e), (71, 20, 0x9467bd),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(GDS), True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 1 if (layer, datatype) in {(70, 20), (71, 20), (89, 44)} else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1200, 700)

# the layout script's hash, which tests/test_generated.py compares with the script as it is now
stamp(PNG, source_digest(ROOT / "layout" / "slice_array.py"))
