import os
from pathlib import Path

import pya

MACROS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
EDGE_SEAL = (39, 0)

layout = pya.CellView.active().layout()
top = layout.top_cell()
die = top.bbox()

# the kit's fillers fill only inside a seal ring, so the block gets one around
# its die for the fill and loses it again before it is written
seal = top.shapes(layout.layer(*EDGE_SEAL))
if not seal.is_empty():
    raise SystemExit("the block already has an edge seal")
seal.insert(pya.Region(die.enlarged(1000, 1000)) - pya.Region(die))

for macro in ("sg13g2_filler_ActGatP.lym", "sg13g2_filler_Metal.lym"):
    pya.Macro(str(MACROS / macro)).run()

seal.clear()
if top.bbox() != die:
    raise SystemExit(f"the fill moved the die from {die} to {top.bbox()}")
layout.write(output)
