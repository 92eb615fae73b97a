# ============================================================================
# dp_interdigitated_p.py    Interdigitated PMOS pair test cell
# ============================================================================
#
# check centroid: DABBAD

import sys

from camp import diffpair, kit

layout = kit.new_layout()
pair = diffpair.interdigitated(layout, "dp_interdigitated_p", "pmos", w=0.25, l=0.13, fingers=2, units=2)
pair.label_ports()
pair.write(sys.argv[1])
