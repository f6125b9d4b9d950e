v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
startup.sch  start-up and power-down block
----------------------------------------------------------------} -600 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=VPILOT}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=OK}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=CE}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=CL}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=VLOC}
C {devices/iopin.sym} -560 -60 0 0 {name=p7 lab=VSTOR}
C {devices/iopin.sym} -560 -20 0 0 {name=p8 lab=VSS}
C {devices/opin.sym} -560 20 0 0 {name=p9 lab=RSTN}
C {devices/opin.sym} -560 60 0 0 {name=p10 lab=RUN}
C {devices/opin.sym} -560 100 0 0 {name=p11 lab=ENB}
C {devices/opin.sym} -560 140 0 0 {name=p12 lab=ENC}
T {light detect} 0 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MLP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 lab=VSTOR}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 lab=darkb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l15 lab=VPILOT}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 lab=VSTOR}
T {long and weak, sets the light threshold} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 120 0 0 {name=MLN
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
C {devices/lab_pin.sym} 360 90 0 1 {name=l17 lab=darkb}
C {devices/lab_pin.sym} 360 150 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 lab=VPILOT}
C {devices/lab_pin.sym} 360 120 0 1 {name=l20 lab=VSS}
T {wide, gate only, the pilot sees no DC load} 380 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 120 0 0 {name=MILAP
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
C {devices/lab_pin.sym} 700 90 0 1 {name=l21 lab=VSTOR}
C {devices/lab_pin.sym} 700 150 0 1 {name=l22 lab=light}
C {devices/lab_pin.sym} 660 120 0 0 {name=l23 lab=darkb}
C {devices/lab_pin.sym} 700 120 0 1 {name=l24 lab=VSTOR}
T {min standard, low leakage} 720 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 120 0 0 {name=MILAN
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
C {devices/lab_pin.sym} 1040 90 0 1 {name=l25 lab=light}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l27 lab=darkb}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l28 lab=VSS}
T {min standard, low leakage} 1060 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 120 0 0 {name=MILBP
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
C {devices/lab_pin.sym} 1380 90 0 1 {name=l29 lab=VSTOR}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l30 lab=dark}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l31 lab=light}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l32 lab=VSTOR}
T {logic} 1400 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MILBN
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
C {devices/lab_pin.sym} 1720 90 0 1 {name=l33 lab=dark}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l35 lab=light}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l36 lab=VSS}
T {logic} 1740 155 0 0 0.2 0.2 {}
T {enables} 0 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MNENBP1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 lab=VSTOR}
C {devices/lab_pin.sym} 20 330 0 1 {name=l38 lab=mnenb_p1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l39 lab=dark}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 lab=VSTOR}
T {stack widened} 40 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=MNENBP2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 360 270 0 1 {name=l41 lab=mnenb_p1}
C {devices/lab_pin.sym} 360 330 0 1 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l43 lab=PD}
C {devices/lab_pin.sym} 360 300 0 1 {name=l44 lab=VSTOR}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MNENBN1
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
C {devices/lab_pin.sym} 700 270 0 1 {name=l45 lab=ENB}
C {devices/lab_pin.sym} 700 330 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 660 300 0 0 {name=l47 lab=dark}
C {devices/lab_pin.sym} 700 300 0 1 {name=l48 lab=VSS}
T {bias and CE in Dim} 720 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MNENBN2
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
C {devices/lab_pin.sym} 1040 270 0 1 {name=l49 lab=ENB}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l51 lab=PD}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MNENCN1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1380 270 0 1 {name=l53 lab=mnenc_n1}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l55 lab=CE}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l56 lab=VSS}
T {stack widened} 1400 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNENCN2
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l57 lab=encb}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l58 lab=mnenc_n1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 300 0 0 {name=MNENCP1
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
C {devices/lab_pin.sym} 2060 270 0 1 {name=l61 lab=VSTOR}
C {devices/lab_pin.sym} 2060 330 0 1 {name=l62 lab=encb}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l64 lab=VSTOR}
T {logic} 2080 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 300 0 0 {name=MNENCP2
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
C {devices/lab_pin.sym} 2400 270 0 1 {name=l65 lab=VSTOR}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l66 lab=encb}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l67 lab=CE}
C {devices/lab_pin.sym} 2400 300 0 1 {name=l68 lab=VSTOR}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MIENCP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l69 lab=VSTOR}
C {devices/lab_pin.sym} 20 450 0 1 {name=l70 lab=ENC}
C {devices/lab_pin.sym} -20 420 0 0 {name=l71 lab=encb}
C {devices/lab_pin.sym} 20 420 0 1 {name=l72 lab=VSTOR}
T {drives four comparators} 40 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 420 0 0 {name=MIENCN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 390 0 1 {name=l73 lab=ENC}
C {devices/lab_pin.sym} 360 450 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 320 420 0 0 {name=l75 lab=encb}
C {devices/lab_pin.sym} 360 420 0 1 {name=l76 lab=VSS}
T {drives four comparators} 380 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 420 0 0 {name=MNRSTN1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 700 390 0 1 {name=l77 lab=mnrst_n1}
C {devices/lab_pin.sym} 700 450 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 660 420 0 0 {name=l79 lab=OK}
C {devices/lab_pin.sym} 700 420 0 1 {name=l80 lab=VSS}
T {stack widened} 720 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 420 0 0 {name=MNRSTN2
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1040 390 0 1 {name=l81 lab=rstb}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l82 lab=mnrst_n1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l83 lab=ENC}
C {devices/lab_pin.sym} 1040 420 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 420 0 0 {name=MNRSTP1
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
C {devices/lab_pin.sym} 1380 390 0 1 {name=l85 lab=VSTOR}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l86 lab=rstb}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l87 lab=ENC}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l88 lab=VSTOR}
T {logic} 1400 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MNRSTP2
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
C {devices/lab_pin.sym} 1720 390 0 1 {name=l89 lab=VSTOR}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l90 lab=rstb}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l91 lab=OK}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l92 lab=VSTOR}
C {sky130_fd_pr/pfet_01v8.sym} 2040 420 0 0 {name=MIRSTP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2060 390 0 1 {name=l93 lab=VSTOR}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l94 lab=RSTN}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l95 lab=rstb}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l96 lab=VSTOR}
T {drives the controller reset} 2080 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 420 0 0 {name=MIRSTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 390 0 1 {name=l97 lab=RSTN}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2360 420 0 0 {name=l99 lab=rstb}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l100 lab=VSS}
T {drives the controller reset} 2420 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNRUNN1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 510 0 1 {name=l101 lab=mnrun_n1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -20 540 0 0 {name=l103 lab=CL}
C {devices/lab_pin.sym} 20 540 0 1 {name=l104 lab=VSS}
T {stack widened} 40 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 540 0 0 {name=MNRUNN2
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 360 510 0 1 {name=l105 lab=runb}
C {devices/lab_pin.sym} 360 570 0 1 {name=l106 lab=mnrun_n1}
C {devices/lab_pin.sym} 320 540 0 0 {name=l107 lab=RSTN}
C {devices/lab_pin.sym} 360 540 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 540 0 0 {name=MNRUNP1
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
C {devices/lab_pin.sym} 700 510 0 1 {name=l109 lab=VSTOR}
C {devices/lab_pin.sym} 700 570 0 1 {name=l110 lab=runb}
C {devices/lab_pin.sym} 660 540 0 0 {name=l111 lab=RSTN}
C {devices/lab_pin.sym} 700 540 0 1 {name=l112 lab=VSTOR}
T {logic} 720 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 540 0 0 {name=MNRUNP2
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
C {devices/lab_pin.sym} 1040 510 0 1 {name=l113 lab=VSTOR}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l114 lab=runb}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l115 lab=CL}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l116 lab=VSTOR}
C {sky130_fd_pr/pfet_01v8.sym} 1360 540 0 0 {name=MIRUNP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1380 510 0 1 {name=l117 lab=VSTOR}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l118 lab=RUN}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l119 lab=runb}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l120 lab=VSTOR}
T {drives both slices} 1400 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 540 0 0 {name=MIRUNN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l121 lab=RUN}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l123 lab=runb}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l124 lab=VSS}
T {drives both slices} 1740 575 0 0 0.2 0.2 {}
T {VLOC above VSTOR detect} 0 600 0 0 0.35 0.35 {}
T {The detect runs in every state with light, because the backup switch may be on in each of them. The reference leg sinks twice the
current of the sense leg, so above is asserted once VLOC is within about 25 mV of VSTOR and the switch never passes current from VLOC to VSTOR.} 0 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MCB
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l125 lab=VSTOR}
C {devices/lab_pin.sym} 20 750 0 1 {name=l126 lab=vg}
C {devices/lab_pin.sym} -20 720 0 0 {name=l127 lab=vg}
C {devices/lab_pin.sym} 20 720 0 1 {name=l128 lab=VSTOR}
T {common-gate reference, long L for matching} 40 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 720 0 0 {name=MCA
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
C {devices/lab_pin.sym} 360 690 0 1 {name=l129 lab=VLOC}
C {devices/lab_pin.sym} 360 750 0 1 {name=l130 lab=above}
C {devices/lab_pin.sym} 320 720 0 0 {name=l131 lab=vg}
C {devices/lab_pin.sym} 360 720 0 1 {name=l132 lab=VLOC}
T {matched to MCB, well on VLOC} 380 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 720 0 0 {name=MCSB1
L=16
W=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 690 0 1 {name=l133 lab=vg}
C {devices/lab_pin.sym} 700 750 0 1 {name=l134 lab=skb1}
C {devices/lab_pin.sym} 660 720 0 0 {name=l135 lab=light}
C {devices/lab_pin.sym} 700 720 0 1 {name=l136 lab=VSS}
T {two units, about 0.3 uA} 720 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 720 0 0 {name=MCSB2
L=16
W=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l137 lab=skb1}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l138 lab=skb2}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l139 lab=light}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 720 0 0 {name=MCSB3
L=16
W=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l141 lab=skb2}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l143 lab=light}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=MCSA1
L=16
W=0.5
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
C {devices/lab_pin.sym} 1720 690 0 1 {name=l145 lab=above}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l146 lab=ska1}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l147 lab=light}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l148 lab=VSS}
T {one unit, three in series, about 0.15 uA} 1740 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 720 0 0 {name=MCSA2
L=16
W=0.5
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
C {devices/lab_pin.sym} 2060 690 0 1 {name=l149 lab=ska1}
C {devices/lab_pin.sym} 2060 750 0 1 {name=l150 lab=ska2}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l151 lab=light}
C {devices/lab_pin.sym} 2060 720 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 720 0 0 {name=MCSA3
L=16
W=0.5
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
C {devices/lab_pin.sym} 2400 690 0 1 {name=l153 lab=ska2}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2360 720 0 0 {name=l155 lab=light}
C {devices/lab_pin.sym} 2400 720 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MCOFF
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
C {devices/lab_pin.sym} 20 810 0 1 {name=l157 lab=above}
C {devices/lab_pin.sym} 20 870 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} -20 840 0 0 {name=l159 lab=dark}
C {devices/lab_pin.sym} 20 840 0 1 {name=l160 lab=VSS}
T {parks the output low in the dark} 40 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 840 0 0 {name=MILOWP
L=1
W=0.84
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
C {devices/lab_pin.sym} 360 810 0 1 {name=l161 lab=VSTOR}
C {devices/lab_pin.sym} 360 870 0 1 {name=l162 lab=lower}
C {devices/lab_pin.sym} 320 840 0 0 {name=l163 lab=above}
C {devices/lab_pin.sym} 360 840 0 1 {name=l164 lab=VSTOR}
T {long L, input can sit mid-rail} 380 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 840 0 0 {name=MILOWN
L=0.5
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
C {devices/lab_pin.sym} 700 810 0 1 {name=l165 lab=lower}
C {devices/lab_pin.sym} 700 870 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 660 840 0 0 {name=l167 lab=above}
C {devices/lab_pin.sym} 700 840 0 1 {name=l168 lab=VSS}
T {backup enable} 0 900 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MNBKN1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 990 0 1 {name=l169 lab=mnbk_n1}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l171 lab=lower}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l172 lab=VSS}
T {stack widened} 40 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1020 0 0 {name=MNBKN2
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 360 990 0 1 {name=l173 lab=bkonb}
C {devices/lab_pin.sym} 360 1050 0 1 {name=l174 lab=mnbk_n1}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l175 lab=light}
C {devices/lab_pin.sym} 360 1020 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1020 0 0 {name=MNBKP1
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
C {devices/lab_pin.sym} 700 990 0 1 {name=l177 lab=VSTOR}
C {devices/lab_pin.sym} 700 1050 0 1 {name=l178 lab=bkonb}
C {devices/lab_pin.sym} 660 1020 0 0 {name=l179 lab=light}
C {devices/lab_pin.sym} 700 1020 0 1 {name=l180 lab=VSTOR}
T {logic} 720 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1020 0 0 {name=MNBKP2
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
C {devices/lab_pin.sym} 1040 990 0 1 {name=l181 lab=VSTOR}
C {devices/lab_pin.sym} 1040 1050 0 1 {name=l182 lab=bkonb}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l183 lab=lower}
C {devices/lab_pin.sym} 1040 1020 0 1 {name=l184 lab=VSTOR}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1020 0 0 {name=MIBKP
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
C {devices/lab_pin.sym} 1380 990 0 1 {name=l185 lab=VSTOR}
C {devices/lab_pin.sym} 1380 1050 0 1 {name=l186 lab=bkon}
C {devices/lab_pin.sym} 1340 1020 0 0 {name=l187 lab=bkonb}
C {devices/lab_pin.sym} 1380 1020 0 1 {name=l188 lab=VSTOR}
T {logic} 1400 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1020 0 0 {name=MIBKN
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
C {devices/lab_pin.sym} 1720 990 0 1 {name=l189 lab=bkon}
C {devices/lab_pin.sym} 1720 1050 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l191 lab=bkonb}
C {devices/lab_pin.sym} 1720 1020 0 1 {name=l192 lab=VSS}
T {logic} 1740 1055 0 0 0.2 0.2 {}
T {well selector} 0 1080 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MWA
L=0.35
W=20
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 lab=VSTOR}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l194 lab=vmax}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l195 lab=VLOC}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=vmax}
T {well to VSTOR while VLOC is lower} 40 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1200 0 0 {name=MWB
L=0.35
W=20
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
C {devices/lab_pin.sym} 360 1170 0 1 {name=l197 lab=VLOC}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l198 lab=vmax}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l199 lab=VSTOR}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l200 lab=vmax}
T {well to VLOC while VLOC is higher} 380 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1200 0 0 {name=CVM
L=8
W=8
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
C {devices/lab_pin.sym} 700 1170 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l203 lab=vmax}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l204 lab=VSS}
T {ten times the MBK gate, holds vmax while bkg rises} 720 1235 0 0 0.2 0.2 {}
T {level shifter} 0 1260 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1380 0 0 {name=MLSA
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
C {devices/lab_pin.sym} 20 1350 0 1 {name=l205 lab=vmax}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l206 lab=bkg}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l207 lab=bkgb}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l208 lab=vmax}
T {weak, the N side wins at 1.8 V} 40 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1380 0 0 {name=MLSB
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
C {devices/lab_pin.sym} 360 1350 0 1 {name=l209 lab=vmax}
C {devices/lab_pin.sym} 360 1410 0 1 {name=l210 lab=bkgb}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l211 lab=bkg}
C {devices/lab_pin.sym} 360 1380 0 1 {name=l212 lab=vmax}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1380 0 0 {name=MLSC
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
C {devices/lab_pin.sym} 700 1350 0 1 {name=l213 lab=bkg}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 660 1380 0 0 {name=l215 lab=bkon}
C {devices/lab_pin.sym} 700 1380 0 1 {name=l216 lab=VSS}
T {wide, gate only at VSTOR} 720 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1380 0 0 {name=MLSD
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
C {devices/lab_pin.sym} 1040 1350 0 1 {name=l217 lab=bkgb}
C {devices/lab_pin.sym} 1040 1410 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1000 1380 0 0 {name=l219 lab=bkonb}
C {devices/lab_pin.sym} 1040 1380 0 1 {name=l220 lab=VSS}
T {backup switch} 0 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MBK
L=0.6
W=14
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l221 lab=VSTOR}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l222 lab=VLOC}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l223 lab=bkg}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l224 lab=vmax}
T {lvt, long enough for little leak in the dark} 40 1595 0 0 0.2 0.2 {}
T {wire loads} 0 1620 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 1740 0 0 {name=CW1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l225 lab=VLOC}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l226 lab=VSS}
T {wire estimate} 40 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 1740 0 0 {name=CW2 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 1710 0 1 {name=l227 lab=darkb}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l228 lab=VSS}
T {wire estimate} 380 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1740 0 0 {name=CW3 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 1710 0 1 {name=l229 lab=light}
C {devices/lab_pin.sym} 680 1770 0 1 {name=l230 lab=VSS}
T {wire estimate} 720 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1740 0 0 {name=CW4 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 1710 0 1 {name=l231 lab=dark}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l232 lab=VSS}
T {wire estimate} 1060 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1740 0 0 {name=CW5 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1710 0 1 {name=l233 lab=encb}
C {devices/lab_pin.sym} 1360 1770 0 1 {name=l234 lab=VSS}
T {wire estimate} 1400 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1740 0 0 {name=CW6 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l235 lab=rstb}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l236 lab=VSS}
T {wire estimate} 1740 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 1740 0 0 {name=CW7 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2040 1710 0 1 {name=l237 lab=runb}
C {devices/lab_pin.sym} 2040 1770 0 1 {name=l238 lab=VSS}
T {wire estimate} 2080 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 1740 0 0 {name=CW8 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2380 1710 0 1 {name=l239 lab=vg}
C {devices/lab_pin.sym} 2380 1770 0 1 {name=l240 lab=VSS}
T {wire estimate} 2420 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1860 0 0 {name=CW9 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l241 lab=above}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l242 lab=VSS}
T {wire estimate} 40 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 1860 0 0 {name=CW10 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l243 lab=lower}
C {devices/lab_pin.sym} 340 1890 0 1 {name=l244 lab=VSS}
T {wire estimate} 380 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1860 0 0 {name=CW11 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 1830 0 1 {name=l245 lab=bkonb}
C {devices/lab_pin.sym} 680 1890 0 1 {name=l246 lab=VSS}
T {wire estimate} 720 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1860 0 0 {name=CW12 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l247 lab=bkon}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l248 lab=VSS}
T {wire estimate} 1060 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1860 0 0 {name=CW13 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1830 0 1 {name=l249 lab=vmax}
C {devices/lab_pin.sym} 1360 1890 0 1 {name=l250 lab=VSS}
T {wire estimate} 1400 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1860 0 0 {name=CW14 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l251 lab=bkg}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l252 lab=VSS}
T {wire estimate} 1740 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 1860 0 0 {name=CW15 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2040 1830 0 1 {name=l253 lab=bkgb}
C {devices/lab_pin.sym} 2040 1890 0 1 {name=l254 lab=VSS}
T {wire estimate} 2080 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 1860 0 0 {name=CW16 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2380 1830 0 1 {name=l255 lab=ENB}
C {devices/lab_pin.sym} 2380 1890 0 1 {name=l256 lab=VSS}
T {wire estimate} 2420 1895 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=CW17 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l257 lab=ENC}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l258 lab=VSS}
T {wire estimate} 40 2015 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 1980 0 0 {name=CW18 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 1950 0 1 {name=l259 lab=RSTN}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l260 lab=VSS}
T {wire estimate} 380 2015 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1980 0 0 {name=CW19 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 1950 0 1 {name=l261 lab=RUN}
C {devices/lab_pin.sym} 680 2010 0 1 {name=l262 lab=VSS}
T {wire estimate} 720 2015 0 0 0.2 0.2 {}
