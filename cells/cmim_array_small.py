# ============================================================================
# cmim_array_small.py    Small cap_cmim array test cell
# ============================================================================

import sys

from camp import capacitor, kit

layout = kit.new_layout()
cell = capacitor.cmim_array(layout, "cmim_array_small", unit=5.0, rows=2, columns=2)
cell.label_ports()
cell.write(sys.argv[1])
