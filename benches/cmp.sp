comparator delay through the plate dividers
* ------------------------------------------------------------
*  cmp.sp  cmp read of a plate through sense
* ------------------------------------------------------------
.param vcell=0.4 over=0.01

* sources with their impedances
VST  STOR 0 {vdd}
RST  STOR VSTOR 20
VSS  VSS 0 0
VCP  VCMP 0 {vdd}
VCL  CELLS 0 {vcell}
RCL  CELLS VCELL 50
VPL  PILOTS 0 {vcell/0.62}
RPL  PILOTS VPILOT 1k
VLC  VLOC 0 1.1
VEN  EN 0 {vdd}

* plate A leaves the share level, 10 mV below and then above the threshold
VTA  TAS 0 PWL(0 {1.5*vcell} 1u {1.5*vcell} 1.002u {0.95*vcell-2*over} 2u {0.95*vcell-2*over} 2.002u {0.95*vcell+2*over})
RTA  TAS TA 100
VBA  BAS 0 0
RBA  BAS BA 100
VTB  TB 0 {vcell}
VBB  BB 0 0

Xsense VCELL VPILOT VSTOR VLOC TA BA TB BB EN VS VR VTA VBA VTB VBB VE VL sense
IB   IB 0 1u
Xdut VTA VBA OUT EN VCMP VSS IB cmp
CW   OUT 0 20f

* next stage, a logic inverter
XMP  NEXT OUT VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XMN  NEXT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
VH   HALF 0 {vdd/2}

.tran 0.2n 3u
.save v(OUT) v(HALF) v(VTA) v(VBA) i(VCP) i(VST)

.control
run
meas tran tf when v(OUT)=v(HALF) fall=1 from=1u
meas tran tr when v(OUT)=v(HALF) rise=1 from=2u
meas tran icmp avg i(VCP) from=0.5u to=0.99u
meas tran istor avg i(VST) from=0.5u to=0.99u
let delay_fall_ns = (tf-1.001u)*1e9
let delay_ns = (tr-2.001u)*1e9
let i_cmp_ua = -icmp*1e6
let i_sense_stor_ua = -istor*1e6
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_sense_stor_ua = $&i_sense_stor_ua"
.endc
.end
