# ============================================================================
# mirror_cascode.py    Cascoded NMOS 1:4 mirror test cell
# ============================================================================

import sys

from camp import kit, mirror

layout = kit.new_layout()
cell = mirror.mirror(layout, "mirror_cascode", "nmos", w=1.0, l=2.0, reference=1, ratios=(4,),
                     cascode=True, cascode_w=2.0, cascode_l=0.5)
cell.label_ports()
cell.write(sys.argv[1])
