# ============================================================================
# dp_centroid_n.py    Common-centroid NMOS pair test cell
# ============================================================================
#
# check centroid: DBAABD DABBAD

import sys

from camp import diffpair, kit

layout = kit.new_layout()
pair = diffpair.centroid(layout, "dp_centroid_n", "nmos", w=5.5, l=3.0, fingers=1, units=4)
pair.label_ports()
pair.write(sys.argv[1])
