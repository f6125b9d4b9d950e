comparator common-mode range at the low supply
* ------------------------------------------------------------
*  cmp_cm.sp  cmp offset and delay against common mode
* ------------------------------------------------------------
.param vsup=0.85 over=0.01

* ------------------------------------------------------------ supplies
VCP  VCMP  0 {vsup}
VBS  VBIAS 0 {vsup}
VSS  VSS   0 0
VEN  ENS   0 {vsup}
REN  ENS   EN 1k
CEN  EN    0 5f

* ------------------------------------------------------------ inputs
* INN sits at the common mode; INP adds a difference that holds -10 mV,
* steps to +10 mV and back, then ramps through the threshold both ways.
VCM  CMN  0 DC 0.2
RINN CMN  INN 1k
VD   INPS CMN PWL(0 {-over} 2.999u {-over} 3.001u {over} 3.999u {over} 4.001u {-over}
+                 5u {-over} 5.001u {-2*over} 15u {2*over} 25u {-2*over})
RINP INPS INP 1k

* ------------------------------------------------------------ blocks
Xbias EN OK VBIAS VSS IB1 VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS EN cmp_bias
Xdut  INP INN OUT EN VCMP VSS IB1 cmp
CW    OUT 0 20f

* ------------------------------------------------------------ controller input gate
XMP  NEXT OUT VCMP VCMP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XMN  NEXT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.csparam vsup={vsup}
.tran 0.5n 25u
.save v(OUT) v(INP) v(INN)

.control
let cms = vector(6)*0.05 + 0.1
let ncm = length(cms)
let good = vector(ncm)*0
let cm_lo_v = -1
let cm_hi_v = -1
let offset_max_mv = 0
let offset_cm200_mv = 0
let hysteresis_cm200_mv = 0
let delay_cm200_ns = 0
let index = 0

while index lt ncm
  let cm = cms[index]
  alter vcm dc = $&cm
  tran 0.5n 25u
  let half = vsup/2

* ---------------------------------------------------------- delays
  let tr = 1
  let tf = 1
  meas tran tr when v(out)=$&half rise=1 from=3u to=3.9u
  meas tran tf when v(out)=$&half fall=1 from=4u to=4.9u
  let delay_rise = (tr-3u)*1e9
  let delay_fall = (tf-4u)*1e9
  let delay_worst = delay_rise
  if delay_fall gt delay_rise
    let delay_worst = delay_fall
  end

* ---------------------------------------------------------- thresholds
* the difference is a known ramp of 4 mV/us, so time gives voltage
  let tup = 1
  let tdown = 1
  meas tran tup when v(out)=$&half rise=1 from=5.1u to=15u
  meas tran tdown when v(out)=$&half fall=1 from=15u to=25u
  let trip_up_mv = (-2*0.01 + (tup-5u)*4e3)*1e3
  let trip_down_mv = (2*0.01 - (tdown-15u)*4e3)*1e3
  let offset_mv = (trip_up_mv + trip_down_mv)/2
  let hysteresis_mv = trip_up_mv - trip_down_mv
  let cm_mv = cm*1000
  echo "delay_max_ns_cm$&cm_mv = $&delay_worst"
  echo "offset_mv_cm$&cm_mv = $&offset_mv"
  echo "hysteresis_mv_cm$&cm_mv = $&hysteresis_mv"

* ---------------------------------------------------------- range
  let ok = 0
  if tr lt 1 and tf lt 1 and tup lt 1 and tdown lt 1
    if delay_worst lt 60 and abs(offset_mv) lt 10
      let ok = 1
    end
  end
  let good[index] = ok
  if ok eq 1
    if cm_lo_v lt 0
      let cm_lo_v = cm
    end
    let cm_hi_v = cm
  end
  if tup lt 1 and tdown lt 1
    if abs(offset_mv) gt offset_max_mv
      let offset_max_mv = abs(offset_mv)
    end
    if abs(cm-0.2) lt 1e-3
      let offset_cm200_mv = offset_mv
      let hysteresis_cm200_mv = hysteresis_mv
      let delay_cm200_ns = delay_worst
    end
  end
  let index = index + 1
end

let cm_points_ok = 0
let index = 0
while index lt ncm
  let cm_points_ok = cm_points_ok + good[index]
  let index = index + 1
end
echo "cm_points_ok = $&cm_points_ok"
if cm_lo_v ge 0
  echo "cm_lo_v = $&cm_lo_v"
  echo "cm_hi_v = $&cm_hi_v"
end
echo "offset_max_mv = $&offset_max_mv"

* a missing threshold at 0.2 V leaves these out, which fails the bench
if delay_cm200_ns gt 0
  echo "offset_mv = $&offset_cm200_mv"
  echo "hysteresis_mv = $&hysteresis_cm200_mv"
  echo "delay_max_ns = $&delay_cm200_ns"
end
.endc
.end
