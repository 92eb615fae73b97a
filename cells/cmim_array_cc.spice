* cmim_array_cc    cap_cmim array near the OTA's Cc, schematic written apart from the layout
* 16 active units of 6 x 6 um in parallel. The dummy ring has both plates on vss,
* so LVS drops it as shorted.

.subckt cmim_array_cc top bottom vss
XC1 top bottom cap_cmim w=6u l=6u
XC2 top bottom cap_cmim w=6u l=6u
XC3 top bottom cap_cmim w=6u l=6u
XC4 top bottom cap_cmim w=6u l=6u
XC5 top bottom cap_cmim w=6u l=6u
XC6 top bottom cap_cmim w=6u l=6u
XC7 top bottom cap_cmim w=6u l=6u
XC8 top bottom cap_cmim w=6u l=6u
XC9 top bottom cap_cmim w=6u l=6u
XC10 top bottom cap_cmim w=6u l=6u
XC11 top bottom cap_cmim w=6u l=6u
XC12 top bottom cap_cmim w=6u l=6u
XC13 top bottom cap_cmim w=6u l=6u
XC14 top bottom cap_cmim w=6u l=6u
XC15 top bottom cap_cmim w=6u l=6u
XC16 top bottom cap_cmim w=6u l=6u
.ends
