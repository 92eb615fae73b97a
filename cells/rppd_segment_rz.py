# ============================================================================
# rppd_segment_rz.py    rppd segment test cell like the OTA's Rz
# ============================================================================

import sys

from camp import kit, resistor

layout = kit.new_layout()
cell = resistor.rppd_segment(layout, "rppd_segment_rz", w=1.0, l=4.9, segments=4)
cell.label_ports()
cell.write(sys.argv[1])
