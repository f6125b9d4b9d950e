bias reference start-up, currents and loop gain
* ------------------------------------------------------------
*  bias.sp  cmp_bias start-up, ready flag, drain and return ratio
* ------------------------------------------------------------

* supply and enable
VST  STOR 0 {vdd}
RST  STOR VSTOR 20
VSS  VSS 0 0
VEN  ENS 0 PWL(0 0 2u 0 2.002u {vdd})
REN  ENS EN 1k
CEN  EN 0 5f

Xdut EN OK VSTOR VSS IB1 IB2 IB3 IB4 IB5 ID1 ID2 ID3 ID4 cmp_bias
COK  OK 0 20f

* consumer diodes, one per pin
.subckt load DIODE VSTOR VSS
XM1 DIODE DIODE VSTOR VSTOR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 mult=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
C1 DIODE 0 10f
.ends
VM1 D1 IB1 0
XL1 D1 VSTOR VSS load
VM2 D2 IB2 0
XL2 D2 VSTOR VSS load
VM3 D3 IB3 0
XL3 D3 VSTOR VSS load
VM4 D4 IB4 0
XL4 D4 VSTOR VSS load
VM5 D5 IB5 0
XL5 D5 VSTOR VSS load
VM6 D6 ID1 0
XL6 D6 VSTOR VSS load
VM7 D7 ID2 0
XL7 D7 VSTOR VSS load
VM8 D8 ID3 0
XL8 D8 VSTOR VSS load
VM9 D9 ID4 0
XL9 D9 VSTOR VSS load
VH   HALF 0 {vdd/2}

* ------------------------------------------------------------ loop cut
* The loop cannot be opened inside the cell, so its core is repeated here
* with the gate of MN2 cut from nbias. A 1 GH inductor closes the cut at DC,
* so the copy keeps its own operating point, and a 1 F capacitor injects the
* test signal at the gate. MN2R is a second MN2 whose gate stays on nbias,
* so nbias keeps the load of the cut gate; its drain and source follow pbias
* and degen through unity buffers and add no current to the core. Every
* other gate on nbias and pbias is repeated at its size in the sheet, and
* these lines must follow any change of MP1, MP2, MN1, MN2, RD or the loads.
* The copy has no kick, so a nodeset steers it off the zero-current point,
* and cut_nbias_err_mv shows that it sits where the cell settles.

* core with the cut, on its own supply
VCS   CSTOR 0 {vdd}
XCP1 cnb cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 mult=1 m=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
XCP2 cpb cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 mult=1 m=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
XCN1 cnb cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCN2 cpb cgate cdeg VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCRD  VSS  cdeg VSS sky130_fd_pr__res_high_po W=0.35 L=51.0 mult=1
CC1   cnb  0 2f
XCNB  cnb  0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
CC2   cpb  0 2f
CC3   cdeg 0 2f
LCUT  cnb  cgate 1G
CINJ  cgate TEST 1
VTEST TEST 0 dc 0 ac 1
.nodeset v(cnb)=0.43 v(cpb)=0.55

* load of the cut gate
ECPB  cpbr 0 cpb 0 1
ECDG  cdgr 0 cdeg 0 1
XCN2R cpbr cnb cdgr VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* other gates on nbias: sinks IB1 to IB5, ID1 to ID4, level leg, kick release
VSNK  SINK 0 0.5
XCS1 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS2 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS3 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS4 SINK cnb cs4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS4S cs4 cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS5 SINK cnb cs5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS5S cs5 cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCD1 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCD2 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCD3 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCD4 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCLN SINK cnb cdg2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCRL  VSS  cdg2 VSS sky130_fd_pr__res_high_po W=0.35 L=204.7 mult=1
XCSD SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* other gates on pbias: ramp source and level copy
VSRC  SRC 0 0.4
XCOK SRC cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCLP SRC cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=2.2 L=1 nf=1 mult=1 m=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0

.tran 2n 22u
.save v(OK) v(EN) v(HALF) v(xdut.level) v(xdut.kick) v(xdut.nbias) i(VST) i(VM1) i(VM4) i(VM6) v(cnb) v(cgate)

.control
run

* ------------------------------------------------------------ off state
meas tran ioff avg i(VST) from=1u to=1.9u
let i_off_na = -ioff*1e9

* ------------------------------------------------------------ on state
meas tran ib1 avg i(VM1) from=20u to=22u
meas tran ib4 avg i(VM4) from=20u to=22u
meas tran id1 avg i(VM6) from=20u to=22u
meas tran ion avg i(VST) from=20u to=22u
let i_ib1_ua = ib1*1e6
let i_ib4_ua = ib4*1e6
let i_id1_ua = id1*1e6
let i_total_ua = -ion*1e6

* ------------------------------------------------------------ settling and ready
* The bias has started once IB1 stays within 10 % of its final value, so
* the last crossing of either bound counts.
let low = 0.9*ib1
let high = 1.1*ib1
meas tran tlow when i(VM1)=low cross=last
meas tran peak max i(VM1) from=2u to=22u
let tsettle = tlow
if peak gt high
  meas tran thigh when i(VM1)=high cross=last
  if thigh gt tlow
    let tsettle = thigh
  end
end
meas tran tok when v(OK)=v(HALF) rise=1
meas tran tlevel when v(xdut.level)=v(HALF) rise=1 from=2u
meas tran level_end find v(xdut.level) at=21u
meas tran kick_end find v(xdut.kick) at=21u
meas tran nbias_end find v(xdut.nbias) at=21u
let bias_start_us = (tsettle-2.001u)*1e6
let ok_delay_us = (tok-2.001u)*1e6
let level_delay_us = (tlevel-2.001u)*1e6
let overshoot_pct = (peak/ib1-1)*100
let ok_margin_us = ok_delay_us - bias_start_us
let level_margin_us = level_delay_us - bias_start_us

echo "i_off_na = $&i_off_na"
echo "i_ib1_ua = $&i_ib1_ua"
echo "i_ib4_ua = $&i_ib4_ua"
echo "i_id1_ua = $&i_id1_ua"
echo "i_total_ua = $&i_total_ua"
echo "bias_start_us = $&bias_start_us"
echo "ok_delay_us = $&ok_delay_us"
echo "overshoot_pct = $&overshoot_pct"
echo "level_delay_us = $&level_delay_us"
echo "level_margin_us = $&level_margin_us"
echo "ok_margin_us = $&ok_margin_us"
echo "level_end_v = $&level_end"
echo "kick_end_v = $&kick_end"

* ------------------------------------------------------------ return ratio
op
let cut_nbias_err_mv = (v(cnb)-tran1.nbias_end)*1000
echo "cut_nbias_err_mv = $&cut_nbias_err_mv"
ac dec 20 1k 10G
let ratio = mag(v(cnb)/v(cgate))
let loop_gain_peak = vecmax(ratio)
let loop_gain_dc = ratio[0]
echo "loop_gain_peak = $&loop_gain_peak"
echo "loop_gain_dc = $&loop_gain_dc"
.endc
.end
