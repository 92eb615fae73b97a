# ============================================================================
# rppd_segment_rz.py    rppd segment test cell near the OTA's Rz
# ============================================================================

import sys

from camp import kit, resistor

layout = kit.new_layout()
cell = resistor.rppd_segment(layout, "rppd_segment_rz", w=1.0, l=6.5, segments=4)
cell.label_ports()
cell.write(sys.argv[1])
