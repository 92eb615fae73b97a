v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* mirror_cascode.sym    Cascoded NMOS mirror 1:4
* ============================================================================
}
G {}
K {type=primitive
format="@name @pinlist mirror_cascode"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 20 -80 20 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vcas dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {iref} -75 -47.5 0 0 0.2 0.2 {}
T {out} 75 -47.5 0 1 0.2 0.2 {}
T {vcas} -75 12.5 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
