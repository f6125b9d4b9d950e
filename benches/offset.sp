comparator offsets at their taps
* ------------------------------------------------------------
*  offset.sp  input-referred offset of CM, CA, CB, CL and CE
* ------------------------------------------------------------
.param swing = 0.02
.param span  = 0.020
.param tau   = 11u

* The five comparators sit on the sense taps they use in the macro and are
* wired to the bias and start-up blocks as there. Each input difference is
* swept as a slow triangle, and the offset is the mean of the rising and
* falling trip points, read between the two input nodes, so hysteresis and
* delay cancel and the divider ratios are left out.
*
* Power-down is released at 0.2 us. CM, CA, CB and CL are swept from 20 to
* 40 us at full light, after the bias is ready at every corner. From 40 us
* the pilot falls until CE drops the enable and then rises until CE sets it
* again.
*
* CE's hysteresis is the step that ENC makes in the VE tap. In a slow sweep
* CE trips at VE plus its offset both ways, so ce_hyst_mv is VE at the
* rising trip less VE at the falling trip. Across the inputs the two trips
* differ only by the ramp lag of the trickle-biased comparator.

* ------------------------------------------------------------ operating point
* Ratios of the sense block: VS is half the cell, VR 9/29 of the pilot, VL
* a fifth of VLOC and VBA (BA + 0.95 Vcell)/2 less its 20-unit leg. VE is
* 11/62 of storage while ENC is high, and REH (0.21 unit) below the tap
* raises it while ENC is low. CM tracks VR from the pilot's open-circuit
* voltage at full light, and CL then decides VLOC-ready with VLOC above
* VSTOR, so the backup switch stays off.
.param voc    = 0.652
.param vr0    = {voc*9/29}
.param vcell0 = {2*vr0}
.param vba0   = {vcell0*(20/21)/(20/21+62.6/59.4)}
.param reh    = {25/118.8}
.param ve_on  = {vdd*(11+reh)/(62+reh)}
.param ve_run = {vdd*11/62}

* ------------------------------------------------------------ supplies
VST  STOR   0 {vdd}
RST  STOR   VSTOR 20
VSS  VSS    0 0
VPD  PDS    0 PWL(0 {vdd} 0.2u {vdd} 0.202u 0)
RPD  PDS    PD 1k
VLC  LOCS   0 {5*vr0}
RLC  LOCS   VLOC 100

* ------------------------------------------------------------ sweeps
* CM and CL: VS from the cell, 20 to 40 us, VL level with VS
VCL  CELLS  0 PWL(0 {vcell0-2*swing} 20u {vcell0-2*swing} 30u {vcell0+2*swing} 40u {vcell0-2*swing})
RCL  CELLS  VCELL 50
* CA and CB: the top plate through its halving tap, 20 to 40 us, against
* the cell, so that the difference moves. BA and BB at 0
VTA  TAS    0 PWL(0 {2*vba0+2*swing} 20u {2*vba0+2*swing} 30u {2*vba0-2*swing} 40u {2*vba0+2*swing})
RTA  TAS    TA 100
VTB  TBS    0 PWL(0 {2*vba0+2*swing} 20u {2*vba0+2*swing} 30u {2*vba0-2*swing} 40u {2*vba0+2*swing})
RTB  TBS    TB 100
VBA  BA     0 0
VBB  BB     0 0
* CE: VR falls from span above ve_on to span below ve_run and rises back.
* VR carries 30 pF behind the pilot divider (about 11 us), so the pilot
* leads each segment by tau times its slope. The lead is the largest that
* keeps the pilot above pmin, 30 to 45 mV over the light threshold, so the
* segments are short with storage at 0.95 V and long at 0.85 V. VR then
* holds at the top for 10 us, because a part with a large offset trips late
* on the faster ramp.
.param pmin = 0.40
.param va   = {ve_on+span}
.param vb   = {ve_run-span}
.param t1   = 7u
.param s1   = {tau*(vr0-va)/t1}
.param s2   = {vb-pmin*9/29}
.param t2   = {tau*(va-vb)/s2}
.param tb   = {40u+t1}
.param tc   = {tb+t2}
.param td   = {tc+t2}
.param te   = {td+10u}
.csparam tfall = {tc}
.csparam tend  = {te}
VPL  PILOTS 0 PWL(0 {vr0*29/9} 40u {vr0*29/9} 40.01u {(vr0-s1)*29/9}
+ {tb} {(va-s1)*29/9} {tb+10n} {(va-s2)*29/9} {tc} {(vb-s2)*29/9}
+ {tc+10n} {(vb+s2)*29/9} {td} {(va+s2)*29/9}
+ {td+10n} {va*29/9} {te} {va*29/9})
RPL  PILOTS VPILOT 1k

