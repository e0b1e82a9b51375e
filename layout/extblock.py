# ----------------------------------------------------------------------------
# extblock.py   add EXTBlock over rppd resistors in a GDS
# ----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), so the kit's extraction finds no
# resistor. Usage: extblock.py IN.gds [OUT.gds]

import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

RPPD_BODY = (128, 0)
GATPOLY   = (5, 0)
EXTBLOCK  = (111, 0)
GROW_UM   = 0.2

if len(sys.argv) not in (2, 3):
    sys.exit("usage: extblock.py IN.gds [OUT.gds]")
source = sys.argv[1]
target = sys.argv[2] if len(sys.argv) == 3 else source

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

def region(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))

body = region(RPPD_BODY)
if body.is_empty():
    sys.exit(f"extblock.py: no rppd body (128/0) in {source}")
heads = region(GATPOLY).interacting(body)
block = (body + heads).merged().sized(int(round(GROW_UM / layout.dbu)))

top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
print(f"extblock.py: {block.count()} EXTBlock shapes in {target}")
