* ============================================================================
* nodeset.inc    Start of every OTA bench's operating point
* ============================================================================
* The tt operating point of the schematic at 1.2 V, code 4/4 (ngspice op of
* tb_offset's deck). On the extracted netlist the op fails its first 100
* Newton steps from zero and falls to gmin stepping (about 700 iterations);
* from these values it converges in about 150.
.nodeset v(out)=0.6 v(ibias)=0.4
.nodeset v(x1.tail)=0.3 v(x1.n1)=0.45 v(x1.n2)=0.45 v(x1.x)=0.72 v(x1.y)=0.71 v(x1.nc)=0.71
.nodeset v(x1.vcn)=0.79 v(x1.vbp)=0.69 v(x1.vcas7)=0.67
