# ============================================================================
# cmim_pair.py    Interleaved cap_cmim pair test cell
# ============================================================================

import sys

from camp import capacitor, kit

# 8 units of 6.2 um per capacitor give about 0.47 pF each, the oscillator's
# C1 and C2, in ABAB over BABA.
layout = kit.new_layout()
cell = capacitor.cmim_pair(layout, "cmim_pair", unit=6.2, rows=4, columns=4)
cell.label_ports()
cell.write(sys.argv[1])
