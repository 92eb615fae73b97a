* cmim_pair    two interleaved cap_cmim capacitors, schematic written apart from the layout
* A and B hold 8 units of 6.2 x 6.2 um each, in ABAB over BABA. The dummy ring has both
* plates on vss, so LVS drops it as shorted.

.subckt cmim_pair top_a bottom_a top_b bottom_b vss
XCA1 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA2 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA3 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA4 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA5 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA6 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA7 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCA8 top_a bottom_a cap_cmim w=6.2u l=6.2u
XCB1 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB2 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB3 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB4 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB5 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB6 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB7 top_b bottom_b cap_cmim w=6.2u l=6.2u
XCB8 top_b bottom_b cap_cmim w=6.2u l=6.2u
.ends
