v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* nand2.sym    CMOS NAND2
* ============================================================================
}
G {}
K {type=primitive
format="@name @pinlist nand2"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {a} -55 -27.5 0 0 0.2 0.2 {}
T {b} -55 12.5 0 0 0.2 0.2 {}
T {y} 55 -7.5 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
