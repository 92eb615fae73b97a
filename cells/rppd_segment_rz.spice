* rppd_segment_rz    rppd segment like the OTA's Rz, hand-written schematic
* Four strips of 1 x 4.9 um in series, as the OTA's Rz. The dummy strips have both
* ends on vss, so LVS drops them as shorted.

.subckt rppd_segment_rz a b vss
XR1 a  n1 vss rppd w=1u l=4.9u
XR2 n1 n2 vss rppd w=1u l=4.9u
XR3 n2 n3 vss rppd w=1u l=4.9u
XR4 n3 b  vss rppd w=1u l=4.9u
.ends
