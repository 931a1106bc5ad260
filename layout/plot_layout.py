"""Draws doc/imacal_buffer_layout.png from build/layout/imacal_buffer.gds with KLayout's own renderer."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(str(ROOT / "build/layout/imacal_buffer.gds"))
view.load_layer_props(str(LAYERS))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
# Wide like the block; 1600 pixels show the fingers of the larger devices.
view.save_image(str(ROOT / "doc/imacal_buffer_layout.png"), 1600, 420)
print("wrote doc/imacal_buffer_layout.png")
