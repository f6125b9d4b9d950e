v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cmp.sch  two-stage PMOS-input comparator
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
C {devices/lab_pin.sym} 540 150 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 540 210 0 1 {name=l28 lab=load}
C {devices/lab_pin.sym} 540 180 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 500 180 0 0 {name=l30 lab=INP}
T {WL 240 um2 holds the pair sigma at 0.99 mV. L 3 rather than 4 lowers VSG by about 40 mV, which the tail needs at slow_cold} 630 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=M2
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
C {devices/lab_pin.sym} 540 310 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 540 370 0 1 {name=l32 lab=stage1}
C {devices/lab_pin.sym} 540 340 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 500 340 0 0 {name=l34 lab=INN}
T {matched to M1} 630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=M3
L=0.5
W=8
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
C {devices/lab_pin.sym} 540 470 0 1 {name=l35 lab=load}
C {devices/lab_pin.sym} 540 530 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 500 500 0 0 {name=l38 lab=load}
T {W 8 keeps VGS low, so the pair keeps VSD at low common mode. This mirror sets most of the offset (sigma about 4.4 mV against 0.99 mV from the pair)} 630 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M4
L=0.5
W=8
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
W=8
nf=2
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
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l55 lab=VSTOR}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l56 lab=stage2}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l57 lab=VSTOR}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l58 lab=pbias}
T {2 units, 0.5 uA pull-up sets the stage2 rise} 1150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 180 0 0 {name=M5
L=0.5
W=3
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
T {W 3 trips near the load level at every corner} 1150 160 0 0 0.2 0.2 {}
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
T {Narrow lvt runs about 3x its W/L ratio. A comparator on one unit injects about 16 nA, 0.5 mV on a 30k plate tap} 2190 0 0 0 0.2 0.2 {}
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
