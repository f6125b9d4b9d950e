comparator delay through the plate dividers
* ------------------------------------------------------------
*  cmp.sp  CA read of a plate through sense
* ------------------------------------------------------------
.param vcell=0.4 over=0.01
.param tstep1=8u tstep2=9u

* The steps come 7 us after enable, because the comparator's own pbias node
* takes about 2.5 us to charge at slow_cold and a step before that reads
* the start-up, not the decision.

* ------------------------------------------------------------ supplies
VST  STOR   0 {vdd}
RST  STOR   VSTOR 20
VCP  VCMP   0 {vdd}
VBS  VBIAS  0 {vdd}
VSS  VSS    0 0
VCL  CELLS  0 {vcell}
RCL  CELLS  VCELL 50
VPL  PILOTS 0 {vcell/0.62}
RPL  PILOTS VPILOT 1k
VLC  VLOC   0 1.1
VEN  ENS    0 PWL(0 0 1u 0 1.002u {vdd})
REN  ENS    EN 1k
CEN  EN     0 5f

* ------------------------------------------------------------ plates
* TA leaves the share level (1.5 Vcell) for 10 mV below the 95 % point at
* the tap, then steps to 10 mV above it; BA is held by its bottom switch.
VTA  TAS 0 PWL(0 {1.5*vcell} {tstep1-1n} {1.5*vcell} {tstep1+1n} {0.95*vcell-2*over}
+              {tstep2-1n} {0.95*vcell-2*over} {tstep2+1n} {0.95*vcell+2*over})
RTA  TAS TA 100
VBA  BAS 0 0
RBA  BAS BA 100
VTB  TB  0 {vcell}
VBB  BB  0 0

* ------------------------------------------------------------ blocks
Xsense VCELL VPILOT VSTOR VLOC TA BA TB BB EN VS VR VTA VBA VTB VBB VE VL VSS EN sense
Xbias  EN OK VBIAS VSS VBIAS IB2 VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS EN cmp_bias
Xdut   VTA VBA OUT EN VCMP VSS IB2 cmp
CW     OUT 0 20f

* ------------------------------------------------------------ controller input gate
XMP  NEXT OUT VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XMN  NEXT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
VH   HALF 0 {vdd/2}

.csparam tstep1={tstep1}
.csparam tstep2={tstep2}
.tran 0.2n 10u
.save v(OUT) v(HALF) v(VTA) v(VBA) i(VCP) i(VST)

.control
run

* ------------------------------------------------------------ delays
meas tran tf when v(OUT)=v(HALF) fall=1 from=tstep1
meas tran tr when v(OUT)=v(HALF) rise=1 from=tstep2
let delay_fall_ns = (tf-tstep1)*1e9
let delay_ns = (tr-tstep2)*1e9
let delay_max_ns = delay_ns
if delay_fall_ns gt delay_ns
  let delay_max_ns = delay_fall_ns
end

* ------------------------------------------------------------ currents
meas tran icmpoff avg i(VCP) from=0.5u to=0.95u
meas tran icmp avg i(VCP) from=7.5u to=7.95u
meas tran istor avg i(VST) from=7.5u to=7.95u
let i_cmp_ua = -icmp*1e6
let i_cmp_off_na = -icmpoff*1e9
let i_sense_stor_ua = -istor*1e6

echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_sense_stor_ua = $&i_sense_stor_ua"
echo "i_cmp_off_na = $&i_cmp_off_na"
.endc
.end
