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
startup.sym  start-up, enables and VLOC backup
----------------------------------------} -130 -170 0 0 0.2 0.2 {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VPILOT dir=in}
L 4 -120 -60 -100 -60 {}
T {VPILOT} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VLOC dir=inout}
L 4 120 -60 100 -60 {}
T {VLOC} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VSTOR dir=inout}
L 4 120 -40 100 -40 {}
T {VSTOR} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VSS dir=inout}
L 4 120 -20 100 -20 {}
T {VSS} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PD dir=in}
L 4 -120 -40 -100 -40 {}
T {PD} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OK dir=in}
L 4 -120 -20 -100 -20 {}
T {OK} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VR dir=in}
L 4 -120 0 -100 0 {}
T {VR} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CL dir=in}
L 4 -120 20 -100 20 {}
T {CL} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=RSTN dir=out}
L 4 120 0 100 0 {}
T {RSTN} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=RUN dir=out}
L 4 120 20 100 20 {}
T {RUN} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ENB dir=out}
L 4 120 40 100 40 {}
T {ENB} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ENC dir=out}
L 4 120 60 100 60 {}
T {ENC} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VE dir=in}
L 4 -120 40 -100 40 {}
T {VE} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IBE dir=inout}
L 4 -120 60 -100 60 {}
T {IBE} -95 54 0 0 0.2 0.2 {}
