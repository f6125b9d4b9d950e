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
controller.sym  four-latch phase controller
----------------------------------------} -130 -190 0 0 0.2 0.2 {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RSTN dir=in}
L 4 -120 -80 -100 -80 {}
T {RSTN} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RUN dir=in}
L 4 -120 -60 -100 -60 {}
T {RUN} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CM dir=in}
L 4 -120 -40 -100 -40 {}
T {CM} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CA dir=in}
L 4 -120 -20 -100 -20 {}
T {CA} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CB dir=in}
L 4 -120 0 -100 0 {}
T {CB} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=ID1 dir=inout}
L 4 120 -80 100 -80 {}
T {ID1} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ID2 dir=inout}
L 4 120 -60 100 -60 {}
T {ID2} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ID3 dir=inout}
L 4 120 -40 100 -40 {}
T {ID3} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ID4 dir=inout}
L 4 120 -20 100 -20 {}
T {ID4} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VSTOR dir=inout}
L 4 120 0 100 0 {}
T {VSTOR} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
L 4 120 20 100 20 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=P1 dir=out}
L 4 120 40 100 40 {}
T {P1} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=P2 dir=out}
L 4 120 60 100 60 {}
T {P2} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=P3 dir=out}
L 4 120 80 100 80 {}
T {P3} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=DIM dir=in}
L 4 -120 20 -100 20 {}
T {DIM} -95 14 0 0 0.2 0.2 {}
