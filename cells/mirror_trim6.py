# ============================================================================
# mirror_trim6.py    PMOS mirror with 6-bit trim test cell
# ============================================================================

import sys

from camp import kit, mirror

# Unit of 10 um2 for a 3-sigma DNL under 0.5 LSB at the MSB step; four rows
# keep the 163 units in a block of about 3:1.
layout = kit.new_layout()
cell = mirror.mirror(layout, "mirror_trim6", "pmos", w=2.0, l=5.0, reference=2, ratios=(49,),
                     trim_bits=6, switch_w=2.0, switch_l=0.13, rows=4)
cell.label_ports()
cell.write(sys.argv[1])
