# ----------------------------------------------------------------------------
# npn13g2_nx8.py   static npn13G2 cell at Nx = 8
# ----------------------------------------------------------------------------
# Run by klayout -zz -r with KLAYOUT_PATH set to the kit's klayout folder, so
# that the SG13_dev library is registered. Writes npn13g2_nx8.gds into the
# current folder.

import sys

import pya

CELL_NAME = "npn13g2_nx8"
EMITTERS  = 8

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("npn13g2_nx8.py: library SG13_dev not found, set KLAYOUT_PATH")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("holder")
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": EMITTERS})
if pcell is None:
    sys.exit("npn13g2_nx8.py: npn13G2 PCell not found")
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
static.name = CELL_NAME

options = pya.SaveLayoutOptions()
options.add_cell(static.cell_index())
layout.write(f"{CELL_NAME}.gds", options)
print(f"{CELL_NAME}: {static.dbbox()}")
