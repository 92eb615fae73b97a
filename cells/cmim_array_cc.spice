* cmim_array_cc    cap_cmim array like the OTA's Cc, schematic written apart from the layout
* 16 active units of 5.5 x 5.5 um in parallel, as the OTA's Cc. The dummy ring has both
* plates on vss, so LVS drops it as shorted.

.subckt cmim_array_cc top bottom vss
XC1 top bottom cap_cmim w=5.5u l=5.5u
XC2 top bottom cap_cmim w=5.5u l=5.5u
XC3 top bottom cap_cmim w=5.5u l=5.5u
XC4 top bottom cap_cmim w=5.5u l=5.5u
XC5 top bottom cap_cmim w=5.5u l=5.5u
XC6 top bottom cap_cmim w=5.5u l=5.5u
XC7 top bottom cap_cmim w=5.5u l=5.5u
XC8 top bottom cap_cmim w=5.5u l=5.5u
XC9 top bottom cap_cmim w=5.5u l=5.5u
XC10 top bottom cap_cmim w=5.5u l=5.5u
XC11 top bottom cap_cmim w=5.5u l=5.5u
XC12 top bottom cap_cmim w=5.5u l=5.5u
XC13 top bottom cap_cmim w=5.5u l=5.5u
XC14 top bottom cap_cmim w=5.5u l=5.5u
XC15 top bottom cap_cmim w=5.5u l=5.5u
XC16 top bottom cap_cmim w=5.5u l=5.5u
.ends
