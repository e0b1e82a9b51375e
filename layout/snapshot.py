# ----------------------------------------------------------------------------
# snapshot.py   generates the PNG picture of a drawn layout
# ----------------------------------------------------------------------------
# Usage: snapshot.py IN.gds OUT.png [WIDTH_PX]
# Colours come from the kit's layer properties when PDK_ROOT is set.

import os
import pathlib
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

BACKGROUND = "#ffffff"
HEIGHT_RATIO = 0.45

if len(sys.argv) not in (3, 4):
    sys.exit("usage: snapshot.py IN.gds OUT.png [WIDTH_PX]")
source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
if not source.is_file():
    sys.exit(f"snapshot.py: {source} not found")

view = lay.LayoutView()
view.set_config("background-color", BACKGROUND)
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(source), True)

properties = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if properties.is_file():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
view.save_image(str(target), width, int(width * HEIGHT_RATIO))
print(f"snapshot.py: {target}, {target.stat().st_size // 1024} kB")
