# ============================================================================
# mirror_trim.py    Cascoded NMOS mirror with 3-bit trim test cell
# ============================================================================

import sys

from camp import kit, mirror

layout = kit.new_layout()
cell = mirror.mirror(layout, "mirror_trim", "nmos", w=1.0, l=2.0, reference=1, ratios=(3,),
                     cascode=True, cascode_w=2.0, cascode_l=0.5, trim_bits=3, switch_w=1.0, switch_l=0.13)
cell.label_ports()
cell.write(sys.argv[1])
