# ============================================================================
# cmim_array_cc.py    cap_cmim array test cell like the OTA's Cc
# ============================================================================

import sys

from camp import capacitor, kit

layout = kit.new_layout()
cell = capacitor.cmim_array(layout, "cmim_array_cc", unit=5.5, rows=4, columns=4)
cell.label_ports()
cell.write(sys.argv[1])
