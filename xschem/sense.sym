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
sense.sym  resistive dividers and cell-voltage filter
----------------------------------------} -130 -190 0 0 0.2 0.2 {}
P 4 5 -100 -100 100 -100 100 120 -100 120 -100 -100 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VCELL dir=in}
L 4 -120 -80 -100 -80 {}
T {VCELL} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VPILOT dir=in}
L 4 -120 -60 -100 -60 {}
T {VPILOT} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VSTOR dir=inout}
L 4 120 -80 100 -80 {}
T {VSTOR} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VLOC dir=in}
L 4 -120 -40 -100 -40 {}
T {VLOC} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TA dir=in}
L 4 -120 -20 -100 -20 {}
T {TA} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=BA dir=in}
L 4 -120 0 -100 0 {}
T {BA} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TB dir=in}
L 4 -120 20 -100 20 {}
T {TB} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=BB dir=in}
L 4 -120 40 -100 40 {}
T {BB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
L 4 -120 60 -100 60 {}
T {EN} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VS dir=out}
L 4 120 -60 100 -60 {}
T {VS} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VR dir=out}
L 4 120 -40 100 -40 {}
T {VR} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VTA dir=out}
L 4 120 -20 100 -20 {}
T {VTA} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBA dir=out}
L 4 120 0 100 0 {}
T {VBA} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VTB dir=out}
L 4 120 20 100 20 {}
T {VTB} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VBB dir=out}
L 4 120 40 100 40 {}
T {VBB} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VE dir=out}
L 4 120 60 100 60 {}
T {VE} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VL dir=out}
L 4 120 80 100 80 {}
T {VL} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 4 120 100 100 100 {}
T {VSS} 95 94 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ENC dir=in}
L 4 -120 80 -100 80 {}
T {ENC} -95 74 0 0 0.2 0.2 {}
