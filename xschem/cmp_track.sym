v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
cmp_track.sym  tracking comparator and headroom flag
----------------------------------------} -130 -140 0 0 0.2 0.2 {}
P 4 5 -100 -50 100 -50 100 70 -100 70 -100 -50 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=INP dir=in}
L 4 -120 -30 -100 -30 {}
T {INP} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INN dir=in}
L 4 -120 -10 -100 -10 {}
T {INN} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT dir=out}
L 4 120 -30 100 -30 {}
T {OUT} 95 -36 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=EN dir=in}
L 4 -120 10 -100 10 {}
T {EN} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSTOR dir=inout}
L 4 120 -10 100 -10 {}
T {VSTOR} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VSS dir=inout}
L 4 120 10 100 10 {}
T {VSS} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=IB dir=inout}
L 4 120 30 100 30 {}
T {IB} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=DIM dir=out}
L 4 120 50 100 50 {}
T {DIM} 95 44 0 1 0.2 0.2 {}