* ------------------------------------------------------------ blocks
Xsense VCELL VPILOT VSTOR VLOC TA BA TB BB ENB VS VR VTA VBA VTB VBB VE VL VSS ENC sense
Xbias  ENB OK VSTOR VSS IB1 IB2 IB3 IB4 IB5 ID1 ID2 ID3 ID4 ENC cmp_bias
RW4    IB4 IBE 10
Xsu    VPILOT VLOC VSTOR VSS PD OK VR CL RSTN RUN ENB ENC VE IBE startup
XCM    VS  VR  CM ENC VSTOR VSS IB1 DIM cmp_track
XCA    VTA VBA CA ENC VSTOR VSS IB2 cmp
XCB    VTB VBB CB ENC VSTOR VSS IB3 cmp
XCL    VL  VS  CL ENC VSTOR VSS IB5 cmp

* ------------------------------------------------------------ wire loads
CWM    CM   0 20f
CWA    CA   0 20f
CWB    CB   0 20f
CWL    CL   0 20f
CWD    DIM  0 20f
CWOK   OK   0 20f
CWENB  ENB  0 30f
CWENC  ENC  0 40f
CWRST  RSTN 0 30f
CWRUN  RUN  0 300f
VH     HALF 0 {vdd/2}

.tran 5n {te}
.save v(CM) v(CA) v(CB) v(CL) v(xsu.ce) v(HALF) v(VS) v(VR) v(VE) v(VL)
+ v(VTA) v(VBA) v(VTB) v(VBB) v(VPILOT)

.control
run

* ------------------------------------------------------------ trip points
* each trip is the input difference (INP minus INN) where OUT crosses half
let dcm = v(VS)-v(VR)
let dcl = v(VL)-v(VS)
let dca = v(VTA)-v(VBA)
let dcb = v(VTB)-v(VBB)
let dce = v(VR)-v(VE)
meas tran cm_up  find dcm when v(CM)=v(HALF) rise=1 from=20u to=30u
meas tran cm_dn  find dcm when v(CM)=v(HALF) fall=1 from=30u to=40u
meas tran cl_up  find dcl when v(CL)=v(HALF) fall=1 from=20u to=30u
meas tran cl_dn  find dcl when v(CL)=v(HALF) rise=1 from=30u to=40u
meas tran ca_up  find dca when v(CA)=v(HALF) fall=1 from=20u to=30u
meas tran ca_dn  find dca when v(CA)=v(HALF) rise=1 from=30u to=40u
meas tran cb_up  find dcb when v(CB)=v(HALF) fall=1 from=20u to=30u
meas tran cb_dn  find dcb when v(CB)=v(HALF) rise=1 from=30u to=40u
meas tran ce_dn  find dce when v(xsu.ce)=v(HALF) fall=1 from=40u to=$&tfall
meas tran ce_up  find dce when v(xsu.ce)=v(HALF) rise=1 from=$&tfall to=$&tend
meas tran ve_dn  find v(VE) when v(xsu.ce)=v(HALF) fall=1 from=40u to=$&tfall
meas tran ve_up  find v(VE) when v(xsu.ce)=v(HALF) rise=1 from=$&tfall to=$&tend
meas tran vs_cm  find v(VS) at=30u
meas tran pilot_low min v(VPILOT) from=40u to=$&tend

let cm_mv = (cm_up+cm_dn)*500
let ca_mv = (ca_up+ca_dn)*500
let cb_mv = (cb_up+cb_dn)*500
let cl_mv = (cl_up+cl_dn)*500
let ce_mv = (ce_up+ce_dn)*500
let cm_hyst_mv = (cm_up-cm_dn)*1000
let ce_hyst_mv = (ve_up-ve_dn)*1000

echo "cm_mv = $&cm_mv"
echo "ca_mv = $&ca_mv"
echo "cb_mv = $&cb_mv"
echo "cl_mv = $&cl_mv"
echo "ce_mv = $&ce_mv"
echo "cm_hyst_mv = $&cm_hyst_mv"
echo "ce_hyst_mv = $&ce_hyst_mv"
echo "cm_common_v = $&vs_cm"
echo "pilot_min_v = $&pilot_low"
.endc
.end
