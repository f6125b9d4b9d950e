v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
startup.sch  light detect, enables, reset and VLOC backup
--------------------------------------------------------} -600 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=VPILOT}
C {devices/iopin.sym} -560 -260 0 0 {name=p2 lab=VLOC}
C {devices/iopin.sym} -560 -220 0 0 {name=p3 lab=VSTOR}
C {devices/iopin.sym} -560 -180 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -560 -100 0 0 {name=p6 lab=OK}
C {devices/ipin.sym} -560 -60 0 0 {name=p7 lab=CE}
C {devices/ipin.sym} -560 -20 0 0 {name=p8 lab=CL}
C {devices/opin.sym} -560 20 0 0 {name=p9 lab=RSTN}
C {devices/opin.sym} -560 60 0 0 {name=p10 lab=RUN}
C {devices/opin.sym} -560 100 0 0 {name=p11 lab=ENB}
C {devices/opin.sym} -560 140 0 0 {name=p12 lab=ENC}
T {light detect} 0 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSTOR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=darkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VPILOT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSTOR}
T {weak, long L moves the trip down} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=MLN
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=darkb}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=VPILOT}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {gate only, pilot sees no DC load} 380 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MILAP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=VSTOR}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=light}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=darkb}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=VSTOR}
T {min size} 720 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MILAN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=light}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=darkb}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MILBP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=VSTOR}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=dark}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=light}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=VSTOR}
T {min size} 1400 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MILBN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=dark}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=light}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {enable chain} 0 410 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MNENBP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=VSTOR}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 lab=nenb_p1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=dark}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=VSTOR}
T {p stack widened} 40 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=MNENBP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 470 0 1 {name=l29 lab=nenb_p1}
C {devices/lab_pin.sym} 360 530 0 1 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 320 500 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} 360 500 0 1 {name=l32 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MNENBN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 470 0 1 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 700 530 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 660 500 0 0 {name=l35 lab=dark}
C {devices/lab_pin.sym} 700 500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 500 0 0 {name=MNENBN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l37 lab=ENB}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l39 lab=PD}
C {devices/lab_pin.sym} 1040 500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 500 0 0 {name=MIENBP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l41 lab=VSTOR}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l42 lab=enbb}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l43 lab=ENB}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l44 lab=VSTOR}
T {min size} 1400 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MIENBN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l45 lab=enbb}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l47 lab=ENB}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIPDP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=VSTOR}
C {devices/lab_pin.sym} 20 730 0 1 {name=l50 lab=pdb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l51 lab=PD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 lab=VSTOR}
T {min size} 40 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=MIPDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 670 0 1 {name=l53 lab=pdb}
C {devices/lab_pin.sym} 360 730 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 320 700 0 0 {name=l55 lab=PD}
C {devices/lab_pin.sym} 360 700 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 700 0 0 {name=MNENCP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 670 0 1 {name=l57 lab=VSTOR}
C {devices/lab_pin.sym} 700 730 0 1 {name=l58 lab=encb}
C {devices/lab_pin.sym} 660 700 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 700 700 0 1 {name=l60 lab=VSTOR}
T {min size, n stack} 720 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 700 0 0 {name=MNENCP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l61 lab=VSTOR}
C {devices/lab_pin.sym} 1040 730 0 1 {name=l62 lab=encb}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l63 lab=CE}
C {devices/lab_pin.sym} 1040 700 0 1 {name=l64 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=MNENCN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l65 lab=encb}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l66 lab=nenc_n1}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l67 lab=ENB}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MNENCN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l69 lab=nenc_n1}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l71 lab=CE}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MIENCP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=VSTOR}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=ENC}
C {devices/lab_pin.sym} -20 900 0 0 {name=l75 lab=encb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=VSTOR}
T {min size} 40 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 900 0 0 {name=MIENCN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 870 0 1 {name=l77 lab=ENC}
C {devices/lab_pin.sym} 360 930 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l79 lab=encb}
C {devices/lab_pin.sym} 360 900 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 900 0 0 {name=MNRSTP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 870 0 1 {name=l81 lab=VSTOR}
C {devices/lab_pin.sym} 700 930 0 1 {name=l82 lab=rstb}
C {devices/lab_pin.sym} 660 900 0 0 {name=l83 lab=ENC}
C {devices/lab_pin.sym} 700 900 0 1 {name=l84 lab=VSTOR}
T {min size, n stack} 720 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MNRSTP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l85 lab=VSTOR}
C {devices/lab_pin.sym} 1040 930 0 1 {name=l86 lab=rstb}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l87 lab=OK}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l88 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 1360 900 0 0 {name=MNRSTN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l89 lab=rstb}
C {devices/lab_pin.sym} 1380 930 0 1 {name=l90 lab=nrst_n1}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l91 lab=ENC}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MNRSTN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l93 lab=nrst_n1}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l95 lab=OK}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MIRSTP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 lab=VSTOR}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l98 lab=RSTN}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l99 lab=rstb}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l100 lab=VSTOR}
T {min size} 40 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1100 0 0 {name=MIRSTN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l101 lab=RSTN}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l103 lab=rstb}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1100 0 0 {name=MNRUNP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l105 lab=VSTOR}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l106 lab=runb}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l107 lab=RSTN}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l108 lab=VSTOR}
T {min size, n stack} 720 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1100 0 0 {name=MNRUNP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l109 lab=VSTOR}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l110 lab=runb}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l111 lab=CL}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l112 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1100 0 0 {name=MNRUNN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l113 lab=runb}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l114 lab=nrun_n1}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l115 lab=RSTN}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MNRUNN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l117 lab=nrun_n1}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l119 lab=CL}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MIRUNP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 lab=VSTOR}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l122 lab=RUN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l123 lab=runb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSTOR}
T {min size} 40 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1300 0 0 {name=MIRUNN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l125 lab=RUN}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l127 lab=runb}
C {devices/lab_pin.sym} 360 1300 0 1 {name=l128 lab=VSS}
T {VLOC below VSTOR detect} 0 1510 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MNCMPP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=VSTOR}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l130 lab=ncmp_p1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l131 lab=enbb}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSTOR}
T {p stack widened} 40 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1600 0 0 {name=MNCMPP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1570 0 1 {name=l133 lab=ncmp_p1}
C {devices/lab_pin.sym} 360 1630 0 1 {name=l134 lab=encmp}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l135 lab=RUN}
C {devices/lab_pin.sym} 360 1600 0 1 {name=l136 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 680 1600 0 0 {name=MNCMPN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l137 lab=encmp}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l139 lab=enbb}
C {devices/lab_pin.sym} 700 1600 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1600 0 0 {name=MNCMPN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l141 lab=encmp}
C {devices/lab_pin.sym} 1040 1630 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l143 lab=RUN}
C {devices/lab_pin.sym} 1040 1600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1600 0 0 {name=MNPDNP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l145 lab=VSTOR}
C {devices/lab_pin.sym} 1380 1630 0 1 {name=l146 lab=npdn_p1}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l147 lab=encmp}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l148 lab=VSTOR}
T {p stack widened} 1400 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=MNPDNP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l149 lab=npdn_p1}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l150 lab=cmpoff}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l151 lab=RUN}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l152 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNPDNN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l153 lab=cmpoff}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l155 lab=encmp}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 1800 0 0 {name=MNPDNN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l157 lab=cmpoff}
C {devices/lab_pin.sym} 360 1830 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l159 lab=RUN}
C {devices/lab_pin.sym} 360 1800 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1800 0 0 {name=MCB
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l161 lab=VSTOR}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l162 lab=vg}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l163 lab=vg}
C {devices/lab_pin.sym} 700 1800 0 1 {name=l164 lab=VSTOR}
T {common-gate reference} 720 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1800 0 0 {name=MCA
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=l165 lab=VLOC}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l166 lab=above}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l167 lab=vg}
C {devices/lab_pin.sym} 1040 1800 0 1 {name=l168 lab=VLOC}
T {matched to MCB} 1060 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=MCSB
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l169 lab=vg}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l171 lab=encmp}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l172 lab=VSS}
T {about 0.1 uA sink} 1400 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=MCSA
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l173 lab=above}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l175 lab=encmp}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l176 lab=VSS}
T {equal sink} 1740 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MCOFF
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l177 lab=above}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l179 lab=cmpoff}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l180 lab=VSS}
T {parks the output low} 40 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2000 0 0 {name=MILOWP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1970 0 1 {name=l181 lab=VSTOR}
C {devices/lab_pin.sym} 360 2030 0 1 {name=l182 lab=lower}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l183 lab=above}
C {devices/lab_pin.sym} 360 2000 0 1 {name=l184 lab=VSTOR}
T {min size} 380 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2000 0 0 {name=MILOWN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l185 lab=lower}
C {devices/lab_pin.sym} 700 2030 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l187 lab=above}
C {devices/lab_pin.sym} 700 2000 0 1 {name=l188 lab=VSS}
T {backup enable} 0 2210 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MNBXP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l189 lab=VSTOR}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l190 lab=bkx}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l191 lab=runb}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l192 lab=VSTOR}
T {min size, n stack} 40 2335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2300 0 0 {name=MNBXP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 2270 0 1 {name=l193 lab=VSTOR}
C {devices/lab_pin.sym} 360 2330 0 1 {name=l194 lab=bkx}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l195 lab=lower}
C {devices/lab_pin.sym} 360 2300 0 1 {name=l196 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 680 2300 0 0 {name=MNBXN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2270 0 1 {name=l197 lab=bkx}
C {devices/lab_pin.sym} 700 2330 0 1 {name=l198 lab=nbx_n1}
C {devices/lab_pin.sym} 660 2300 0 0 {name=l199 lab=runb}
C {devices/lab_pin.sym} 700 2300 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2300 0 0 {name=MNBXN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 2270 0 1 {name=l201 lab=nbx_n1}
C {devices/lab_pin.sym} 1040 2330 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1000 2300 0 0 {name=l203 lab=lower}
C {devices/lab_pin.sym} 1040 2300 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2300 0 0 {name=MNBZP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2270 0 1 {name=l205 lab=VSTOR}
C {devices/lab_pin.sym} 1380 2330 0 1 {name=l206 lab=bkz}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l207 lab=pdb}
C {devices/lab_pin.sym} 1380 2300 0 1 {name=l208 lab=VSTOR}
T {min size, n stack} 1400 2335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2300 0 0 {name=MNBZP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2270 0 1 {name=l209 lab=VSTOR}
C {devices/lab_pin.sym} 1720 2330 0 1 {name=l210 lab=bkz}
C {devices/lab_pin.sym} 1680 2300 0 0 {name=l211 lab=bkx}
C {devices/lab_pin.sym} 1720 2300 0 1 {name=l212 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MNBZN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l213 lab=bkz}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l214 lab=nbz_n1}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l215 lab=pdb}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 2500 0 0 {name=MNBZN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 2470 0 1 {name=l217 lab=nbz_n1}
C {devices/lab_pin.sym} 360 2530 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l219 lab=bkx}
C {devices/lab_pin.sym} 360 2500 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 2500 0 0 {name=MNBKP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2470 0 1 {name=l221 lab=VSTOR}
C {devices/lab_pin.sym} 700 2530 0 1 {name=l222 lab=bkonb}
C {devices/lab_pin.sym} 660 2500 0 0 {name=l223 lab=light}
C {devices/lab_pin.sym} 700 2500 0 1 {name=l224 lab=VSTOR}
T {min size, n stack} 720 2535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2500 0 0 {name=MNBKP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 2470 0 1 {name=l225 lab=VSTOR}
C {devices/lab_pin.sym} 1040 2530 0 1 {name=l226 lab=bkonb}
C {devices/lab_pin.sym} 1000 2500 0 0 {name=l227 lab=bkz}
C {devices/lab_pin.sym} 1040 2500 0 1 {name=l228 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2500 0 0 {name=MNBKN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2470 0 1 {name=l229 lab=bkonb}
C {devices/lab_pin.sym} 1380 2530 0 1 {name=l230 lab=nbk_n1}
C {devices/lab_pin.sym} 1340 2500 0 0 {name=l231 lab=light}
C {devices/lab_pin.sym} 1380 2500 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2500 0 0 {name=MNBKN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2470 0 1 {name=l233 lab=nbk_n1}
C {devices/lab_pin.sym} 1720 2530 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l235 lab=bkz}
C {devices/lab_pin.sym} 1720 2500 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MIBKP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l237 lab=VSTOR}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l238 lab=bkon}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l239 lab=bkonb}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l240 lab=VSTOR}
T {min size} 40 2735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2700 0 0 {name=MIBKN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 2670 0 1 {name=l241 lab=bkon}
C {devices/lab_pin.sym} 360 2730 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l243 lab=bkonb}
C {devices/lab_pin.sym} 360 2700 0 1 {name=l244 lab=VSS}
T {well switch and level shifter} 0 2910 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MWA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l245 lab=VSTOR}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l246 lab=vmax}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l247 lab=VLOC}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l248 lab=vmax}
T {well to VSTOR when VLOC is low} 40 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3000 0 0 {name=MWB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 2970 0 1 {name=l249 lab=VLOC}
C {devices/lab_pin.sym} 360 3030 0 1 {name=l250 lab=vmax}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l251 lab=VSTOR}
C {devices/lab_pin.sym} 360 3000 0 1 {name=l252 lab=vmax}
T {well to VLOC when VLOC is high} 380 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 3000 0 0 {name=MLSA
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2970 0 1 {name=l253 lab=vmax}
C {devices/lab_pin.sym} 700 3030 0 1 {name=l254 lab=bkg}
C {devices/lab_pin.sym} 660 3000 0 0 {name=l255 lab=bkgb}
C {devices/lab_pin.sym} 700 3000 0 1 {name=l256 lab=vmax}
T {weak, nfets win at 1.8 V} 720 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 3000 0 0 {name=MLSB
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 2970 0 1 {name=l257 lab=vmax}
C {devices/lab_pin.sym} 1040 3030 0 1 {name=l258 lab=bkgb}
C {devices/lab_pin.sym} 1000 3000 0 0 {name=l259 lab=bkg}
C {devices/lab_pin.sym} 1040 3000 0 1 {name=l260 lab=vmax}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 3000 0 0 {name=MLSC
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2970 0 1 {name=l261 lab=bkg}
C {devices/lab_pin.sym} 1380 3030 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 1340 3000 0 0 {name=l263 lab=bkon}
C {devices/lab_pin.sym} 1380 3000 0 1 {name=l264 lab=VSS}
T {wide, gate only at VSTOR} 1400 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 3000 0 0 {name=MLSD
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2970 0 1 {name=l265 lab=bkgb}
C {devices/lab_pin.sym} 1720 3030 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1680 3000 0 0 {name=l267 lab=bkonb}
C {devices/lab_pin.sym} 1720 3000 0 1 {name=l268 lab=VSS}
T {backup switch} 0 3410 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MBK
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l269 lab=VSTOR}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l270 lab=VLOC}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l271 lab=bkg}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l272 lab=vmax}
T {charges 100 pF in about 1 us} 40 3535 0 0 0.2 0.2 {}
T {wire loads} 0 3710 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 3800 0 0 {name=CW1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 3770 0 1 {name=l273 lab=above}
C {devices/lab_pin.sym} 0 3830 0 1 {name=l274 lab=VSS}
T {wire} 30 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 3800 0 0 {name=CW2 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 3770 0 1 {name=l275 lab=bkg}
C {devices/lab_pin.sym} 340 3830 0 1 {name=l276 lab=VSS}
T {wire} 370 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 3800 0 0 {name=CW3 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 3770 0 1 {name=l277 lab=bkgb}
C {devices/lab_pin.sym} 680 3830 0 1 {name=l278 lab=VSS}
T {wire} 710 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 3800 0 0 {name=CW4 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 3770 0 1 {name=l279 lab=bkon}
C {devices/lab_pin.sym} 1020 3830 0 1 {name=l280 lab=VSS}
T {wire} 1050 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 3800 0 0 {name=CW5 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 3770 0 1 {name=l281 lab=bkonb}
C {devices/lab_pin.sym} 1360 3830 0 1 {name=l282 lab=VSS}
T {wire} 1390 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 3800 0 0 {name=CW6 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 3770 0 1 {name=l283 lab=bkx}
C {devices/lab_pin.sym} 1700 3830 0 1 {name=l284 lab=VSS}
T {wire} 1730 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4000 0 0 {name=CW7 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l285 lab=bkz}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l286 lab=VSS}
T {wire} 30 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 4000 0 0 {name=CW8 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 3970 0 1 {name=l287 lab=cmpoff}
C {devices/lab_pin.sym} 340 4030 0 1 {name=l288 lab=VSS}
T {wire} 370 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 4000 0 0 {name=CW9 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 3970 0 1 {name=l289 lab=dark}
C {devices/lab_pin.sym} 680 4030 0 1 {name=l290 lab=VSS}
T {wire} 710 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 4000 0 0 {name=CW10 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 3970 0 1 {name=l291 lab=darkb}
C {devices/lab_pin.sym} 1020 4030 0 1 {name=l292 lab=VSS}
T {wire} 1050 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 4000 0 0 {name=CW11 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 3970 0 1 {name=l293 lab=enbb}
C {devices/lab_pin.sym} 1360 4030 0 1 {name=l294 lab=VSS}
T {wire} 1390 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 4000 0 0 {name=CW12 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 3970 0 1 {name=l295 lab=encb}
C {devices/lab_pin.sym} 1700 4030 0 1 {name=l296 lab=VSS}
T {wire} 1730 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4200 0 0 {name=CW13 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 4170 0 1 {name=l297 lab=encmp}
C {devices/lab_pin.sym} 0 4230 0 1 {name=l298 lab=VSS}
T {wire} 30 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 4200 0 0 {name=CW14 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 4170 0 1 {name=l299 lab=light}
C {devices/lab_pin.sym} 340 4230 0 1 {name=l300 lab=VSS}
T {wire} 370 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 4200 0 0 {name=CW15 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 4170 0 1 {name=l301 lab=lower}
C {devices/lab_pin.sym} 680 4230 0 1 {name=l302 lab=VSS}
T {wire} 710 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 4200 0 0 {name=CW16 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 4170 0 1 {name=l303 lab=pdb}
C {devices/lab_pin.sym} 1020 4230 0 1 {name=l304 lab=VSS}
T {wire} 1050 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 4200 0 0 {name=CW17 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 4170 0 1 {name=l305 lab=rstb}
C {devices/lab_pin.sym} 1360 4230 0 1 {name=l306 lab=VSS}
T {wire} 1390 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 4200 0 0 {name=CW18 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 4170 0 1 {name=l307 lab=runb}
C {devices/lab_pin.sym} 1700 4230 0 1 {name=l308 lab=VSS}
T {wire} 1730 4190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4400 0 0 {name=CW19 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 4370 0 1 {name=l309 lab=vg}
C {devices/lab_pin.sym} 0 4430 0 1 {name=l310 lab=VSS}
T {wire} 30 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 4400 0 0 {name=CW20 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 4370 0 1 {name=l311 lab=vmax}
C {devices/lab_pin.sym} 340 4430 0 1 {name=l312 lab=VSS}
T {wire} 370 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 4400 0 0 {name=CWO1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 4370 0 1 {name=l313 lab=ENB}
C {devices/lab_pin.sym} 680 4430 0 1 {name=l314 lab=VSS}
T {wire} 710 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 4400 0 0 {name=CWO2 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 4370 0 1 {name=l315 lab=ENC}
C {devices/lab_pin.sym} 1020 4430 0 1 {name=l316 lab=VSS}
T {wire} 1050 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 4400 0 0 {name=CWO3 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 4370 0 1 {name=l317 lab=RSTN}
C {devices/lab_pin.sym} 1360 4430 0 1 {name=l318 lab=VSS}
T {wire} 1390 4390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 4400 0 0 {name=CWO4 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 4370 0 1 {name=l319 lab=RUN}
C {devices/lab_pin.sym} 1700 4430 0 1 {name=l320 lab=VSS}
T {wire} 1730 4390 0 0 0.2 0.2 {}
