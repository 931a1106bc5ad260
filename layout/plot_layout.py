"""Draws doc/CELL_layout.png for each drawn cell from its GDS with KLayout's own renderer."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Wide like the blocks; 1600 pixels show the fingers of the buffer's larger devices.
for cell, width, height in [("imacal_buffer", 1600, 420), ("imacal_bias", 1000, 190), ("imacal_ota", 900, 450),
                            ("imacal_lvlshift", 800, 505), ("imacal_switches", 1600, 470)]:
    view = lay.LayoutView()
    view.load_layout(str(ROOT / f"build/layout/{cell}.gds"))
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / f"doc/{cell}_layout.png"), width, height)
    print(f"wrote doc/{cell}_layout.png")
