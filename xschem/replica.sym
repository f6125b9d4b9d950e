v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {----------------------------------------
replica.sym  VLOC replica tripler
----------------------------------------} -130 -110 0 0 0.2 0.2 {}
L 4 -100 -10 100 -10 {}
L 4 -100 160 100 160 {}
L 4 -100 -10 -100 160 {}
L 4 100 -10 100 160 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VCELL dir=inout}
T {VCELL} -95 4 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VLOC dir=inout}
T {VLOC} 95 4 0 1 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSTOR dir=inout}
T {VSTOR} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VSS dir=inout}
T {VSS} -95 44 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=P1 dir=in}
T {P1} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=P2 dir=in}
T {P2} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=P3 dir=in}
T {P3} -95 124 0 0 0.2 0.2 {}
