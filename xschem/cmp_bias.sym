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
cmp_bias.sym  full-current and trickle references, ready flag
----------------------------------------} -130 -220 0 0 0.2 0.2 {}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} -40 135 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=EN dir=in}
L 4 -120 -110 -100 -110 {}
T {EN} -95 -116 0 0 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=OK dir=out}
L 4 120 -110 100 -110 {}
T {OK} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=VSTOR dir=inout}
L 4 120 -90 100 -90 {}
T {VSTOR} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VSS dir=inout}
L 4 120 -70 100 -70 {}
T {VSS} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=IB1 dir=inout}
L 4 120 -50 100 -50 {}
T {IB1} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=IB2 dir=inout}
L 4 120 -30 100 -30 {}
T {IB2} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=IB3 dir=inout}
L 4 120 -10 100 -10 {}
T {IB3} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=IB4 dir=inout}
L 4 120 10 100 10 {}
T {IB4} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=IB5 dir=inout}
L 4 120 30 100 30 {}
T {IB5} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ID1 dir=inout}
L 4 120 50 100 50 {}
T {ID1} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=ID2 dir=inout}
L 4 120 70 100 70 {}
T {ID2} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ID3 dir=inout}
L 4 120 90 100 90 {}
T {ID3} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=ID4 dir=inout}
L 4 120 110 100 110 {}
T {ID4} 95 104 0 1 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ENC dir=in}
L 4 -120 -90 -100 -90 {}
T {ENC} -95 -96 0 0 0.2 0.2 {}
