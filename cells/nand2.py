# ============================================================================
# nand2.py    CMOS NAND2 test cell
# ============================================================================

import sys

from camp import kit, logic

layout = kit.new_layout()
cell = logic.nand2(layout, "nand2", wn=1.0, wp=1.0, l=0.13)
cell.label_ports()
cell.write(sys.argv[1])
