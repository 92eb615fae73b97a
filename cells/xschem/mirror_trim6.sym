v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* mirror_trim6.sym    PMOS mirror with 6-bit trim
* ============================================================================
}
G {}
K {type=primitive
format="@name @pinlist mirror_trim6"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=b4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=b5 dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {iref} -75 -67.5 0 0 0.2 0.2 {}
T {out} 75 -67.5 0 1 0.2 0.2 {}
T {b0} -75 -27.5 0 0 0.2 0.2 {}
T {b1} -75 -7.5 0 0 0.2 0.2 {}
T {b2} -75 12.5 0 0 0.2 0.2 {}
T {b3} -75 32.5 0 0 0.2 0.2 {}
T {b4} -75 52.5 0 0 0.2 0.2 {}
T {b5} -75 72.5 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
