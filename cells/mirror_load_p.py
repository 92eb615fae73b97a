# ============================================================================
# mirror_load_p.py    PMOS 1:1 mirror test cell, like the OTA load
# ============================================================================

import sys

from camp import kit, mirror

layout = kit.new_layout()
cell = mirror.mirror(layout, "mirror_load_p", "pmos", w=2.0, l=0.7, fingers=2, reference=2, ratios=(1,))
cell.label_ports()
cell.write(sys.argv[1])
