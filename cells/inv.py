# ============================================================================
# inv.py    CMOS inverter test cell
# ============================================================================

import sys

from camp import kit, logic

layout = kit.new_layout()
cell = logic.inverter(layout, "inv", wn=0.5, wp=1.0, l=0.13)
cell.label_ports()
cell.write(sys.argv[1])
