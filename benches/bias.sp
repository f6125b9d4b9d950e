bias references start-up, currents, ready flag and loop gains
* ------------------------------------------------------------
*  bias.sp  cmp_bias start-up, ready flag, drain and return ratios
* ------------------------------------------------------------

* supply and enables
* EN starts the trickle core at 2 us and ENC the full core at 12 us, as
* in the macro, where CE decides after the trickle core has settled.
* ENC falls at 32 us for the Dim current and rises again at 42 us.
VST  STOR 0 {vdd}
RST  STOR VSTOR 20
VSS  VSS 0 0
VEN  ENS 0 PWL(0 0 2u 0 2.002u {vdd})
REN  ENS EN 1k
CEN  EN 0 5f
VENC ENCS 0 PWL(0 0 12u 0 12.002u {vdd} 32u {vdd} 32.002u 0 42u 0 42.002u {vdd})
RENC ENCS ENC 1k
CENC ENC 0 5f

Xdut EN OK VSTOR VSS IB1 IB2 IB3 IB4 IB5 ID1 ID2 ID3 ID4 ENC cmp_bias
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

* the enable comparator's line ends on a small diode, as in the start-up block
VM4 D4 IB4 0
XL4 D4 D4 VSTOR VSTOR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 mult=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
CL4 D4 0 10f
VH   HALF 0 {vdd/2}

* ------------------------------------------------------------ loop cuts
* A loop cannot be opened inside the cell, so each core is repeated here
* with the gate of its ratio device cut from its nbias. A 1 GH inductor
* closes the cut at DC, so the copy keeps its own operating point, and a
* 1 F capacitor injects the test signal at the gate. A second ratio device
* whose gate stays on nbias keeps the load of the cut gate; its drain and
* source follow pbias and the degeneration node through unity buffers and
* add no current to the core. Every other gate on nbias and pbias is
* repeated at its size in the sheet, and these lines must follow any
* change of the cores or their loads. The copies have no kick, so a
* nodeset steers each off the zero-current point, and the nbias error
* figures show that each sits where the cell settles.

* full core with the cut, on its own supply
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

ECPB  cpbr 0 cpb 0 1
ECDG  cdgr 0 cdeg 0 1
XCN2R cpbr cnb cdgr VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* other gates on the full nbias: sinks IB1 to IB3, IB5, ID1 to ID4, level leg, kick release
VSNK  SINK 0 0.5
XCS1 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS2 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS3 SINK cnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 mult=1 m=1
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

* other gates on the full pbias: ramp source and level copy
VSRC  SRC 0 0.4
XCOK SRC cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 mult=1 m=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XCLP SRC cpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=2.1 L=1 nf=1 mult=1 m=1
+ ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.138 nrs=0.138 sa=0 sb=0 sd=0

* trickle core with the cut
XTP1 tnb tpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.05 nf=1 mult=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XTP2 tpb tpb CSTOR CSTOR sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.05 nf=1 mult=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XTN1 tnb tnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8.4 nf=1 mult=4 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XTN2 tpb tgate tdeg VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8.4 nf=1 mult=16 m=16
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XTRD  VSS  tdeg VSS sky130_fd_pr__res_high_po W=0.35 L=510 mult=1
CT1   tnb  0 2f
CT2   tpb  0 2f
CT3   tdeg 0 2f
XCTN  tnb 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCTP  tpb CSTOR sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
LTCUT tnb  tgate 1G
CTINJ tgate TTEST 1
VTTEST TTEST 0 dc 0 ac 1
.nodeset v(tnb)=0.49 v(tpb)=0.6

ETPB  tpbr 0 tpb 0 1
ETDG  tdgr 0 tdeg 0 1
XTN2R tpbr tnb tdgr VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8.4 nf=1 mult=16 m=16
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* other gates on the trickle nbias: kick release and CE's sink
XTSD SINK tnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XTS4 SINK tnb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8.4 nf=1 mult=2 m=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.tran 2n 52u
.save v(OK) v(EN) v(ENC) v(HALF) v(xdut.level) v(xdut.kick) v(xdut.tkick)
+ v(xdut.nbias) v(xdut.tnbias) i(VST) i(VM1) i(VM4) i(VM6) v(cnb) v(cgate) v(tnb) v(tgate)

.control
* The 1 GH and 1 F of the cuts stall the transient, so the copies run it
* closed through small values and get their cuts back for the op and ac.
alter lcut = 1n
alter cinj = 1f
alter ltcut = 1n
alter ctinj = 1f
run
alter lcut = 1G
alter cinj = 1
alter ltcut = 1G
alter ctinj = 1

* ------------------------------------------------------------ off state
meas tran ioff avg i(VST) from=1u to=1.9u
let i_off_na = -ioff*1e9

* ------------------------------------------------------------ Dim, trickle core alone
meas tran idim avg i(VST) from=10u to=11.9u
meas tran ib4 avg i(VM4) from=10u to=11.9u
let i_dim_ua = -idim*1e6
let i_ib4_na = ib4*1e9

