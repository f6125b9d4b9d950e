comparator offsets at their taps
* ------------------------------------------------------------
*  offset.sp  input-referred offset of CM, CA, CB and CL
* ------------------------------------------------------------
.param swing=0.02

* The four comparators sit on the sense taps they use in the macro, each
* fed from its own bias line. Each input difference is swept as a slow
* triangle, and the offset is the mean of the rising and falling trip
* points, read between the two input nodes, so hysteresis and delay cancel
* and the divider ratios are left out. The enable comparator lives in the
* start-up block and is not swept here.

* ------------------------------------------------------------ operating point
.param ve0    = {vdd*891/5176}
.param vpilot = {ve0*29/9}
.param vba0   = {2*ve0*56.57/119.17}

* ------------------------------------------------------------ supplies
VST  STOR   0 {vdd}
RST  STOR   VSTOR 20
VSS  VSS    0 0
VEN  ENS    0 PWL(0 0 1u 0 1.002u {vdd})
REN  ENS    EN 1k
CEN  EN     0 5f

* ------------------------------------------------------------ sweeps
* CM and CL: VS from the cell, 4 to 24 us
VCL  CELLS  0 PWL(0 {2*ve0-2*swing} 4u {2*ve0-2*swing} 14u {2*ve0+2*swing} 24u {2*ve0-2*swing})
RCL  CELLS  VCELL 50
VPL  PILOTS 0 {vpilot}
RPL  PILOTS VPILOT 1k
* CL: VL a fifth of VLOC, level with VS
VLC  VLOC   0 {5*ve0}
* CA and CB: the top plate through its halving tap, 4 to 24 us, against the
* cell, so that the difference moves. BA and BB at 0
VTA  TAS    0 PWL(0 {2*vba0+2*swing} 4u {2*vba0+2*swing} 14u {2*vba0-2*swing} 24u {2*vba0+2*swing})
RTA  TAS    TA 100
VTB  TBS    0 PWL(0 {2*vba0+2*swing} 4u {2*vba0+2*swing} 14u {2*vba0-2*swing} 24u {2*vba0+2*swing})
RTB  TBS    TB 100
VBA  BA     0 0
VBB  BB     0 0

* ------------------------------------------------------------ blocks
Xsense VCELL VPILOT VSTOR VLOC TA BA TB BB EN VS VR VTA VBA VTB VBB VE VL VSS EN sense
Xbias  EN OK VSTOR VSS IB1 IB2 IB3 IB4 IB5 ID1 ID2 ID3 ID4 EN cmp_bias
XCM    VS  VR  CM EN VSTOR VSS IB1 DIM cmp_track
XCA    VTA VBA CA EN VSTOR VSS IB2 cmp
XCB    VTB VBB CB EN VSTOR VSS IB3 cmp
XCL    VL  VS  CL EN VSTOR VSS IB5 cmp
CWM    CM  0 20f
CWA    CA  0 20f
CWB    CB  0 20f
CWL    CL  0 20f
CWD    DIM 0 20f
VH     HALF 0 {vdd/2}

.tran 5n 24u
.save v(CM) v(CA) v(CB) v(CL) v(HALF) v(VS) v(VR) v(VTA) v(VBA) v(VTB) v(VBB) v(VE) v(VL)

.control
run

* ------------------------------------------------------------ trip points
* each trip is the input difference (INP minus INN) where OUT crosses half
let dcm = v(VS)-v(VR)
let dcl = v(VL)-v(VS)
let dca = v(VTA)-v(VBA)
let dcb = v(VTB)-v(VBB)
meas tran cm_up  find dcm when v(CM)=v(HALF) rise=1 from=4u  to=14u
meas tran cm_dn  find dcm when v(CM)=v(HALF) fall=1 from=14u to=24u
meas tran cl_up  find dcl when v(CL)=v(HALF) fall=1 from=4u  to=14u
meas tran cl_dn  find dcl when v(CL)=v(HALF) rise=1 from=14u to=24u
meas tran ca_up  find dca when v(CA)=v(HALF) fall=1 from=4u  to=14u
meas tran ca_dn  find dca when v(CA)=v(HALF) rise=1 from=14u to=24u
meas tran cb_up  find dcb when v(CB)=v(HALF) fall=1 from=4u  to=14u
meas tran cb_dn  find dcb when v(CB)=v(HALF) rise=1 from=14u to=24u
meas tran vs_cm  find v(VS) at=14u

let cm_mv = (cm_up+cm_dn)*500
let ca_mv = (ca_up+ca_dn)*500
let cb_mv = (cb_up+cb_dn)*500
let cl_mv = (cl_up+cl_dn)*500
let cm_hyst_mv = (cm_up-cm_dn)*1000

echo "cm_mv = $&cm_mv"
echo "ca_mv = $&ca_mv"
echo "cb_mv = $&cb_mv"
echo "cl_mv = $&cl_mv"
echo "cm_hyst_mv = $&cm_hyst_mv"
echo "cm_common_v = $&vs_cm"
.endc
.end
