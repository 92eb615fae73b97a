v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* cmim_pair.sym    Two interleaved cap_cmim capacitors
* ============================================================================
}
G {}
K {type=primitive
format="@name @pinlist cmim_pair"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=top_a dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=bottom_a dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=top_b dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=bottom_b dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
T {top_a} -75 -25 0 0 0.2 0.2 {}
T {bottom_a} 75 -25 0 1 0.2 0.2 {}
T {top_b} -75 15 0 0 0.2 0.2 {}
T {bottom_b} 75 15 0 1 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