* ------------------------------------------------------------ both cores
meas tran ib1 avg i(VM1) from=30u to=32u
meas tran ib4on avg i(VM4) from=30u to=32u
meas tran id1 avg i(VM6) from=30u to=32u
meas tran ion avg i(VST) from=30u to=32u
let i_ib1_ua = ib1*1e6
let i_id1_ua = id1*1e6
let i_total_ua = -ion*1e6
let ib4_change_pct = (ib4on/ib4-1)*100

* ------------------------------------------------------------ settling and ready
* A line has started once it stays within 10 % of its final value, so
* the last crossing of either bound counts.
let low4 = 0.9*ib4
let high4 = 1.1*ib4
meas tran tlow4 when i(VM4)=low4 cross=last from=2u to=11.9u
meas tran peak4 max i(VM4) from=2u to=11.9u
let tsettle4 = tlow4
if peak4 gt high4
  meas tran thigh4 when i(VM4)=high4 cross=last from=2u to=11.9u
  if thigh4 gt tlow4
    let tsettle4 = thigh4
  end
end
meas tran ib4min min i(VM4) from=12u to=32u
meas tran ib4max max i(VM4) from=12u to=32u
let ce_line_dip_pct = (ib4min/ib4-1)*100
let ce_line_rise_pct = (ib4max/ib4-1)*100

let low = 0.9*ib1
let high = 1.1*ib1
meas tran tlow when i(VM1)=low cross=last from=12u to=32u
meas tran peak max i(VM1) from=12u to=32u
let tsettle = tlow
if peak gt high
  meas tran thigh when i(VM1)=high cross=last from=12u to=32u
  if thigh gt tlow
    let tsettle = thigh
  end
end
meas tran tok when v(OK)=v(HALF) rise=1 from=12u
meas tran tlevel when v(xdut.level)=v(HALF) rise=1 from=12u
meas tran level_end find v(xdut.level) at=31u
meas tran kick_end find v(xdut.kick) at=31u
meas tran tkick_end find v(xdut.tkick) at=31u
meas tran nbias_end find v(xdut.nbias) at=31u
meas tran tnbias_end find v(xdut.tnbias) at=31u
let ce_line_start_us = (tsettle4-2.001u)*1e6
let bias_start_us = (tsettle-12.001u)*1e6
let ok_delay_us = (tok-12.001u)*1e6
let level_delay_us = (tlevel-12.001u)*1e6
let overshoot_pct = (peak/ib1-1)*100
let ok_margin_us = ok_delay_us - bias_start_us
let level_margin_us = level_delay_us - bias_start_us

* second start of the full core
meas tran ib1b avg i(VM1) from=50u to=52u
let lowb = 0.9*ib1b
meas tran tlowb when i(VM1)=lowb cross=last from=42u to=52u
meas tran tokb when v(OK)=v(HALF) rise=1 from=42u
let restart_us = (tlowb-42.001u)*1e6
let ok_restart_margin_us = (tokb-42.001u)*1e6 - restart_us

echo "i_off_na = $&i_off_na"
echo "i_dim_ua = $&i_dim_ua"
echo "i_ib4_na = $&i_ib4_na"
echo "ce_line_start_us = $&ce_line_start_us"
echo "ce_line_dip_pct = $&ce_line_dip_pct"
echo "ce_line_rise_pct = $&ce_line_rise_pct"
echo "ib4_change_pct = $&ib4_change_pct"
echo "i_ib1_ua = $&i_ib1_ua"
echo "i_id1_ua = $&i_id1_ua"
echo "i_total_ua = $&i_total_ua"
echo "bias_start_us = $&bias_start_us"
echo "ok_delay_us = $&ok_delay_us"
echo "overshoot_pct = $&overshoot_pct"
echo "level_delay_us = $&level_delay_us"
echo "level_margin_us = $&level_margin_us"
echo "ok_margin_us = $&ok_margin_us"
echo "restart_us = $&restart_us"
echo "ok_restart_margin_us = $&ok_restart_margin_us"
echo "level_end_v = $&level_end"
echo "kick_end_v = $&kick_end"
echo "tkick_end_v = $&tkick_end"

* ------------------------------------------------------------ return ratios
op
let cut_nbias_err_mv = (v(cnb)-tran1.nbias_end)*1000
let cut_tnbias_err_mv = (v(tnb)-tran1.tnbias_end)*1000
echo "cut_nbias_err_mv = $&cut_nbias_err_mv"
echo "cut_tnbias_err_mv = $&cut_tnbias_err_mv"
ac dec 20 1k 10G
let ratio = mag(v(cnb)/v(cgate))
let tratio = mag(v(tnb)/v(tgate))
let full_gain_peak = vecmax(ratio)
let trickle_gain_peak = vecmax(tratio)
let loop_gain_peak = full_gain_peak
if trickle_gain_peak gt full_gain_peak
  let loop_gain_peak = trickle_gain_peak
end
echo "full_gain_peak = $&full_gain_peak"
echo "trickle_gain_peak = $&trickle_gain_peak"
echo "loop_gain_peak = $&loop_gain_peak"
.endc
.end
