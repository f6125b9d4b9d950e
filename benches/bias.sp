bias reference start-up and currents
* ------------------------------------------------------------
*  bias.sp  cmp_bias start-up, output current and drain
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

.tran 2n 22u
.save v(OK) v(EN) v(HALF) v(xdut.level) i(VST) i(VM1) i(VM4) i(VM6)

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

* ------------------------------------------------------------ timing
let low = 0.9*ib1
let high = 1.1*ib1
meas tran tlow when i(VM1)=low cross=last
meas tran peak max i(VM1) from=2u to=22u
meas tran tok when v(OK)=v(HALF) rise=1
meas tran tlevel when v(xdut.level)=v(HALF) rise=1 from=2u
meas tran level_end find v(xdut.level) at=21u
let bias_start_us = (tlow-2.001u)*1e6
let ok_delay_us = (tok-2.001u)*1e6
let level_delay_us = (tlevel-2.001u)*1e6
let overshoot_pct = (peak/ib1-1)*100

* ------------------------------------------------------------ ready flag
* OK must come after the bias has settled to within 10 % of its final
* value. The level check alone trips on the rising edge, before the
* overshoot has died away, so its own margin is printed as well.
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
.endc
.end
