# ============================================================================
# dp_centroid_p.py    Common-centroid PMOS pair test cell
# ============================================================================
#
# check centroid: DBAABD DABBAD

import sys

from camp import diffpair, kit

layout = kit.new_layout()
pair = diffpair.centroid(layout, "dp_centroid_p", "pmos", w=1.5, l=1.0, fingers=2, units=4)
pair.label_ports()
pair.write(sys.argv[1])
