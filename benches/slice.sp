slice -- one pwr_slice at a fixed switching rate
* ------------------------------------------------------------------
* slice.sp  slice output impedance and bottom-plate loss
* ------------------------------------------------------------------

.param share  = 1
.param vcell  = 0.403
.param vlocal = 1.15
.param period = 500n
.param tphase = 217.5n
.param tshare = 25n
.param tdead  = 2.5n
.param tedge  = 1n
.csparam tstop  = 12u
.csparam tfrom  = 4u
.csparam tend1  = {10u + tdead + tphase - tedge}

* plate levels: before each lift, at the end of it, in the last cycles
.csparam liftb  = {tdead}
.csparam topb   = {tdead + tphase - 2*tedge}
.csparam lifta  = {3*tdead + tphase + tshare}
.csparam topa   = {3*tdead + 2*tphase + tshare - 2*tedge}

* supplies
Vcell  cellsrc 0 dc {vcell}
Rcell  cellsrc vcell 1
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc vstor 20
Vloc   locsrc 0 dc {vlocal}
Rloc   locsrc vloc 50
Vrun   runsrc 0 dc {vdd}
Rrun   runsrc run 100

* phases S1, S2, S3, S4 with dead times
Vp1 p1src 0 pulse(0 {vdd} {tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp3 p3src 0 pulse(0 {vdd} {tdead+tphase+tdead+tshare+tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp2 p2src 0 pulse(0 {vdd*share} {tdead+tphase+tdead} {tedge} {tedge} {tshare-tedge} {period/2})
Rp1 p1src p1 100
Rp2 p2src p2 100
Rp3 p3src p3 100

Xdut vcell vstor vloc 0 p1 p2 p3 run ta ba tb bb pwr_slice

.control
set num_threads=1
save v(vcell) v(vstor) v(p2) v(ta) v(ba) v(bb) v(xdut.b2a) v(xdut.b2b) i(vcell) i(vstor)

* ---------------------------------------------------------------- with share pulse
tran 0.5n $&tstop 0 0.5n

meas tran icell avg i(vcell) from=$&tfrom to=$&tstop
meas tran istor avg i(vstor) from=$&tfrom to=$&tstop
meas tran vpin avg v(vstor) from=$&tfrom to=$&tstop
meas tran vin avg v(vcell) from=$&tfrom to=$&tstop
let iin  = -icell
let iout = istor
let rout = (3*vin - vpin)/iout
let eff  = iout*vpin/(iin*vin)*100
let ioutma = iout*1e3
echo "rout_ohm = $&rout"
echo "iout_ma = $&ioutma"
echo "slice_eff_pct = $&eff"
let loss = iin*vin - iout*vpin
set lossshare = $&loss

* charge of C1A at the end of its P1, against the cell voltage
meas tran ta1 find v(ta) at=$&tend1
meas tran ba1 find v(ba) at=$&tend1
meas tran vc1 find v(vcell) at=$&tend1
let charge = (ta1 - ba1)/vc1*100
echo "charge_pct = $&charge"

* Each plate's lift from its level before its stacking phase to the end of
* it, weighted by the level it is lifted to (VCELL for BA and BB, twice that
* for B2A and B2B). The wells are the bulk of each plate's capacitance, and
* the extraction gives them as fixed capacitors, so the lifts scale the
* charge that the drivers draw.
let lift = 0
foreach start 10 10.5 11 11.5
  let t0 = $start*1e-6
  let tl = t0 + liftb
  let tt = t0 + topb
  meas tran vb0 find v(bb) at=$&tl
  meas tran vb1 find v(bb) at=$&tt
  meas tran v2b0 find v(xdut.b2b) at=$&tl
  meas tran v2b1 find v(xdut.b2b) at=$&tt
  let tl = t0 + lifta
  let tt = t0 + topa
  meas tran va0 find v(ba) at=$&tl
  meas tran va1 find v(ba) at=$&tt
  meas tran v2a0 find v(xdut.b2a) at=$&tl
  meas tran v2a1 find v(xdut.b2a) at=$&tt
  let lift = lift + (va1 - va0) + (vb1 - vb0) + 2*(v2a1 - v2a0) + 2*(v2b1 - v2b0)
end
set liftshare = $&lift

* ---------------------------------------------------------------- share pulse held low
alterparam share = 0
reset
save v(vcell) v(vstor) v(p2) v(ba) v(bb) v(xdut.b2a) v(xdut.b2b) i(vcell) i(vstor)
tran 0.5n $&tstop 0 0.5n

meas tran icell avg i(vcell) from=$&tfrom to=$&tstop
meas tran istor avg i(vstor) from=$&tfrom to=$&tstop
meas tran vpin avg v(vstor) from=$&tfrom to=$&tstop
meas tran vin avg v(vcell) from=$&tfrom to=$&tstop
meas tran p2_high max v(p2) from=$&tfrom to=$&tstop
let lossnoshare = -icell*vin - istor*vpin

let lift = 0
foreach start 10 10.5 11 11.5
  let t0 = $start*1e-6
  let tl = t0 + liftb
  let tt = t0 + topb
  meas tran vb0 find v(bb) at=$&tl
  meas tran vb1 find v(bb) at=$&tt
  meas tran v2b0 find v(xdut.b2b) at=$&tl
  meas tran v2b1 find v(xdut.b2b) at=$&tt
  let tl = t0 + lifta
  let tt = t0 + topa
  meas tran va0 find v(ba) at=$&tl
  meas tran va1 find v(ba) at=$&tt
  meas tran v2a0 find v(xdut.b2a) at=$&tl
  meas tran v2a1 find v(xdut.b2a) at=$&tt
  let lift = lift + (va1 - va0) + (vb1 - vb0) + 2*(v2a1 - v2a0) + 2*(v2b1 - v2b0)
end

* The loss the share phase saves is the rise of the slice's own loss
* without it, so it scales the lift ratio to the two losses in uW.
let ratio = $liftshare/lift
let saved = lossnoshare - ($lossshare)
let bpnoshare = saved/(1 - ratio)*1e6
let bpshare = ratio*bpnoshare
echo "bp_loss_share_uw = $&bpshare"
echo "bp_loss_noshare_uw = $&bpnoshare"
echo "noshare_p2_max_v = $&p2_high"
echo "bp_ratio = $&ratio"
.endc
.end
