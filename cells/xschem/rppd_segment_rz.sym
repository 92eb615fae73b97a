v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* rppd_segment_rz.sym    rppd segment near the OTA's Rz
* ============================================================================
}
G {}
K {type=primitive
format="@name @pinlist rppd_segment_rz"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
T {a} -75 -5 0 0 0.2 0.2 {}
T {b} 75 -5 0 1 0.2 0.2 {}
T {vss} 5 20 0 0 0.2 0.2 {}
