sense dividers, cell filter and enable threshold
* ------------------------------------------------------------
*  sense.sp  divider ratios, currents, VS filter, enable trip
* ------------------------------------------------------------
.param vcell=0.4 step=0.01
.param plo={0.52*vdd} phi={0.60*vdd}

* ------------------------------------------------------------ supplies
VST  STOR   0 {vdd}
RST  STOR   VSTOR 20
VBS  VBIAS  0 {vdd}
VSS  VSS    0 0
VLC  LOCS   0 1.1
RLC  LOCS   VLOC 100

* ------------------------------------------------------------ cell and pilot
* VCELL steps by 10 mV at 5 us for the filter. The pilot ramps up
* through the enable threshold from 10 to 490 us and back by 970 us.
* The enable comparator runs on 25 nA and VR carries 30 pF, so the
* thresholds are read from VR itself, and the ramp is slow enough that
* the comparator's lag stays under 0.2 % of the ratio.
VCL  CELLS  0 PWL(0 {vcell} 5u {vcell} 5.002u {vcell+step})
RCL  CELLS  VCELL 50
VPL  PILOTS 0 PWL(0 {plo} 10u {plo} 490u {phi} 970u {plo})
RPL  PILOTS VPILOT 1k

* ------------------------------------------------------------ plates
* held at the mean of their swing, Vcell above and below
VTA  TAS 0 {1.5*vcell}
RTA  TAS TA 100
VBA  BAS 0 {0.5*vcell}
RBA  BAS BA 100
VTB  TBS 0 {1.5*vcell}
RTB  TBS TB 100
VBB  BBS 0 {0.5*vcell}
RBB  BBS BB 100

* ------------------------------------------------------------ blocks
* The enable path is the macro's: the trickle line of cmp_bias feeds the
* enable comparator in the start-up block, and ENC moves the VE tap down
* by the hysteresis step. PD and CL are held low, and VLOC sits above
* VSTOR, so the backup switch stays off.
Xsense VCELL VPILOT VSTOR VLOC TA BA TB BB ENB VS VR VTA VBA VTB VBB VE VL VSS ENC sense
Xbias  ENB OK VBIAS VSS VBIAS VBIAS VBIAS IB4 VBIAS VBIAS VBIAS VBIAS VBIAS ENC cmp_bias
Xsu    VPILOT VLOC VBIAS VSS PDL OK VR CLL RSTN RUN ENB ENC VE IB4 startup
VPDL   PDL 0 0
VCLL   CLL 0 0
CWENB  ENB 0 30f
CWENC  ENC 0 40f
CWRST  RSTN 0 30f
CWRUN  RUN 0 300f

* ------------------------------------------------------------ start-up input gate
XMP  NEXT ENC VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XMN  NEXT ENC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
VH   HALF 0 {vdd/2}

.csparam plo={plo}
.csparam phi={phi}
.tran 5n 970u
.save v(VCELL) v(VPILOT) v(VSTOR) v(VLOC) v(VS) v(VR) v(VE) v(VL)
+ v(TA) v(BA) v(TB) v(BB) v(ENC) v(HALF)
+ i(VST) i(VCL) i(VPL) i(VLC) i(VTA) i(VBA) i(VTB) i(VBB)

.control
run

* ------------------------------------------------------------ ratios
meas tran vcell0 avg v(VCELL) from=4u to=4.9u
meas tran vpilot0 avg v(VPILOT) from=4u to=4.9u
meas tran vstor0 avg v(VSTOR) from=4u to=4.9u
meas tran vloc0 avg v(VLOC) from=4u to=4.9u
meas tran vs0 avg v(VS) from=4u to=4.9u
meas tran vr0 avg v(VR) from=4u to=4.9u
meas tran ve0 avg v(VE) from=4u to=4.9u
meas tran vl0 avg v(VL) from=4u to=4.9u
let k = (vr0/vpilot0)/(vs0/vcell0)
let ve_ratio = ve0/vstor0
meas tran istor0 avg i(VST) from=4u to=4.9u
let i_dim_stor_ua = -istor0*1e6
let vl_ratio = vl0/vloc0

* ------------------------------------------------------------ currents
* while running, with every divider on; the pilot ramp holds ENC high here
meas tran istor avg i(VST) from=488u to=490u
meas tran icell avg i(VCL) from=488u to=490u
meas tran ipilot avg i(VPL) from=488u to=490u
meas tran iloc avg i(VLC) from=488u to=490u
meas tran ita avg i(VTA) from=488u to=490u
meas tran iba avg i(VBA) from=488u to=490u
meas tran itb avg i(VTB) from=488u to=490u
meas tran ibb avg i(VBB) from=488u to=490u
meas tran ve1 avg v(VE) from=488u to=490u
meas tran vstor1 avg v(VSTOR) from=488u to=490u
let ve_run_ratio = ve1/vstor1
let i_sense_ua = -(istor+icell+ipilot+iloc)*1e6
let i_plates_ua = -(ita+iba+itb+ibb)*1e6
let p_sense_uw = -(istor*vstor1 + icell*vcell0 + ipilot*vpilot0 + iloc*vloc0)*1e6
let p_plates_uw = -(ita*1.5*vcell0 + iba*0.5*vcell0 + itb*1.5*vcell0 + ibb*0.5*vcell0)*1e6

* ------------------------------------------------------------ cell filter
meas tran vs1 avg v(VS) from=9u to=9.9u
let vs63 = vs0 + 0.632*(vs1-vs0)
meas tran t63 when v(VS)=vs63 rise=1 from=5u
let vs_tau_us = (t63-5.001u)*1e6

* ------------------------------------------------------------ enable threshold
* Vpilot at each crossing is VR over the pilot divider's measured ratio
meas tran ton when v(ENC)=v(HALF) rise=1 from=10u to=490u
meas tran toff when v(ENC)=v(HALF) fall=1 from=490u to=970u
meas tran vron find v(VR) at=ton
meas tran vroff find v(VR) at=toff
meas tran vst_on find v(VSTOR) at=ton
meas tran vst_off find v(VSTOR) at=toff
let pon = vron*vpilot0/vr0
let poff = vroff*vpilot0/vr0
let ce_on_ratio = 1.86*pon/vst_on
let ce_off_ratio = 1.86*poff/vst_off
let ce_hyst_pct = (pon-poff)/poff*100

echo "k = $&k"
echo "ve_ratio = $&ve_ratio"
echo "ve_run_ratio = $&ve_run_ratio"
echo "vl_ratio = $&vl_ratio"
echo "i_dim_stor_ua = $&i_dim_stor_ua"
echo "i_sense_ua = $&i_sense_ua"
echo "i_plates_ua = $&i_plates_ua"
echo "p_sense_uw = $&p_sense_uw"
echo "p_plates_uw = $&p_plates_uw"
echo "vs_tau_us = $&vs_tau_us"
echo "ce_on_vpilot_v = $&pon"
echo "ce_off_vpilot_v = $&poff"
echo "ce_on_ratio = $&ce_on_ratio"
echo "ce_off_ratio = $&ce_off_ratio"
echo "ce_hyst_pct = $&ce_hyst_pct"
.endc
.end
