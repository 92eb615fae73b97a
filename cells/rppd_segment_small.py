# ============================================================================
# rppd_segment_small.py    Small rppd segment test cell
# ============================================================================

import sys

from camp import kit, resistor

layout = kit.new_layout()
cell = resistor.rppd_segment(layout, "rppd_segment_small", w=0.5, l=2.0, segments=3)
cell.label_ports()
cell.write(sys.argv[1])
