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
.csparam vcellc = {vcell}
.csparam tend1  = {10u + tdead + tphase - tedge}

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
save v(vcell) v(vstor) v(p1) v(p2) v(p3) v(ta) v(ba) i(vcell) i(vstor) @d.xdut.dw1a[id] @d.xdut.dw1b[id] @d.xdut.dw2a[id] @d.xdut.dw2b[id]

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

* charge of C1A at the end of its P1, against the cell voltage
meas tran ta1 find v(ta) at=$&tend1
meas tran ba1 find v(ba) at=$&tend1
meas tran vc1 find v(vcell) at=$&tend1
let charge = (ta1 - ba1)/vc1*100
echo "charge_pct = $&charge"

* well charge drawn outside the share phase, at its source level
let busy = v(p1) gt 0.5*v(vstor) or v(p3) gt 0.5*v(vstor)
let q1 = busy*(@d.xdut.dw1a[id] + abs(@d.xdut.dw1a[id]) + @d.xdut.dw1b[id] + abs(@d.xdut.dw1b[id]))/2
let q2 = busy*(@d.xdut.dw2a[id] + abs(@d.xdut.dw2a[id]) + @d.xdut.dw2b[id] + abs(@d.xdut.dw2b[id]))/2
let pbp = vcellc*q1 + 2*vcellc*q2
meas tran pbp_share avg pbp from=$&tfrom to=$&tstop
let bpshare = pbp_share*1e6
echo "bp_loss_share_uw = $&bpshare"
set pbpshare = $&pbp_share

* ---------------------------------------------------------------- share pulse held low
alterparam share = 0
reset
save v(vcell) v(vstor) v(p1) v(p2) v(p3) i(vcell) i(vstor) @d.xdut.dw1a[id] @d.xdut.dw1b[id] @d.xdut.dw2a[id] @d.xdut.dw2b[id]
tran 0.5n $&tstop 0 0.5n

let busy = v(p1) gt 0.5*v(vstor) or v(p3) gt 0.5*v(vstor)
let q1 = busy*(@d.xdut.dw1a[id] + abs(@d.xdut.dw1a[id]) + @d.xdut.dw1b[id] + abs(@d.xdut.dw1b[id]))/2
let q2 = busy*(@d.xdut.dw2a[id] + abs(@d.xdut.dw2a[id]) + @d.xdut.dw2b[id] + abs(@d.xdut.dw2b[id]))/2
let pbp = vcellc*q1 + 2*vcellc*q2
meas tran pbp_noshare avg pbp from=$&tfrom to=$&tstop
meas tran p2_high max v(p2) from=$&tfrom to=$&tstop
let bpnoshare = pbp_noshare*1e6
let ratio = $pbpshare/pbp_noshare
echo "bp_loss_noshare_uw = $&bpnoshare"
echo "noshare_p2_max_v = $&p2_high"
echo "bp_ratio = $&ratio"
.endc
.end
