v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cmp_bias.sch  full-current and trickle references, ready flag
--------------------------------------------------------} -600 -420 0 0 0.4 0.4 {}
T {full-current core, on with ENC} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 0 0 {name=MP1
L=1
W=8.0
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
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=VSTOR}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 lab=VSTOR}
C {devices/lab_pin.sym} -20 20 0 0 {name=l4 lab=pbias}
T {W/L 8 keeps VSG near 0.5 V at slow_cold} 110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=MP2
L=1
W=8.0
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
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=VSTOR}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSTOR}
C {devices/lab_pin.sym} -20 180 0 0 {name=l8 lab=pbias}
T {matched to MP1} 110 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=MN1
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 20 370 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 340 0 0 {name=l12 lab=nbias}
T {4 sink units, 1 uA} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MN2
L=2
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 20 530 0 1 {name=l14 lab=degen}
C {devices/lab_pin.sym} 20 500 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l16 lab=nbias}
T {16 units, ratio 4 in weak inversion} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RD
W=0.35
L=51.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l17 lab=degen}
C {devices/lab_pin.sym} 0 690 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=l19 lab=VSS}
T {about 48k, sets n Ut ln4 / R = 1 uA} 90 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 820 0 0 {name=C1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 790 0 1 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 0 850 0 1 {name=l21 lab=VSS}
T {wire} 30 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 820 0 0 {name=CNB model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6000 790 0 1 {name=l20n lab=nbias}
C {devices/lab_pin.sym} 6000 850 0 1 {name=l21n lab=VSS}
T {2.9 pF, holds nbias against the delay cells' ID switching} 5940 865 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 980 0 0 {name=C2 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 950 0 1 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l23 lab=VSS}
T {wire} 30 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1140 0 0 {name=C3 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l24 lab=degen}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l25 lab=VSS}
T {wire} 30 1130 0 0 0.2 0.2 {}
T {enable of the full core} 460 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 20 0 0 {name=MEP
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
C {devices/lab_pin.sym} 540 -10 0 1 {name=l26 lab=VSTOR}
C {devices/lab_pin.sym} 540 50 0 1 {name=l27 lab=ENCB}
C {devices/lab_pin.sym} 540 20 0 1 {name=l28 lab=VSTOR}
C {devices/lab_pin.sym} 500 20 0 0 {name=l29 lab=ENC}
T {enable inverter, min size} 630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MEN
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
C {devices/lab_pin.sym} 540 150 0 1 {name=l30 lab=ENCB}
C {devices/lab_pin.sym} 540 210 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 180 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 500 180 0 0 {name=l33 lab=ENC}
T {min size} 630 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=MOFFP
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
C {devices/lab_pin.sym} 540 310 0 1 {name=l34 lab=VSTOR}
C {devices/lab_pin.sym} 540 370 0 1 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 540 340 0 1 {name=l36 lab=VSTOR}
C {devices/lab_pin.sym} 500 340 0 0 {name=l37 lab=ENC}
T {holds the PMOS side off} 630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MOFFN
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
C {devices/lab_pin.sym} 540 470 0 1 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 540 530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 500 500 0 0 {name=l41 lab=ENCB}
T {holds every sink off} 630 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 660 0 0 {name=C4 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 630 0 1 {name=l42 lab=ENCB}
C {devices/lab_pin.sym} 520 690 0 1 {name=l43 lab=VSS}
T {wire} 550 650 0 0 0.2 0.2 {}
T {start-up} 460 770 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 880 0 0 {name=MSU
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 850 0 1 {name=l44 lab=VSTOR}
C {devices/lab_pin.sym} 540 910 0 1 {name=l45 lab=kick}
C {devices/lab_pin.sym} 540 880 0 1 {name=l46 lab=VSTOR}
C {devices/lab_pin.sym} 500 880 0 0 {name=l47 lab=ENCB}
T {weak pull-up, under 0.1 uA once running} 630 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MSD
L=0.5
W=1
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l48 lab=kick}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l51 lab=nbias}
T {releases the kick once nbias is up} 630 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MSR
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
C {devices/lab_pin.sym} 540 1170 0 1 {name=l52 lab=kick}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l55 lab=ENCB}
T {clears the kick while disabled} 630 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MSK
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l59 lab=kick}
T {pulls pbias down out of the zero-current state} 630 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1520 0 0 {name=C5 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 1490 0 1 {name=l60 lab=kick}
C {devices/lab_pin.sym} 520 1550 0 1 {name=l61 lab=VSS}
T {wire} 550 1510 0 0 0.2 0.2 {}
T {ready flag} 980 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 20 0 0 {name=MOK
L=1
W=0.5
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
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l62 lab=VSTOR}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l63 lab=ramp}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l64 lab=VSTOR}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l65 lab=pbias}
T {a sixteenth of the reference current} 1150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 180 0 0 {name=COK model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l66 lab=ramp}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l67 lab=VSS}
T {0.8 pF, about 1.6 us to the inverter threshold at tt and 4 us at slow_cold, so OK comes after the current is within 10 %} 1130 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=MOR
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
C {devices/lab_pin.sym} 1060 310 0 1 {name=l68 lab=ramp}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l71 lab=ENCB}
T {empties the ramp while disabled} 1150 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 500 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 1060 470 0 1 {name=l72 lab=VSTOR}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l73 lab=ready_b}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l74 lab=VSTOR}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l75 lab=ramp}
T {NAND of ramp and level, min size} 1150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 1060 630 0 1 {name=l76 lab=ready_b}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l77 lab=nand}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l79 lab=ramp}
T {min size} 1150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 820 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 1060 790 0 1 {name=l80 lab=VSTOR}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l81 lab=OK}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l82 lab=VSTOR}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l83 lab=ready_b}
T {output buffer for OK} 1150 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 1060 950 0 1 {name=l84 lab=OK}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l87 lab=ready_b}
T {min size} 1150 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1140 0 0 {name=C6 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l88 lab=ready_b}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l89 lab=VSS}
T {wire} 1070 1130 0 0 0.2 0.2 {}
T {output sinks} 1500 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 20 0 0 {name=MOIB1
L=2
W=1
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
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l90 lab=IB1}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l93 lab=nbias}
T {0.25 uA, one unit} 1670 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 180 0 0 {name=MOIB2
L=2
W=1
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
C {devices/lab_pin.sym} 1580 150 0 1 {name=l94 lab=IB2}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l97 lab=nbias}
T {0.25 uA, one unit} 1670 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 340 0 0 {name=MOIB3
L=2
W=1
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
C {devices/lab_pin.sym} 1580 310 0 1 {name=l98 lab=IB3}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l101 lab=nbias}
T {0.25 uA, one unit} 1670 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 660 0 0 {name=MOIB5
L=2
W=1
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
C {devices/lab_pin.sym} 1580 630 0 1 {name=l106 lab=IB5}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l107 lab=ib5_s}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l109 lab=nbias}
T {about 0.06 uA for CL, which needs no speed} 1670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 820 0 0 {name=MOID1
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l110 lab=ID1}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l113 lab=nbias}
T {0.5 uA} 1670 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 980 0 0 {name=MOID2
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l114 lab=ID2}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1580 980 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l117 lab=nbias}
T {0.5 uA} 1670 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1140 0 0 {name=MOID3
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1110 0 1 {name=l118 lab=ID3}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1580 1140 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1540 1140 0 0 {name=l121 lab=nbias}
T {0.5 uA} 1670 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1300 0 0 {name=MOID4
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l122 lab=ID4}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l125 lab=nbias}
T {0.5 uA} 1670 1280 0 0 0.2 0.2 {}
T {output sink, quarter unit} 2020 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 180 0 0 {name=MOIB5S
L=8
W=1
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
C {devices/lab_pin.sym} 2100 150 0 1 {name=l304 lab=ib5_s}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l307 lab=nbias}
T {L 8, a quarter unit with the upper device} 2190 160 0 0 0.2 0.2 {}
T {level check} 2540 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 20 0 0 {name=MLP
L=1
W=2.1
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
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l310 lab=VSTOR}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l311 lab=level}
C {devices/lab_pin.sym} 2620 20 0 1 {name=l312 lab=VSTOR}
C {devices/lab_pin.sym} 2580 20 0 0 {name=l313 lab=pbias}
T {0.2625 of the PMOS current, 5 % above the sink copy, so level trips near 92 % of the final current} 2710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 180 0 0 {name=MLN
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l314 lab=level}
C {devices/lab_pin.sym} 2620 210 0 1 {name=l315 lab=degen2}
C {devices/lab_pin.sym} 2620 180 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l317 lab=nbias}
T {quarter copy of MN2 and RD} 2710 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 340 0 0 {name=RL
W=0.35
L=204.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 310 0 1 {name=l318 lab=degen2}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2580 340 0 0 {name=l320 lab=VSS}
T {4 RD. Below the operating point the degenerated copy sinks more than the PMOS copy, so level stays low until the loop has settled} 2690 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MLR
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
C {devices/lab_pin.sym} 2620 470 0 1 {name=l321 lab=level}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l324 lab=ENCB}
T {holds level low while disabled} 2710 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 660 0 0 {name=MI1P2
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
C {devices/lab_pin.sym} 2620 630 0 1 {name=l325 lab=VSTOR}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l326 lab=ready_b}
C {devices/lab_pin.sym} 2620 660 0 1 {name=l327 lab=VSTOR}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l328 lab=level}
T {level input of the NAND} 2710 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 820 0 0 {name=MI1N2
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
C {devices/lab_pin.sym} 2620 790 0 1 {name=l329 lab=nand}
C {devices/lab_pin.sym} 2620 850 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 2620 820 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 2580 820 0 0 {name=l332 lab=level}
T {OK needs the ramp delay and the level} 2710 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 980 0 0 {name=C7 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 950 0 1 {name=l333 lab=level}
C {devices/lab_pin.sym} 2600 1010 0 1 {name=l334 lab=VSS}
T {wire} 2630 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1140 0 0 {name=MLIP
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
C {devices/lab_pin.sym} 2620 1110 0 1 {name=l335 lab=VSTOR}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l336 lab=levelb}
C {devices/lab_pin.sym} 2620 1140 0 1 {name=l337 lab=VSTOR}
C {devices/lab_pin.sym} 2580 1140 0 0 {name=l338 lab=level}
T {level inverter, min size} 2710 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=MLIN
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
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l339 lab=levelb}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l340 lab=VSS}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l342 lab=level}
T {min size} 2710 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1460 0 0 {name=MORL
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
C {devices/lab_pin.sym} 2620 1430 0 1 {name=l343 lab=ramp}
C {devices/lab_pin.sym} 2620 1490 0 1 {name=l344 lab=VSS}
C {devices/lab_pin.sym} 2620 1460 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 2580 1460 0 0 {name=l346 lab=levelb}
T {restarts the ramp whenever the level check drops, so OK means the level held for the whole ramp} 2710 1440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -560 -230 0 0 {name=p2 lab=OK}
C {devices/iopin.sym} -560 -200 0 0 {name=p3 lab=VSTOR}
C {devices/iopin.sym} -560 -170 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=IB1}
C {devices/iopin.sym} -560 -110 0 0 {name=p6 lab=IB2}
C {devices/iopin.sym} -560 -80 0 0 {name=p7 lab=IB3}
C {devices/iopin.sym} -560 -50 0 0 {name=p8 lab=IB4}
C {devices/iopin.sym} -560 -20 0 0 {name=p9 lab=IB5}
C {devices/iopin.sym} -560 10 0 0 {name=p10 lab=ID1}
C {devices/iopin.sym} -560 40 0 0 {name=p11 lab=ID2}
C {devices/iopin.sym} -560 70 0 0 {name=p12 lab=ID3}
C {devices/iopin.sym} -560 100 0 0 {name=p13 lab=ID4}
C {devices/ipin.sym} -560 130 0 0 {name=p14 lab=ENC}
T {trickle core for CE, on with EN} 4140 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 20 0 0 {name=MTP1
L=1.05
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
C {devices/lab_pin.sym} 4220 -10 0 1 {name=l1001 lab=VSTOR}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l1002 lab=tnbias}
C {devices/lab_pin.sym} 4220 20 0 1 {name=l1003 lab=VSTOR}
C {devices/lab_pin.sym} 4180 20 0 0 {name=l1004 lab=tpbias}
T {weak inversion at 0.1 uA} 4310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 180 0 0 {name=MTP2
L=1.05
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
C {devices/lab_pin.sym} 4220 150 0 1 {name=l1005 lab=VSTOR}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l1006 lab=tpbias}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l1007 lab=VSTOR}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l1008 lab=tpbias}
T {matched to MTP1} 4310 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 340 0 0 {name=MTN1
L=8.4
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 310 0 1 {name=l1009 lab=tnbias}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l1010 lab=VSS}
C {devices/lab_pin.sym} 4220 340 0 1 {name=l1011 lab=VSS}
C {devices/lab_pin.sym} 4180 340 0 0 {name=l1012 lab=tnbias}
T {4 trickle units, 25 nA each} 4310 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 500 0 0 {name=MTN2
L=8.4
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 470 0 1 {name=l1013 lab=tpbias}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l1014 lab=tdegen}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l1015 lab=VSS}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l1016 lab=tnbias}
T {16 units, ratio 4} 4310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 660 0 0 {name=RT
W=0.35
L=510
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 630 0 1 {name=l1017 lab=tdegen}
C {devices/lab_pin.sym} 4200 690 0 1 {name=l1018 lab=VSS}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l1019 lab=VSS}
T {about 470k, sets 0.1 uA at tt} 4290 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 820 0 0 {name=C12 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4200 790 0 1 {name=l1020 lab=tnbias}
C {devices/lab_pin.sym} 4200 850 0 1 {name=l1021 lab=VSS}
T {wire} 4230 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 980 0 0 {name=C13 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4200 950 0 1 {name=l1022 lab=tpbias}
C {devices/lab_pin.sym} 4200 1010 0 1 {name=l1023 lab=VSS}
T {wire} 4230 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1140 0 0 {name=C14 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4200 1110 0 1 {name=l1024 lab=tdegen}
C {devices/lab_pin.sym} 4200 1170 0 1 {name=l1025 lab=VSS}
T {wire} 4230 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1300 0 0 {name=CTN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 1270 0 1 {name=l1026 lab=tnbias}
C {devices/lab_pin.sym} 4200 1330 0 1 {name=l1027 lab=VSS}
T {0.8 pF, holds the CE line against the supply step when the macro starts to charge} 4290 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1460 0 0 {name=CTP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 1430 0 1 {name=l1028 lab=tpbias}
C {devices/lab_pin.sym} 4200 1490 0 1 {name=l1029 lab=VSTOR}
T {0.4 pF, keeps the PMOS gate-source voltage through that step} 4290 1440 0 0 0.2 0.2 {}
T {trickle enable and kick} 4660 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 20 0 0 {name=MTEP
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
C {devices/lab_pin.sym} 4740 -10 0 1 {name=l1030 lab=VSTOR}
C {devices/lab_pin.sym} 4740 50 0 1 {name=l1031 lab=ENB}
C {devices/lab_pin.sym} 4740 20 0 1 {name=l1032 lab=VSTOR}
C {devices/lab_pin.sym} 4700 20 0 0 {name=l1033 lab=EN}
T {enable inverter, min size} 4830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 180 0 0 {name=MTEN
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
C {devices/lab_pin.sym} 4740 150 0 1 {name=l1034 lab=ENB}
C {devices/lab_pin.sym} 4740 210 0 1 {name=l1035 lab=VSS}
C {devices/lab_pin.sym} 4740 180 0 1 {name=l1036 lab=VSS}
C {devices/lab_pin.sym} 4700 180 0 0 {name=l1037 lab=EN}
T {min size} 4830 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 340 0 0 {name=MTOFFP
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
C {devices/lab_pin.sym} 4740 310 0 1 {name=l1038 lab=VSTOR}
C {devices/lab_pin.sym} 4740 370 0 1 {name=l1039 lab=tpbias}
C {devices/lab_pin.sym} 4740 340 0 1 {name=l1040 lab=VSTOR}
C {devices/lab_pin.sym} 4700 340 0 0 {name=l1041 lab=EN}
T {holds the PMOS side off} 4830 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 500 0 0 {name=MTOFFN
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
C {devices/lab_pin.sym} 4740 470 0 1 {name=l1042 lab=tnbias}
C {devices/lab_pin.sym} 4740 530 0 1 {name=l1043 lab=VSS}
C {devices/lab_pin.sym} 4740 500 0 1 {name=l1044 lab=VSS}
C {devices/lab_pin.sym} 4700 500 0 0 {name=l1045 lab=ENB}
T {holds the CE sink off} 4830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 660 0 0 {name=MTKP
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
C {devices/lab_pin.sym} 4740 630 0 1 {name=l1046 lab=VSTOR}
C {devices/lab_pin.sym} 4740 690 0 1 {name=l1047 lab=enk}
C {devices/lab_pin.sym} 4740 660 0 1 {name=l1048 lab=VSTOR}
C {devices/lab_pin.sym} 4700 660 0 0 {name=l1049 lab=ENB}
T {second inverter, its edge comes after MTSR is off} 4830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 820 0 0 {name=MTKN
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
C {devices/lab_pin.sym} 4740 790 0 1 {name=l1050 lab=enk}
C {devices/lab_pin.sym} 4740 850 0 1 {name=l1051 lab=VSS}
C {devices/lab_pin.sym} 4740 820 0 1 {name=l1052 lab=VSS}
C {devices/lab_pin.sym} 4700 820 0 0 {name=l1053 lab=ENB}
T {min size} 4830 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 980 0 0 {name=CK model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 950 0 1 {name=l1054 lab=enk}
C {devices/lab_pin.sym} 4720 1010 0 1 {name=l1055 lab=tkick}
T {32 fF, lifts tkick to about 0.7 V on the enable edge and draws no static current in Dim} 4810 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5240 20 0 0 {name=MTSD
L=0.5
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
C {devices/lab_pin.sym} 5260 -10 0 1 {name=l1056 lab=tkick}
C {devices/lab_pin.sym} 5260 50 0 1 {name=l1057 lab=VSS}
C {devices/lab_pin.sym} 5260 20 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 5220 20 0 0 {name=l1059 lab=tnbias}
T {releases the kick once tnbias is up} 5350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5240 180 0 0 {name=MTSR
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
C {devices/lab_pin.sym} 5260 150 0 1 {name=l1060 lab=tkick}
C {devices/lab_pin.sym} 5260 210 0 1 {name=l1061 lab=VSS}
C {devices/lab_pin.sym} 5260 180 0 1 {name=l1062 lab=VSS}
C {devices/lab_pin.sym} 5220 180 0 0 {name=l1063 lab=ENB}
T {clears the kick while disabled} 5350 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5240 340 0 0 {name=MTSK
L=0.5
W=1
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
C {devices/lab_pin.sym} 5260 310 0 1 {name=l1064 lab=tpbias}
C {devices/lab_pin.sym} 5260 370 0 1 {name=l1065 lab=VSS}
C {devices/lab_pin.sym} 5260 340 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 5220 340 0 0 {name=l1067 lab=tkick}
T {pulls tpbias down out of the zero-current state} 5350 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5240 500 0 0 {name=MOIB4
L=8.4
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5260 470 0 1 {name=l1068 lab=IB4}
C {devices/lab_pin.sym} 5260 530 0 1 {name=l1069 lab=VSS}
C {devices/lab_pin.sym} 5260 500 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 5220 500 0 0 {name=l1071 lab=tnbias}
T {two trickle units, about 50 nA for the enable comparator} 5350 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5240 1140 0 0 {name=MTSE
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
C {devices/lab_pin.sym} 5260 1110 0 1 {name=l1072 lab=VSTOR}
C {devices/lab_pin.sym} 5260 1170 0 1 {name=l1073 lab=tsu}
C {devices/lab_pin.sym} 5260 1140 0 1 {name=l1074 lab=VSTOR}
C {devices/lab_pin.sym} 5220 1140 0 0 {name=l1075 lab=ENB}
T {switch, no kick current while disabled} 5350 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5240 1300 0 0 {name=MTSU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5260 1270 0 1 {name=l1076 lab=tsu}
C {devices/lab_pin.sym} 5260 1330 0 1 {name=l1077 lab=tkick}
C {devices/lab_pin.sym} 5260 1300 0 1 {name=l1078 lab=VSTOR}
C {devices/lab_pin.sym} 5220 1300 0 0 {name=l1079 lab=tnbias}
T {regular-threshold pull-up, on only while tnbias is near 0 V, so the core also leaves the zero-current state without an enable edge} 5350 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 5240 1460 0 0 {name=C18 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5240 1430 0 1 {name=l1080 lab=tsu}
C {devices/lab_pin.sym} 5240 1490 0 1 {name=l1081 lab=VSS}
T {wire} 5270 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 5240 660 0 0 {name=C15 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5240 630 0 1 {name=l1082 lab=tkick}
C {devices/lab_pin.sym} 5240 690 0 1 {name=l1083 lab=VSS}
T {wire} 5270 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 5240 820 0 0 {name=C16 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5240 790 0 1 {name=l1084 lab=enk}
C {devices/lab_pin.sym} 5240 850 0 1 {name=l1085 lab=VSS}
T {wire} 5270 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 5240 980 0 0 {name=C17 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5240 950 0 1 {name=l1086 lab=ENB}
C {devices/lab_pin.sym} 5240 1010 0 1 {name=l1087 lab=VSS}
T {wire} 5270 970 0 0 0.2 0.2 {}
