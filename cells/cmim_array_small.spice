* cmim_array_small    small cap_cmim array, schematic written apart from the layout
* 4 active units of 5 x 5 um in parallel. The dummy ring has both plates on vss,
* so LVS drops it as shorted.

.subckt cmim_array_small top bottom vss
XC1 top bottom cap_cmim w=5u l=5u
XC2 top bottom cap_cmim w=5u l=5u
XC3 top bottom cap_cmim w=5u l=5u
XC4 top bottom cap_cmim w=5u l=5u
.ends
