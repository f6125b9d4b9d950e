v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sense.sch  resistive dividers and cell-voltage filter
--------------------------------------------------------} -600 -420 0 0 0.4 0.4 {}
T {cell mean, Vcell/2} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=RS1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l1 lab=VCELL}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=s_1}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=VSS}
T {60k unit, shared with the pilot and storage dividers} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 180 0 0 {name=RS2
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 lab=s_1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=s_2}
C {devices/lab_pin.sym} -20 180 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=RS3
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 310 0 1 {name=l7 lab=s_2}
C {devices/lab_pin.sym} 0 370 0 1 {name=l8 lab=s_3}
C {devices/lab_pin.sym} -20 340 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RS4
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l10 lab=s_3}
C {devices/lab_pin.sym} 0 530 0 1 {name=l11 lab=s_4}
C {devices/lab_pin.sym} -20 500 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RS5
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l13 lab=s_4}
C {devices/lab_pin.sym} 0 690 0 1 {name=l14 lab=s_5}
C {devices/lab_pin.sym} -20 660 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 820 0 0 {name=RS6
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 790 0 1 {name=l16 lab=s_5}
C {devices/lab_pin.sym} 0 850 0 1 {name=l17 lab=VS}
C {devices/lab_pin.sym} -20 820 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 980 0 0 {name=RS7
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 950 0 1 {name=l19 lab=VS}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l20 lab=s_7}
C {devices/lab_pin.sym} -20 980 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1140 0 0 {name=RS8
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l22 lab=s_7}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l23 lab=s_8}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RS9
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l25 lab=s_8}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l26 lab=s_9}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1460 0 0 {name=RS10
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l28 lab=s_9}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l29 lab=s_10}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1620 0 0 {name=RS11
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l31 lab=s_10}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l32 lab=s_11}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1780 0 0 {name=RS12
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l34 lab=s_11}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1940 0 0 {name=CS model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1910 0 1 {name=l37 lab=VS}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l38 lab=VSS}
T {2.1 pF on 180k gives about 0.4 us} 90 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1940 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {devices/lab_pin.sym} 300 1910 0 1 {name=lcr1 lab=VR}
C {devices/lab_pin.sym} 300 1970 0 1 {name=lcr2 lab=VSS}
T {30 pF, holds VR against input-pair kick} 390 1920 0 0 0.2 0.2 {}
T {pilot, 9/29 Vpilot} 460 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 520 20 0 0 {name=RR1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l39 lab=VPILOT}
C {devices/lab_pin.sym} 520 50 0 1 {name=l40 lab=r_1}
C {devices/lab_pin.sym} 500 20 0 0 {name=l41 lab=VSS}
T {29 units, 1.74 Mohm on the pilot} 610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 180 0 0 {name=RR2
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 150 0 1 {name=l42 lab=r_1}
C {devices/lab_pin.sym} 520 210 0 1 {name=l43 lab=r_2}
C {devices/lab_pin.sym} 500 180 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 340 0 0 {name=RR3
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l45 lab=r_2}
C {devices/lab_pin.sym} 520 370 0 1 {name=l46 lab=r_3}
C {devices/lab_pin.sym} 500 340 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 500 0 0 {name=RR4
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 470 0 1 {name=l48 lab=r_3}
C {devices/lab_pin.sym} 520 530 0 1 {name=l49 lab=r_4}
C {devices/lab_pin.sym} 500 500 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 660 0 0 {name=RR5
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 630 0 1 {name=l51 lab=r_4}
C {devices/lab_pin.sym} 520 690 0 1 {name=l52 lab=r_5}
C {devices/lab_pin.sym} 500 660 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 820 0 0 {name=RR6
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 790 0 1 {name=l54 lab=r_5}
C {devices/lab_pin.sym} 520 850 0 1 {name=l55 lab=r_6}
C {devices/lab_pin.sym} 500 820 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 980 0 0 {name=RR7
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 950 0 1 {name=l57 lab=r_6}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l58 lab=r_7}
C {devices/lab_pin.sym} 500 980 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1140 0 0 {name=RR8
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l60 lab=r_7}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l61 lab=r_8}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1300 0 0 {name=RR9
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l63 lab=r_8}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l64 lab=r_9}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1460 0 0 {name=RR10
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l66 lab=r_9}
C {devices/lab_pin.sym} 520 1490 0 1 {name=l67 lab=r_10}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1620 0 0 {name=RR11
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l69 lab=r_10}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l70 lab=r_11}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1780 0 0 {name=RR12
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1750 0 1 {name=l72 lab=r_11}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l73 lab=r_12}
C {devices/lab_pin.sym} 500 1780 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1940 0 0 {name=RR13
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1910 0 1 {name=l75 lab=r_12}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l76 lab=r_13}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2100 0 0 {name=RR14
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l78 lab=r_13}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l79 lab=r_14}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2260 0 0 {name=RR15
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2230 0 1 {name=l81 lab=r_14}
C {devices/lab_pin.sym} 520 2290 0 1 {name=l82 lab=r_15}
C {devices/lab_pin.sym} 500 2260 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2420 0 0 {name=RR16
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2390 0 1 {name=l84 lab=r_15}
C {devices/lab_pin.sym} 520 2450 0 1 {name=l85 lab=r_16}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2580 0 0 {name=RR17
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2550 0 1 {name=l87 lab=r_16}
C {devices/lab_pin.sym} 520 2610 0 1 {name=l88 lab=r_17}
C {devices/lab_pin.sym} 500 2580 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2740 0 0 {name=RR18
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2710 0 1 {name=l90 lab=r_17}
C {devices/lab_pin.sym} 520 2770 0 1 {name=l91 lab=r_18}
C {devices/lab_pin.sym} 500 2740 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2900 0 0 {name=RR19
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2870 0 1 {name=l93 lab=r_18}
C {devices/lab_pin.sym} 520 2930 0 1 {name=l94 lab=r_19}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3060 0 0 {name=RR20
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3030 0 1 {name=l96 lab=r_19}
C {devices/lab_pin.sym} 520 3090 0 1 {name=l97 lab=VR}
C {devices/lab_pin.sym} 500 3060 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3220 0 0 {name=RR21
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3190 0 1 {name=l99 lab=VR}
C {devices/lab_pin.sym} 520 3250 0 1 {name=l100 lab=r_21}
C {devices/lab_pin.sym} 500 3220 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3380 0 0 {name=RR22
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3350 0 1 {name=l102 lab=r_21}
C {devices/lab_pin.sym} 520 3410 0 1 {name=l103 lab=r_22}
C {devices/lab_pin.sym} 500 3380 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3540 0 0 {name=RR23
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3510 0 1 {name=l105 lab=r_22}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l106 lab=r_23}
C {devices/lab_pin.sym} 500 3540 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3700 0 0 {name=RR24
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3670 0 1 {name=l108 lab=r_23}
C {devices/lab_pin.sym} 520 3730 0 1 {name=l109 lab=r_24}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 3860 0 0 {name=RR25
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3830 0 1 {name=l111 lab=r_24}
C {devices/lab_pin.sym} 520 3890 0 1 {name=l112 lab=r_25}
C {devices/lab_pin.sym} 500 3860 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 4020 0 0 {name=RR26
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 3990 0 1 {name=l114 lab=r_25}
C {devices/lab_pin.sym} 520 4050 0 1 {name=l115 lab=r_26}
C {devices/lab_pin.sym} 500 4020 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 4180 0 0 {name=RR27
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4150 0 1 {name=l117 lab=r_26}
C {devices/lab_pin.sym} 520 4210 0 1 {name=l118 lab=r_27}
C {devices/lab_pin.sym} 500 4180 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 4340 0 0 {name=RR28
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4310 0 1 {name=l120 lab=r_27}
C {devices/lab_pin.sym} 520 4370 0 1 {name=l121 lab=r_28}
C {devices/lab_pin.sym} 500 4340 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 4500 0 0 {name=RR29
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4470 0 1 {name=l123 lab=r_28}
C {devices/lab_pin.sym} 520 4530 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 500 4500 0 0 {name=l125 lab=VSS}
T {storage, 5/29 VSTOR} 980 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1040 20 0 0 {name=RE1
W=0.35
L=67.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=l126 lab=VSTOR}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l127 lab=e_1}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l128 lab=VSS}
T {5/29 of VSTOR. RE1 is 0.14 unit long to offset the foot switch, so CE enables at 1.86 Vpilot = 1.035 VSTOR at tt} 1130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 180 0 0 {name=RE2
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l129 lab=e_1}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l130 lab=e_2}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 340 0 0 {name=RE3
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l132 lab=e_2}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l133 lab=e_3}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 500 0 0 {name=RE4
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l135 lab=e_3}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l136 lab=e_4}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 660 0 0 {name=RE5
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l138 lab=e_4}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l139 lab=e_5}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 820 0 0 {name=RE6
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 790 0 1 {name=l141 lab=e_5}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l142 lab=e_6}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 980 0 0 {name=RE7
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 950 0 1 {name=l144 lab=e_6}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l145 lab=e_7}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1140 0 0 {name=RE8
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l147 lab=e_7}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l148 lab=e_8}
C {devices/lab_pin.sym} 1020 1140 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1300 0 0 {name=RE9
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l150 lab=e_8}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l151 lab=e_9}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1460 0 0 {name=RE10
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1430 0 1 {name=l153 lab=e_9}
C {devices/lab_pin.sym} 1040 1490 0 1 {name=l154 lab=e_10}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1620 0 0 {name=RE11
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l156 lab=e_10}
C {devices/lab_pin.sym} 1040 1650 0 1 {name=l157 lab=e_11}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1780 0 0 {name=RE12
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1750 0 1 {name=l159 lab=e_11}
C {devices/lab_pin.sym} 1040 1810 0 1 {name=l160 lab=e_12}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1940 0 0 {name=RE13
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1910 0 1 {name=l162 lab=e_12}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=l163 lab=e_13}
C {devices/lab_pin.sym} 1020 1940 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2100 0 0 {name=RE14
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2070 0 1 {name=l165 lab=e_13}
C {devices/lab_pin.sym} 1040 2130 0 1 {name=l166 lab=e_14}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2260 0 0 {name=RE15
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2230 0 1 {name=l168 lab=e_14}
C {devices/lab_pin.sym} 1040 2290 0 1 {name=l169 lab=e_15}
C {devices/lab_pin.sym} 1020 2260 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2420 0 0 {name=RE16
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2390 0 1 {name=l171 lab=e_15}
C {devices/lab_pin.sym} 1040 2450 0 1 {name=l172 lab=e_16}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2580 0 0 {name=RE17
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2550 0 1 {name=l174 lab=e_16}
C {devices/lab_pin.sym} 1040 2610 0 1 {name=l175 lab=e_17}
C {devices/lab_pin.sym} 1020 2580 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2740 0 0 {name=RE18
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2710 0 1 {name=l177 lab=e_17}
C {devices/lab_pin.sym} 1040 2770 0 1 {name=l178 lab=e_18}
C {devices/lab_pin.sym} 1020 2740 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2900 0 0 {name=RE19
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2870 0 1 {name=l180 lab=e_18}
C {devices/lab_pin.sym} 1040 2930 0 1 {name=l181 lab=e_19}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3060 0 0 {name=RE20
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3030 0 1 {name=l183 lab=e_19}
C {devices/lab_pin.sym} 1040 3090 0 1 {name=l184 lab=e_20}
C {devices/lab_pin.sym} 1020 3060 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3220 0 0 {name=RE21
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3190 0 1 {name=l186 lab=e_20}
C {devices/lab_pin.sym} 1040 3250 0 1 {name=l187 lab=e_21}
C {devices/lab_pin.sym} 1020 3220 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3380 0 0 {name=RE22
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3350 0 1 {name=l189 lab=e_21}
C {devices/lab_pin.sym} 1040 3410 0 1 {name=l190 lab=e_22}
C {devices/lab_pin.sym} 1020 3380 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3540 0 0 {name=RE23
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3510 0 1 {name=l192 lab=e_22}
C {devices/lab_pin.sym} 1040 3570 0 1 {name=l193 lab=e_23}
C {devices/lab_pin.sym} 1020 3540 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3700 0 0 {name=RE24
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3670 0 1 {name=l195 lab=e_23}
C {devices/lab_pin.sym} 1040 3730 0 1 {name=l196 lab=VE}
C {devices/lab_pin.sym} 1020 3700 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 3860 0 0 {name=RE25
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3830 0 1 {name=l198 lab=VE}
C {devices/lab_pin.sym} 1040 3890 0 1 {name=l199 lab=e_25}
C {devices/lab_pin.sym} 1020 3860 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 4020 0 0 {name=RE26
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 3990 0 1 {name=l201 lab=e_25}
C {devices/lab_pin.sym} 1040 4050 0 1 {name=l202 lab=e_26}
C {devices/lab_pin.sym} 1020 4020 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 4180 0 0 {name=RE27
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 4150 0 1 {name=l204 lab=e_26}
C {devices/lab_pin.sym} 1040 4210 0 1 {name=l205 lab=e_27}
C {devices/lab_pin.sym} 1020 4180 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 4340 0 0 {name=RE28
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 4310 0 1 {name=l207 lab=e_27}
C {devices/lab_pin.sym} 1040 4370 0 1 {name=l208 lab=e_28}
C {devices/lab_pin.sym} 1020 4340 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 4500 0 0 {name=RE29
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 4470 0 1 {name=l210 lab=e_28}
C {devices/lab_pin.sym} 1040 4530 0 1 {name=l211 lab=estor}
C {devices/lab_pin.sym} 1020 4500 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 4660 0 0 {name=ME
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
C {devices/lab_pin.sym} 1060 4630 0 1 {name=l213 lab=estor}
C {devices/lab_pin.sym} 1060 4690 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1060 4660 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1020 4660 0 0 {name=l216 lab=EN}
T {foot switch, VE divider off with EN} 1150 4640 0 0 0.2 0.2 {}
T {local supply, VLOC/5} 1500 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1560 20 0 0 {name=RL1
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l217 lab=VLOC}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l218 lab=l_1}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l219 lab=VSS}
T {600k units, 3 Mohm keeps VLOC load near 0.3 uA} 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 180 0 0 {name=RL2
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l220 lab=l_1}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l221 lab=l_2}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 340 0 0 {name=RL3
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l223 lab=l_2}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l224 lab=l_3}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 500 0 0 {name=RL4
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 470 0 1 {name=l226 lab=l_3}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l227 lab=VL}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 660 0 0 {name=RL5
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l229 lab=VL}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l230 lab=lloc}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 820 0 0 {name=ML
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
C {devices/lab_pin.sym} 1580 790 0 1 {name=l232 lab=lloc}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l235 lab=EN}
T {foot switch, VL divider off with EN} 1670 800 0 0 0.2 0.2 {}
T {plates of half A} 2020 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2080 20 0 0 {name=RTA1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 -10 0 1 {name=l236 lab=TA}
C {devices/lab_pin.sym} 2080 50 0 1 {name=l237 lab=VTA}
C {devices/lab_pin.sym} 2060 20 0 0 {name=l238 lab=VSS}
T {30k Thevenin for the 30 ns read} 2170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 180 0 0 {name=RTA2
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l239 lab=VTA}
C {devices/lab_pin.sym} 2080 210 0 1 {name=l240 lab=ta_foot}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 340 0 0 {name=MTA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 310 0 1 {name=l242 lab=ta_foot}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2100 340 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 2060 340 0 0 {name=l245 lab=EN}
T {about 250 ohm, 0.2 mV at VTA} 2190 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 500 0 0 {name=RBA1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 470 0 1 {name=l246 lab=BA}
C {devices/lab_pin.sym} 2080 530 0 1 {name=l247 lab=VBA}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l248 lab=VSS}
T {60k from the plate, matched to RTA1} 2190 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 660 0 0 {name=RBA2
W=0.35
L=62.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 630 0 1 {name=l249 lab=VCELL}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l250 lab=VBA}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l251 lab=VSS}
T {20/19 of a unit in length, gives 0.95 Vcell} 2170 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 820 0 0 {name=RBA31
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 790 0 1 {name=l252 lab=VBA}
C {devices/lab_pin.sym} 2080 850 0 1 {name=l253 lab=ba3_1}
C {devices/lab_pin.sym} 2060 820 0 0 {name=l254 lab=VSS}
T {1.2 Mohm, 20 units} 2170 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 980 0 0 {name=RBA32
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 950 0 1 {name=l255 lab=ba3_1}
C {devices/lab_pin.sym} 2080 1010 0 1 {name=l256 lab=ba3_2}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1140 0 0 {name=RBA33
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1110 0 1 {name=l258 lab=ba3_2}
C {devices/lab_pin.sym} 2080 1170 0 1 {name=l259 lab=ba3_3}
C {devices/lab_pin.sym} 2060 1140 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1300 0 0 {name=RBA34
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1270 0 1 {name=l261 lab=ba3_3}
C {devices/lab_pin.sym} 2080 1330 0 1 {name=l262 lab=ba3_4}
C {devices/lab_pin.sym} 2060 1300 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1460 0 0 {name=RBA35
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1430 0 1 {name=l264 lab=ba3_4}
C {devices/lab_pin.sym} 2080 1490 0 1 {name=l265 lab=ba3_5}
C {devices/lab_pin.sym} 2060 1460 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1620 0 0 {name=RBA36
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1590 0 1 {name=l267 lab=ba3_5}
C {devices/lab_pin.sym} 2080 1650 0 1 {name=l268 lab=ba3_6}
C {devices/lab_pin.sym} 2060 1620 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1780 0 0 {name=RBA37
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1750 0 1 {name=l270 lab=ba3_6}
C {devices/lab_pin.sym} 2080 1810 0 1 {name=l271 lab=ba3_7}
C {devices/lab_pin.sym} 2060 1780 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 1940 0 0 {name=RBA38
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1910 0 1 {name=l273 lab=ba3_7}
C {devices/lab_pin.sym} 2080 1970 0 1 {name=l274 lab=ba3_8}
C {devices/lab_pin.sym} 2060 1940 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2100 0 0 {name=RBA39
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2070 0 1 {name=l276 lab=ba3_8}
C {devices/lab_pin.sym} 2080 2130 0 1 {name=l277 lab=ba3_9}
C {devices/lab_pin.sym} 2060 2100 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2260 0 0 {name=RBA310
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2230 0 1 {name=l279 lab=ba3_9}
C {devices/lab_pin.sym} 2080 2290 0 1 {name=l280 lab=ba3_10}
C {devices/lab_pin.sym} 2060 2260 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2420 0 0 {name=RBA311
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2390 0 1 {name=l282 lab=ba3_10}
C {devices/lab_pin.sym} 2080 2450 0 1 {name=l283 lab=ba3_11}
C {devices/lab_pin.sym} 2060 2420 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2580 0 0 {name=RBA312
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2550 0 1 {name=l285 lab=ba3_11}
C {devices/lab_pin.sym} 2080 2610 0 1 {name=l286 lab=ba3_12}
C {devices/lab_pin.sym} 2060 2580 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2740 0 0 {name=RBA313
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2710 0 1 {name=l288 lab=ba3_12}
C {devices/lab_pin.sym} 2080 2770 0 1 {name=l289 lab=ba3_13}
C {devices/lab_pin.sym} 2060 2740 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 2900 0 0 {name=RBA314
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 2870 0 1 {name=l291 lab=ba3_13}
C {devices/lab_pin.sym} 2080 2930 0 1 {name=l292 lab=ba3_14}
C {devices/lab_pin.sym} 2060 2900 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3060 0 0 {name=RBA315
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3030 0 1 {name=l294 lab=ba3_14}
C {devices/lab_pin.sym} 2080 3090 0 1 {name=l295 lab=ba3_15}
C {devices/lab_pin.sym} 2060 3060 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3220 0 0 {name=RBA316
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3190 0 1 {name=l297 lab=ba3_15}
C {devices/lab_pin.sym} 2080 3250 0 1 {name=l298 lab=ba3_16}
C {devices/lab_pin.sym} 2060 3220 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3380 0 0 {name=RBA317
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3350 0 1 {name=l300 lab=ba3_16}
C {devices/lab_pin.sym} 2080 3410 0 1 {name=l301 lab=ba3_17}
C {devices/lab_pin.sym} 2060 3380 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3540 0 0 {name=RBA318
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3510 0 1 {name=l303 lab=ba3_17}
C {devices/lab_pin.sym} 2080 3570 0 1 {name=l304 lab=ba3_18}
C {devices/lab_pin.sym} 2060 3540 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3700 0 0 {name=RBA319
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3670 0 1 {name=l306 lab=ba3_18}
C {devices/lab_pin.sym} 2080 3730 0 1 {name=l307 lab=ba3_19}
C {devices/lab_pin.sym} 2060 3700 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 3860 0 0 {name=RBA320
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 3830 0 1 {name=l309 lab=ba3_19}
C {devices/lab_pin.sym} 2080 3890 0 1 {name=l310 lab=ba_foot}
C {devices/lab_pin.sym} 2060 3860 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 4020 0 0 {name=MBA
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
C {devices/lab_pin.sym} 2100 3990 0 1 {name=l312 lab=ba_foot}
C {devices/lab_pin.sym} 2100 4050 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 2100 4020 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 2060 4020 0 0 {name=l315 lab=EN}
T {foot switch, 1.2 Mohm leg, W 1 is plenty} 2190 4000 0 0 0.2 0.2 {}
T {plates of half B} 2540 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2600 20 0 0 {name=RTB1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -10 0 1 {name=l316 lab=TB}
C {devices/lab_pin.sym} 2600 50 0 1 {name=l317 lab=VTB}
C {devices/lab_pin.sym} 2580 20 0 0 {name=l318 lab=VSS}
T {30k Thevenin for the 30 ns read} 2690 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 180 0 0 {name=RTB2
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 150 0 1 {name=l319 lab=VTB}
C {devices/lab_pin.sym} 2600 210 0 1 {name=l320 lab=tb_foot}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 340 0 0 {name=MTB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 310 0 1 {name=l322 lab=tb_foot}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 2620 340 0 1 {name=l324 lab=VSS}
C {devices/lab_pin.sym} 2580 340 0 0 {name=l325 lab=EN}
T {about 250 ohm, 0.2 mV at VTB} 2710 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 500 0 0 {name=RBB1
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 470 0 1 {name=l326 lab=BB}
C {devices/lab_pin.sym} 2600 530 0 1 {name=l327 lab=VBB}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l328 lab=VSS}
T {60k from the plate, matched to RTB1} 2710 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 660 0 0 {name=RBB2
W=0.35
L=62.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l329 lab=VCELL}
C {devices/lab_pin.sym} 2600 690 0 1 {name=l330 lab=VBB}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l331 lab=VSS}
T {20/19 of a unit in length, gives 0.95 Vcell} 2690 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 820 0 0 {name=RBB31
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 790 0 1 {name=l332 lab=VBB}
C {devices/lab_pin.sym} 2600 850 0 1 {name=l333 lab=bb3_1}
C {devices/lab_pin.sym} 2580 820 0 0 {name=l334 lab=VSS}
T {1.2 Mohm, 20 units} 2690 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 980 0 0 {name=RBB32
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 950 0 1 {name=l335 lab=bb3_1}
C {devices/lab_pin.sym} 2600 1010 0 1 {name=l336 lab=bb3_2}
C {devices/lab_pin.sym} 2580 980 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1140 0 0 {name=RBB33
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1110 0 1 {name=l338 lab=bb3_2}
C {devices/lab_pin.sym} 2600 1170 0 1 {name=l339 lab=bb3_3}
C {devices/lab_pin.sym} 2580 1140 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1300 0 0 {name=RBB34
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1270 0 1 {name=l341 lab=bb3_3}
C {devices/lab_pin.sym} 2600 1330 0 1 {name=l342 lab=bb3_4}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l343 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1460 0 0 {name=RBB35
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1430 0 1 {name=l344 lab=bb3_4}
C {devices/lab_pin.sym} 2600 1490 0 1 {name=l345 lab=bb3_5}
C {devices/lab_pin.sym} 2580 1460 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1620 0 0 {name=RBB36
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1590 0 1 {name=l347 lab=bb3_5}
C {devices/lab_pin.sym} 2600 1650 0 1 {name=l348 lab=bb3_6}
C {devices/lab_pin.sym} 2580 1620 0 0 {name=l349 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1780 0 0 {name=RBB37
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1750 0 1 {name=l350 lab=bb3_6}
C {devices/lab_pin.sym} 2600 1810 0 1 {name=l351 lab=bb3_7}
C {devices/lab_pin.sym} 2580 1780 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 1940 0 0 {name=RBB38
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 1910 0 1 {name=l353 lab=bb3_7}
C {devices/lab_pin.sym} 2600 1970 0 1 {name=l354 lab=bb3_8}
C {devices/lab_pin.sym} 2580 1940 0 0 {name=l355 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2100 0 0 {name=RBB39
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2070 0 1 {name=l356 lab=bb3_8}
C {devices/lab_pin.sym} 2600 2130 0 1 {name=l357 lab=bb3_9}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2260 0 0 {name=RBB310
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2230 0 1 {name=l359 lab=bb3_9}
C {devices/lab_pin.sym} 2600 2290 0 1 {name=l360 lab=bb3_10}
C {devices/lab_pin.sym} 2580 2260 0 0 {name=l361 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2420 0 0 {name=RBB311
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2390 0 1 {name=l362 lab=bb3_10}
C {devices/lab_pin.sym} 2600 2450 0 1 {name=l363 lab=bb3_11}
C {devices/lab_pin.sym} 2580 2420 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2580 0 0 {name=RBB312
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2550 0 1 {name=l365 lab=bb3_11}
C {devices/lab_pin.sym} 2600 2610 0 1 {name=l366 lab=bb3_12}
C {devices/lab_pin.sym} 2580 2580 0 0 {name=l367 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2740 0 0 {name=RBB313
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2710 0 1 {name=l368 lab=bb3_12}
C {devices/lab_pin.sym} 2600 2770 0 1 {name=l369 lab=bb3_13}
C {devices/lab_pin.sym} 2580 2740 0 0 {name=l370 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 2900 0 0 {name=RBB314
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 2870 0 1 {name=l371 lab=bb3_13}
C {devices/lab_pin.sym} 2600 2930 0 1 {name=l372 lab=bb3_14}
C {devices/lab_pin.sym} 2580 2900 0 0 {name=l373 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3060 0 0 {name=RBB315
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3030 0 1 {name=l374 lab=bb3_14}
C {devices/lab_pin.sym} 2600 3090 0 1 {name=l375 lab=bb3_15}
C {devices/lab_pin.sym} 2580 3060 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3220 0 0 {name=RBB316
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3190 0 1 {name=l377 lab=bb3_15}
C {devices/lab_pin.sym} 2600 3250 0 1 {name=l378 lab=bb3_16}
C {devices/lab_pin.sym} 2580 3220 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3380 0 0 {name=RBB317
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3350 0 1 {name=l380 lab=bb3_16}
C {devices/lab_pin.sym} 2600 3410 0 1 {name=l381 lab=bb3_17}
C {devices/lab_pin.sym} 2580 3380 0 0 {name=l382 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3540 0 0 {name=RBB318
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3510 0 1 {name=l383 lab=bb3_17}
C {devices/lab_pin.sym} 2600 3570 0 1 {name=l384 lab=bb3_18}
C {devices/lab_pin.sym} 2580 3540 0 0 {name=l385 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3700 0 0 {name=RBB319
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3670 0 1 {name=l386 lab=bb3_18}
C {devices/lab_pin.sym} 2600 3730 0 1 {name=l387 lab=bb3_19}
C {devices/lab_pin.sym} 2580 3700 0 0 {name=l388 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 3860 0 0 {name=RBB320
W=0.35
L=59.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 3830 0 1 {name=l389 lab=bb3_19}
C {devices/lab_pin.sym} 2600 3890 0 1 {name=l390 lab=bb_foot}
C {devices/lab_pin.sym} 2580 3860 0 0 {name=l391 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 4020 0 0 {name=MBB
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
C {devices/lab_pin.sym} 2620 3990 0 1 {name=l392 lab=bb_foot}
C {devices/lab_pin.sym} 2620 4050 0 1 {name=l393 lab=VSS}
C {devices/lab_pin.sym} 2620 4020 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 2580 4020 0 0 {name=l395 lab=EN}
T {foot switch, 1.2 Mohm leg, W 1 is plenty} 2710 4000 0 0 0.2 0.2 {}
T {routing to the comparators} 3060 -90 0 0 0.35 0.35 {}
C {devices/capa.sym} 3120 20 0 0 {name=CWVS value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 -10 0 1 {name=l396 lab=VS}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l397 lab=VSS}
T {wire} 3150 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 180 0 0 {name=CWVR value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l398 lab=VR}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l399 lab=VSS}
T {wire} 3150 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 340 0 0 {name=CWVE value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 310 0 1 {name=l400 lab=VE}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l401 lab=VSS}
T {wire} 3150 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 500 0 0 {name=CWVL value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l402 lab=VL}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l403 lab=VSS}
T {wire} 3150 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 660 0 0 {name=CWVTA value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l404 lab=VTA}
C {devices/lab_pin.sym} 3120 690 0 1 {name=l405 lab=VSS}
T {wire} 3150 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 820 0 0 {name=CWVBA value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 790 0 1 {name=l406 lab=VBA}
C {devices/lab_pin.sym} 3120 850 0 1 {name=l407 lab=VSS}
T {wire} 3150 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 980 0 0 {name=CWVTB value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 950 0 1 {name=l408 lab=VTB}
C {devices/lab_pin.sym} 3120 1010 0 1 {name=l409 lab=VSS}
T {wire} 3150 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 1140 0 0 {name=CWVBB value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3120 1110 0 1 {name=l410 lab=VBB}
C {devices/lab_pin.sym} 3120 1170 0 1 {name=l411 lab=VSS}
T {wire} 3150 1130 0 0 0.2 0.2 {}
T {plate tap speed-up} 3580 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 20 0 0 {name=CTA model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 -10 0 1 {name=l900 lab=VTA}
C {devices/lab_pin.sym} 3640 50 0 1 {name=l901 lab=TA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 180 0 0 {name=CBA model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 150 0 1 {name=l902 lab=VBA}
C {devices/lab_pin.sym} 3640 210 0 1 {name=l903 lab=BA}
T {same as CTA, so both taps see the same kick} 3750 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 340 0 0 {name=CTB model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 310 0 1 {name=l904 lab=VTB}
C {devices/lab_pin.sym} 3640 370 0 1 {name=l905 lab=TB}
T {as CTA} 3750 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 500 0 0 {name=CBB model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 470 0 1 {name=l906 lab=VBB}
C {devices/lab_pin.sym} 3640 530 0 1 {name=l907 lab=BB}
T {as CBA} 3750 480 0 0 0.2 0.2 {}
T {1.46 pF, about the comparator input capacitance, so a plate step reaches the tap at once and the 30k divider only trims the last mV} 3730 0 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=VCELL}
C {devices/ipin.sym} -560 -230 0 0 {name=p2 lab=VPILOT}
C {devices/iopin.sym} -560 -200 0 0 {name=p3 lab=VSTOR}
C {devices/ipin.sym} -560 -170 0 0 {name=p4 lab=VLOC}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=TA}
C {devices/ipin.sym} -560 -110 0 0 {name=p6 lab=BA}
C {devices/ipin.sym} -560 -80 0 0 {name=p7 lab=TB}
C {devices/ipin.sym} -560 -50 0 0 {name=p8 lab=BB}
C {devices/ipin.sym} -560 -20 0 0 {name=p9 lab=EN}
C {devices/opin.sym} -560 10 0 0 {name=p10 lab=VS}
C {devices/opin.sym} -560 40 0 0 {name=p11 lab=VR}
C {devices/opin.sym} -560 70 0 0 {name=p12 lab=VTA}
C {devices/opin.sym} -560 100 0 0 {name=p13 lab=VBA}
C {devices/opin.sym} -560 130 0 0 {name=p14 lab=VTB}
C {devices/opin.sym} -560 160 0 0 {name=p15 lab=VBB}
C {devices/opin.sym} -560 190 0 0 {name=p16 lab=VE}
C {devices/opin.sym} -560 220 0 0 {name=p17 lab=VL}
C {devices/iopin.sym} -560 250 0 0 {name=p18 lab=VSS}
