# ============================================================================
# dp_interdigitated_n.py    Interdigitated NMOS pair test cell
# ============================================================================
#
# check centroid: DABBAABBAD

import sys

from camp import diffpair, kit

layout = kit.new_layout()
pair = diffpair.interdigitated(layout, "dp_interdigitated_n", "nmos", w=1.0, l=0.5, fingers=2, units=4)
pair.label_ports()
pair.write(sys.argv[1])
