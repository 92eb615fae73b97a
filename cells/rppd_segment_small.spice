* rppd_segment_small    small rppd segment, hand-written schematic
* Three strips of 0.5 x 2 um in series. The dummy strips have both ends on vss,
* so LVS drops them as shorted.

.subckt rppd_segment_small a b vss
XR1 a  n1 vss rppd w=0.5u l=2u
XR2 n1 n2 vss rppd w=0.5u l=2u
XR3 n2 b  vss rppd w=0.5u l=2u
.ends
