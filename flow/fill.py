import os
from pathlib import Path

import pya

MACROS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
EDGE_SEAL = (39, 0)
METALS = (8, 10, 30, 50, 67)
DRAWING, FILLER, NO_FILL, SLIT = 0, 22, 23, 24
TRANS = (26, 0)
TRANS_SPACE = 1.0
NO_METAL_FILLER = (160, 0)

# the kit allows metal fill of 1 um and up, 0.42 um from fill and from metal,
# and 1 um from TRANS
GAP_FILL = 1.0
GAP_SPACE = 0.45
GAP_PASSES = 4

layout = pya.CellView.active().layout()
top = layout.top_cell()
die = top.bbox()


def shapes(number, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, datatype)))


# the kit's fillers fill only inside a seal ring, so the block gets one around
# its die for the fill and loses it again before it is written
seal = top.shapes(layout.layer(*EDGE_SEAL))
if not seal.is_empty():
    raise RuntimeError("the block already has an edge seal")
seal.insert(pya.Region(die.enlarged(1000, 1000)) - pya.Region(die))

for macro in ("sg13g2_filler_ActGatP.lym", "sg13g2_filler_Metal.lym"):
    pya.Macro(str(MACROS / macro)).run()

seal.clear()

# gap fill
# both fillers lay their squares on one raster for the whole die, which
# misses most channels between the routes; these squares are aligned to each
# free polygon on their own, and what a pass leaves is filled again
size = int(round(GAP_FILL / layout.dbu))
half = int(round(GAP_SPACE / 2 / layout.dbu))
blocked_by_trans = shapes(*TRANS).sized(int(round(TRANS_SPACE / layout.dbu))) + shapes(*NO_METAL_FILLER)
for number in METALS:
    square = layout.create_cell(f"metal{METALS.index(number) + 1}_gap_fill")
    square.shapes(layout.layer(number, FILLER)).insert(pya.Box(0, 0, size, size))
    taken = (shapes(number, DRAWING) + shapes(number, FILLER)).sized(half)
    taken += shapes(number, NO_FILL) + shapes(number, SLIT) + blocked_by_trans
    free = pya.Region(die) - taken
    footprint = pya.Box(-half, -half, size + half, size + half)
    for _ in range(GAP_PASSES):
        left = pya.Region()
        top.fill_region(free, square.cell_index(), footprint, None, left, pya.Point(0, 0), None)
        if left.is_empty():
            break
        free = left

if top.bbox() != die:
    raise RuntimeError(f"the fill moved the die from {die} to {top.bbox()}")
layout.write(output)
