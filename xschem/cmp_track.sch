v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cmp_track.sch  tracking comparator and headroom flag
--------------------------------------------------------} -600 -420 0 0 0.4 0.4 {}
T {bias mirror and enable} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 0 0 {name=MB
L=1
W=8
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 lab=VSTOR}
C {devices/lab_pin.sym} -20 20 0 0 {name=l4 lab=pbias}
T {diode, one unit of IB} 110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=IB}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -20 180 0 0 {name=l8 lab=EN}
T {opens the bias path when EN is low so the sink draws nothing} 110 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MU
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
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=VSTOR}
C {devices/lab_pin.sym} 20 370 0 1 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 20 340 0 1 {name=l11 lab=VSTOR}
C {devices/lab_pin.sym} -20 340 0 0 {name=l12 lab=EN}
T {holds the mirror off} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MEP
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l13 lab=VSTOR}
C {devices/lab_pin.sym} 20 530 0 1 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l15 lab=VSTOR}
C {devices/lab_pin.sym} -20 500 0 0 {name=l16 lab=EN}
T {enable inverter, min size} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MEN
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=l20 lab=EN}
T {min size} 110 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 820 0 0 {name=C1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 790 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 0 850 0 1 {name=l22 lab=VSS}
T {wire} 30 810 0 0 0.2 0.2 {}
T {input stage} 460 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 20 0 0 {name=MT
L=1
W=8
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l23 lab=VSTOR}
C {devices/lab_pin.sym} 540 50 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} 540 20 0 1 {name=l25 lab=VSTOR}
C {devices/lab_pin.sym} 500 20 0 0 {name=l26 lab=pbias}
T {14 units, 3.5 uA from one unit of IB. Fewer units starve the tail at slow_cold, where it has under 0.1 V} 630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 180 0 0 {name=M1
L=3
W=160
nf=16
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
C {devices/lab_pin.sym} 540 150 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 540 210 0 1 {name=l28 lab=load}
C {devices/lab_pin.sym} 540 180 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 500 180 0 0 {name=l30 lab=INP}
T {WL 480 um2, about 0.7 mV of pair sigma} 630 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=M2
L=3
W=160
nf=16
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
C {devices/lab_pin.sym} 540 310 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 540 370 0 1 {name=l32 lab=stage1}
C {devices/lab_pin.sym} 540 340 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 500 340 0 0 {name=l34 lab=INN}
T {matched to M1} 630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=M3
L=2.6
W=32
nf=4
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
C {devices/lab_pin.sym} 540 470 0 1 {name=l35 lab=load}
C {devices/lab_pin.sym} 540 530 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 500 500 0 0 {name=l38 lab=load}
T {WL 83 um2 against 4 um2 in cmp, whose mirror sets most of its offset. A longer L slows the rising trip} 630 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M4
L=2.6
W=32
nf=4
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
C {devices/lab_pin.sym} 540 630 0 1 {name=l39 lab=stage1}
C {devices/lab_pin.sym} 540 690 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 540 660 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 500 660 0 0 {name=l42 lab=load}
T {matched to M3} 630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 820 0 0 {name=MK1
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
C {devices/lab_pin.sym} 540 790 0 1 {name=l43 lab=stage1}
C {devices/lab_pin.sym} 540 850 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 540 820 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 500 820 0 0 {name=l46 lab=ENB}
T {parks stage1 while disabled} 630 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1140 0 0 {name=C2 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l52 lab=VSS}
T {wire} 550 1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1300 0 0 {name=C3 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l53 lab=stage1}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l54 lab=VSS}
T {wire} 550 1290 0 0 0.2 0.2 {}
T {second stage} 980 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 20 0 0 {name=M6
L=1
W=10
nf=2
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
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l55 lab=VSTOR}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l56 lab=stage2}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l57 lab=VSTOR}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l58 lab=pbias}
T {1.25 units. VS is filtered, so CM needs no fast edge} 1150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 180 0 0 {name=M5
L=1
W=6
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
C {devices/lab_pin.sym} 1060 150 0 1 {name=l59 lab=stage2}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l62 lab=stage1}
T {W/L of cmp at four times the area} 1150 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=MK2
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
C {devices/lab_pin.sym} 1060 310 0 1 {name=l63 lab=VSTOR}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l64 lab=stage2}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l65 lab=VSTOR}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l66 lab=EN}
T {parks stage2 high, so M6 leaks into no path while disabled} 1150 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 500 0 0 {name=C4 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l67 lab=stage2}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l68 lab=VSS}
T {wire} 1070 490 0 0 0.2 0.2 {}
T {output logic} 1500 -90 0 0 0.35 0.35 {}
T {lvt devices in the signal path, since regular pull-ups cost about 8 ns at slow_cold. PMOS at L 0.5, because at L 0.35 each one leaks 0.1 to 0.4 uA at fast_hot while disabled} 1500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 20 0 0 {name=MI1P
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l69 lab=VSTOR}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l70 lab=high}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l71 lab=VSTOR}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l72 lab=stage2}
T {small gate on stage2} 1670 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 180 0 0 {name=MI1N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l73 lab=high}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l76 lab=stage2}
T {min size} 1670 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 340 0 0 {name=MAP1
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 1580 310 0 1 {name=l77 lab=VSTOR}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l78 lab=masked}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l79 lab=VSTOR}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l80 lab=high}
T {NAND of high and EN} 1670 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 500 0 0 {name=MAP2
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
C {devices/lab_pin.sym} 1580 470 0 1 {name=l81 lab=VSTOR}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l82 lab=masked}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l83 lab=VSTOR}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l84 lab=EN}
T {regular Vt, acts only while disabled} 1670 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 660 0 0 {name=MAN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l85 lab=masked}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l86 lab=series}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l88 lab=high}
T {series pair, twice min width} 1670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 820 0 0 {name=MAN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l89 lab=series}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l92 lab=EN}
T {series pair, twice min width} 1670 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 980 0 0 {name=MI2P
L=0.5
W=3.36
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
C {devices/lab_pin.sym} 1580 950 0 1 {name=l93 lab=VSTOR}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l94 lab=OUT}
C {devices/lab_pin.sym} 1580 980 0 1 {name=l95 lab=VSTOR}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l96 lab=masked}
T {drives 20 fF and a gate} 1670 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1140 0 0 {name=MI2N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1110 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1580 1140 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1540 1140 0 0 {name=l100 lab=masked}
T {half the PMOS drive is enough for the fall} 1670 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1300 0 0 {name=C5 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1560 1270 0 1 {name=l101 lab=high}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l102 lab=VSS}
T {wire} 1590 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1460 0 0 {name=C6 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l103 lab=masked}
C {devices/lab_pin.sym} 1560 1490 0 1 {name=l104 lab=VSS}
T {wire} 1590 1450 0 0 0.2 0.2 {}
T {input hysteresis} 2020 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 20 0 0 {name=MH1
L=1.6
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
C {devices/lab_pin.sym} 2100 -10 0 1 {name=l201 lab=VSTOR}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l202 lab=hyst}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l203 lab=VSTOR}
C {devices/lab_pin.sym} 2060 20 0 0 {name=l204 lab=pbias}
T {Narrow lvt runs about 3x its W/L ratio. About 1.8 mV of hysteresis at VS} 2190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 180 0 0 {name=MH2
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
C {devices/lab_pin.sym} 2100 150 0 1 {name=l205 lab=hyst}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l206 lab=INP}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l207 lab=VSTOR}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l208 lab=masked}
T {feeds INP while OUT is high} 2190 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 340 0 0 {name=C7 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2080 310 0 1 {name=l209 lab=hyst}
C {devices/lab_pin.sym} 2080 370 0 1 {name=l210 lab=VSS}
T {wire} 2110 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -560 -230 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -560 -200 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -560 -170 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=VSTOR}
C {devices/iopin.sym} -560 -110 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -560 -80 0 0 {name=p7 lab=IB}
C {devices/opin.sym} -560 -50 0 0 {name=p8 lab=DIM}
T {headroom flag} 2540 -90 0 0 0.35 0.35 {}
T {DIM is asserted while VR is below 0.194 VSTOR, that is while three times the tracked cell voltage is below 1.16 VSTOR.
The controller then stretches the S1 and S3 minimum, because the tripler has too little headroom to use a higher rate.
At storage 0.95 V the trip sits about 9 mV from VR at full light and at 30 % light (storage pin 0.975 and 0.956 V), against
1.9 mV of sigma and about 1 % of spread over the corners.} 2540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 20 0 0 {name=MDT
L=1
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -10 0 1 {name=l301 lab=VSTOR}
C {devices/lab_pin.sym} 2560 50 0 1 {name=l302 lab=dtail}
C {devices/lab_pin.sym} 2560 20 0 1 {name=l303 lab=VSTOR}
C {devices/lab_pin.sym} 2520 20 0 0 {name=l304 lab=pbias}
T {two units, 0.5 uA} 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 180 0 0 {name=MD1
L=3
W=80
nf=8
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
C {devices/lab_pin.sym} 2560 150 0 1 {name=l305 lab=dtail}
C {devices/lab_pin.sym} 2560 210 0 1 {name=l306 lab=dload}
C {devices/lab_pin.sym} 2560 180 0 1 {name=l307 lab=dtail}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l308 lab=dtap}
T {WL 240 um2. At 8/2 the trip spread 6.5 mV one sigma, as wide as its margin} 2650 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 340 0 0 {name=MD2
L=3
W=80
nf=8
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
C {devices/lab_pin.sym} 2560 310 0 1 {name=l309 lab=dtail}
C {devices/lab_pin.sym} 2560 370 0 1 {name=l310 lab=dstage1}
C {devices/lab_pin.sym} 2560 340 0 1 {name=l311 lab=dtail}
C {devices/lab_pin.sym} 2520 340 0 0 {name=l312 lab=INN}
T {matched to MD1} 2650 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 500 0 0 {name=MD3
L=2.6
W=32
nf=4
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
C {devices/lab_pin.sym} 2560 470 0 1 {name=l313 lab=dload}
C {devices/lab_pin.sym} 2560 530 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 2560 500 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l316 lab=dload}
T {WL 83 um2, as in the tracking mirror} 2650 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 660 0 0 {name=MD4
L=2.6
W=32
nf=4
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
C {devices/lab_pin.sym} 2560 630 0 1 {name=l317 lab=dstage1}
C {devices/lab_pin.sym} 2560 690 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 2560 660 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2520 660 0 0 {name=l320 lab=dload}
T {matched to MD3} 2650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 820 0 0 {name=MDK1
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
C {devices/lab_pin.sym} 2560 790 0 1 {name=l321 lab=dstage1}
C {devices/lab_pin.sym} 2560 850 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 2560 820 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 2520 820 0 0 {name=l324 lab=ENB}
T {parks dstage1 while disabled} 2650 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 20 0 0 {name=MD6
L=1
W=8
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
C {devices/lab_pin.sym} 3080 -10 0 1 {name=l325 lab=VSTOR}
C {devices/lab_pin.sym} 3080 50 0 1 {name=l326 lab=dstage2}
C {devices/lab_pin.sym} 3080 20 0 1 {name=l327 lab=VSTOR}
C {devices/lab_pin.sym} 3040 20 0 0 {name=l328 lab=pbias}
T {one unit} 3170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 180 0 0 {name=MD5
L=2.6
W=48
nf=6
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
C {devices/lab_pin.sym} 3080 150 0 1 {name=l329 lab=dstage2}
C {devices/lab_pin.sym} 3080 210 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 3080 180 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 3040 180 0 0 {name=l332 lab=dstage1}
T {1.5 times the mirror W/L at the mirror's length. At L 0.5 the trip moved by 2.5 % at fast_hot} 3170 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 340 0 0 {name=MDK2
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
C {devices/lab_pin.sym} 3080 310 0 1 {name=l333 lab=VSTOR}
C {devices/lab_pin.sym} 3080 370 0 1 {name=l334 lab=dstage2}
C {devices/lab_pin.sym} 3080 340 0 1 {name=l335 lab=VSTOR}
C {devices/lab_pin.sym} 3040 340 0 0 {name=l336 lab=EN}
T {parks dstage2 high, so DIM stays low while disabled} 3170 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 500 0 0 {name=MDI1P
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 3080 470 0 1 {name=l337 lab=VSTOR}
C {devices/lab_pin.sym} 3080 530 0 1 {name=l338 lab=dhigh}
C {devices/lab_pin.sym} 3080 500 0 1 {name=l339 lab=VSTOR}
C {devices/lab_pin.sym} 3040 500 0 0 {name=l340 lab=dstage2}
T {logic} 3170 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 660 0 0 {name=MDI1N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 630 0 1 {name=l341 lab=dhigh}
C {devices/lab_pin.sym} 3080 690 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 3080 660 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 3040 660 0 0 {name=l344 lab=dstage2}
T {logic} 3170 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 820 0 0 {name=MDAP1
L=0.5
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
C {devices/lab_pin.sym} 3080 790 0 1 {name=l345 lab=VSTOR}
C {devices/lab_pin.sym} 3080 850 0 1 {name=l346 lab=dmasked}
C {devices/lab_pin.sym} 3080 820 0 1 {name=l347 lab=VSTOR}
C {devices/lab_pin.sym} 3040 820 0 0 {name=l348 lab=dhigh}
T {NAND of dhigh and EN} 3170 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 980 0 0 {name=MDAP2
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
C {devices/lab_pin.sym} 3080 950 0 1 {name=l349 lab=VSTOR}
C {devices/lab_pin.sym} 3080 1010 0 1 {name=l350 lab=dmasked}
C {devices/lab_pin.sym} 3080 980 0 1 {name=l351 lab=VSTOR}
C {devices/lab_pin.sym} 3040 980 0 0 {name=l352 lab=EN}
T {logic} 3170 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 1140 0 0 {name=MDAN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 1110 0 1 {name=l353 lab=dmasked}
C {devices/lab_pin.sym} 3080 1170 0 1 {name=l354 lab=dseries}
C {devices/lab_pin.sym} 3080 1140 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 3040 1140 0 0 {name=l356 lab=dhigh}
T {logic} 3170 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 1300 0 0 {name=MDAN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 1270 0 1 {name=l357 lab=dseries}
C {devices/lab_pin.sym} 3080 1330 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 3080 1300 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 3040 1300 0 0 {name=l360 lab=EN}
T {logic} 3170 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 1460 0 0 {name=MDI2P
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 3080 1430 0 1 {name=l361 lab=VSTOR}
C {devices/lab_pin.sym} 3080 1490 0 1 {name=l362 lab=DIM}
C {devices/lab_pin.sym} 3080 1460 0 1 {name=l363 lab=VSTOR}
C {devices/lab_pin.sym} 3040 1460 0 0 {name=l364 lab=dmasked}
T {drives one controller input} 3170 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 1620 0 0 {name=MDI2N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 1590 0 1 {name=l365 lab=DIM}
C {devices/lab_pin.sym} 3080 1650 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 3080 1620 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 3040 1620 0 0 {name=l368 lab=dmasked}
T {logic} 3170 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 20 0 0 {name=MDH1
L=16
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
C {devices/lab_pin.sym} 3600 -10 0 1 {name=l369 lab=VSTOR}
C {devices/lab_pin.sym} 3600 50 0 1 {name=l370 lab=dhyst}
C {devices/lab_pin.sym} 3600 20 0 1 {name=l371 lab=VSTOR}
C {devices/lab_pin.sym} 3560 20 0 0 {name=l372 lab=pbias}
T {a trickle into the 360k tap while DIM is high, for a little hysteresis} 3690 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 180 0 0 {name=MDH2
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
C {devices/lab_pin.sym} 3600 150 0 1 {name=l373 lab=dhyst}
C {devices/lab_pin.sym} 3600 210 0 1 {name=l374 lab=dtap}
C {devices/lab_pin.sym} 3600 180 0 1 {name=l375 lab=VSTOR}
C {devices/lab_pin.sym} 3560 180 0 0 {name=l376 lab=dmasked}
T {feeds the tap while DIM is high} 3690 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 340 0 0 {name=MDEN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 310 0 1 {name=l377 lab=VSTOR}
C {devices/lab_pin.sym} 3600 370 0 1 {name=l378 lab=dtop}
C {devices/lab_pin.sym} 3600 340 0 1 {name=l379 lab=VSTOR}
C {devices/lab_pin.sym} 3560 340 0 0 {name=l380 lab=ENB}
T {opens the divider at its top while disabled, so the tap starts from 0 V and DIM cannot rise at enable} 3690 320 0 0 0.2 0.2 {}
T {storage divider} 4100 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 4100 20 0 0 {name=RD1
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 -10 0 1 {name=l381 lab=dtop}
C {devices/lab_pin.sym} 4100 50 0 1 {name=l382 lab=dr_1}
C {devices/lab_pin.sym} 4080 20 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 180 0 0 {name=RD2
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 150 0 1 {name=l384 lab=dr_1}
C {devices/lab_pin.sym} 4100 210 0 1 {name=l385 lab=dr_2}
C {devices/lab_pin.sym} 4080 180 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 340 0 0 {name=RD3
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 310 0 1 {name=l387 lab=dr_2}
C {devices/lab_pin.sym} 4100 370 0 1 {name=l388 lab=dr_3}
C {devices/lab_pin.sym} 4080 340 0 0 {name=l389 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 500 0 0 {name=RD4
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 470 0 1 {name=l390 lab=dr_3}
C {devices/lab_pin.sym} 4100 530 0 1 {name=l391 lab=dr_4}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 660 0 0 {name=RD5
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 630 0 1 {name=l393 lab=dr_4}
C {devices/lab_pin.sym} 4100 690 0 1 {name=l394 lab=dr_5}
C {devices/lab_pin.sym} 4080 660 0 0 {name=l395 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 820 0 0 {name=RD6
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 790 0 1 {name=l396 lab=dr_5}
C {devices/lab_pin.sym} 4100 850 0 1 {name=l397 lab=dr_6}
C {devices/lab_pin.sym} 4080 820 0 0 {name=l398 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 980 0 0 {name=RD7
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 950 0 1 {name=l399 lab=dr_6}
C {devices/lab_pin.sym} 4100 1010 0 1 {name=l400 lab=dr_7}
C {devices/lab_pin.sym} 4080 980 0 0 {name=l401 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1140 0 0 {name=RD8
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1110 0 1 {name=l402 lab=dr_7}
C {devices/lab_pin.sym} 4100 1170 0 1 {name=l403 lab=dr_8}
C {devices/lab_pin.sym} 4080 1140 0 0 {name=l404 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1300 0 0 {name=RD9
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1270 0 1 {name=l405 lab=dr_8}
C {devices/lab_pin.sym} 4100 1330 0 1 {name=l406 lab=dr_9}
C {devices/lab_pin.sym} 4080 1300 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1460 0 0 {name=RD10
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1430 0 1 {name=l408 lab=dr_9}
C {devices/lab_pin.sym} 4100 1490 0 1 {name=l409 lab=dr_10}
C {devices/lab_pin.sym} 4080 1460 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1620 0 0 {name=RD11
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1590 0 1 {name=l411 lab=dr_10}
C {devices/lab_pin.sym} 4100 1650 0 1 {name=l412 lab=dr_11}
C {devices/lab_pin.sym} 4080 1620 0 0 {name=l413 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1780 0 0 {name=RD12
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1750 0 1 {name=l414 lab=dr_11}
C {devices/lab_pin.sym} 4100 1810 0 1 {name=l415 lab=dr_12}
C {devices/lab_pin.sym} 4080 1780 0 0 {name=l416 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 1940 0 0 {name=RD13
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 1910 0 1 {name=l417 lab=dr_12}
C {devices/lab_pin.sym} 4100 1970 0 1 {name=l418 lab=dr_13}
C {devices/lab_pin.sym} 4080 1940 0 0 {name=l419 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2100 0 0 {name=RD14
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2070 0 1 {name=l420 lab=dr_13}
C {devices/lab_pin.sym} 4100 2130 0 1 {name=l421 lab=dr_14}
C {devices/lab_pin.sym} 4080 2100 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2260 0 0 {name=RD15
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2230 0 1 {name=l423 lab=dr_14}
C {devices/lab_pin.sym} 4100 2290 0 1 {name=l424 lab=dr_15}
C {devices/lab_pin.sym} 4080 2260 0 0 {name=l425 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2420 0 0 {name=RD16
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2390 0 1 {name=l426 lab=dr_15}
C {devices/lab_pin.sym} 4100 2450 0 1 {name=l427 lab=dr_16}
C {devices/lab_pin.sym} 4080 2420 0 0 {name=l428 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2580 0 0 {name=RD17
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2550 0 1 {name=l429 lab=dr_16}
C {devices/lab_pin.sym} 4100 2610 0 1 {name=l430 lab=dr_17}
C {devices/lab_pin.sym} 4080 2580 0 0 {name=l431 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2740 0 0 {name=RD18
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2710 0 1 {name=l432 lab=dr_17}
C {devices/lab_pin.sym} 4100 2770 0 1 {name=l433 lab=dr_18}
C {devices/lab_pin.sym} 4080 2740 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 2900 0 0 {name=RD19
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 2870 0 1 {name=l435 lab=dr_18}
C {devices/lab_pin.sym} 4100 2930 0 1 {name=l436 lab=dr_19}
C {devices/lab_pin.sym} 4080 2900 0 0 {name=l437 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3060 0 0 {name=RD20
W=0.35
L=93.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3030 0 1 {name=l438 lab=dr_19}
C {devices/lab_pin.sym} 4100 3090 0 1 {name=l439 lab=dtap}
C {devices/lab_pin.sym} 4080 3060 0 0 {name=l440 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3220 0 0 {name=RD21
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3190 0 1 {name=l441 lab=dtap}
C {devices/lab_pin.sym} 4100 3250 0 1 {name=l442 lab=dr_21}
C {devices/lab_pin.sym} 4080 3220 0 0 {name=l443 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3380 0 0 {name=RD22
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3350 0 1 {name=l444 lab=dr_21}
C {devices/lab_pin.sym} 4100 3410 0 1 {name=l445 lab=dr_22}
C {devices/lab_pin.sym} 4080 3380 0 0 {name=l446 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3540 0 0 {name=RD23
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3510 0 1 {name=l447 lab=dr_22}
C {devices/lab_pin.sym} 4100 3570 0 1 {name=l448 lab=dr_23}
C {devices/lab_pin.sym} 4080 3540 0 0 {name=l449 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3700 0 0 {name=RD24
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3670 0 1 {name=l450 lab=dr_23}
C {devices/lab_pin.sym} 4100 3730 0 1 {name=l451 lab=dr_24}
C {devices/lab_pin.sym} 4080 3700 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 3860 0 0 {name=RD25
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 3830 0 1 {name=l453 lab=dr_24}
C {devices/lab_pin.sym} 4100 3890 0 1 {name=l454 lab=VSS}
C {devices/lab_pin.sym} 4080 3860 0 0 {name=l455 lab=VSS}
T {2.32 Mohm, 0.41 uA at 0.95 V. Tap at 0.194 of VSTOR} 4190 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 3580 660 0 0 {name=C8 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3580 630 0 1 {name=l456 lab=dtail}
C {devices/lab_pin.sym} 3580 690 0 1 {name=l457 lab=VSS}
T {wire} 3610 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 3580 820 0 0 {name=C9 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3580 790 0 1 {name=l458 lab=dstage1}
C {devices/lab_pin.sym} 3580 850 0 1 {name=l459 lab=VSS}
T {wire} 3610 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 3580 980 0 0 {name=C10 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3580 950 0 1 {name=l460 lab=dstage2}
C {devices/lab_pin.sym} 3580 1010 0 1 {name=l461 lab=VSS}
T {wire} 3610 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 3580 1140 0 0 {name=C11 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3580 1110 0 1 {name=l462 lab=dmasked}
C {devices/lab_pin.sym} 3580 1170 0 1 {name=l463 lab=VSS}
T {wire} 3610 1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 3580 1300 0 0 {name=C12 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3580 1270 0 1 {name=l464 lab=dtap}
C {devices/lab_pin.sym} 3580 1330 0 1 {name=l465 lab=VSS}
T {wire} 3610 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 1460 0 0 {name=CDTAP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1430 0 1 {name=l466 lab=dtap}
C {devices/lab_pin.sym} 3580 1490 0 1 {name=l467 lab=VSS}
T {2 pF, 0.7 us with the tap. Storage moves by tens of mV each cycle behind its 20 ohm, and the flag must not follow} 3610 1450 0 0 0.2 0.2 {}
