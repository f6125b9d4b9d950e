step -- whole macro through a step from full to 30 % light
* ------------------------------------------------------------------
* step.sp  tracking before and after a light step
* ------------------------------------------------------------------

.param skew     = 0
.param sigma_cm = 1.582m
.param tstep    = 35u
.param dim      = 0.3
.param tfree    = 0.2u
.csparam tstop  = 95u

* ---------------------------------------------------------------- cell, pilot, storage
Vlight lightnode 0 pwl(0 1 {tstep} 1 {tstep+100n} {dim})
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20

* power-down released after tfree
Vpd pdsrc 0 pwl(0 {vdd} {tfree} {vdd} {tfree+2n} 0)
Rpd pdsrc pdnode 1k

.include spice/roltrip.spice
Vskew skewnode 0 dc {skew}
Vsigma sigmanode 0 dc {sigma_cm}

Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- near the operating point
.ic v(cellnode)=0.403 v(xtop.vloc)=1.15

.control
set num_threads=1
option klu

* ---------------------------------------------------------------- mismatch skew
* CM's whole input-referred offset and the VR and VS divider ratios move by
* skew sigma, each in the direction that raises the tracked cell voltage for
* positive skew. The offset sigma is CM's whole input-referred sigma from the
* offset bench's fixed-seed run at tt (1.582 mV over 30 samples), applied at
* the input pair of cmp_track.
op
let nsig = v(skewnode)
let shift = nsig*v(sigmanode)/2
let d1 = @m.xtop.xcm.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d2 = @m.xtop.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xtop.xcm.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = d1 + shift
alter @m.xtop.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto] = d2 - shift
let sigma_unit = 2.06e-2/sqrt(0.35*59.4)
let scale_vr = 1 + nsig*sigma_unit*sqrt(1/9 + 1/20)
let scale_vs = 1 - nsig*sigma_unit*sqrt(1/6 + 1/6)
let r0 = @r.xtop.xsen.xrr21.rbody[resistance]
alter @r.xtop.xsen.xrr21.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr22.rbody[resistance]
alter @r.xtop.xsen.xrr22.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr23.rbody[resistance]
alter @r.xtop.xsen.xrr23.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr24.rbody[resistance]
alter @r.xtop.xsen.xrr24.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr25.rbody[resistance]
alter @r.xtop.xsen.xrr25.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr26.rbody[resistance]
alter @r.xtop.xsen.xrr26.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr27.rbody[resistance]
alter @r.xtop.xsen.xrr27.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr28.rbody[resistance]
alter @r.xtop.xsen.xrr28.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrr29.rbody[resistance]
alter @r.xtop.xsen.xrr29.rbody[resistance] = r0*scale_vr
let r0 = @r.xtop.xsen.xrs7.rbody[resistance]
alter @r.xtop.xsen.xrs7.rbody[resistance] = r0*scale_vs
let r0 = @r.xtop.xsen.xrs8.rbody[resistance]
alter @r.xtop.xsen.xrs8.rbody[resistance] = r0*scale_vs
let r0 = @r.xtop.xsen.xrs9.rbody[resistance]
alter @r.xtop.xsen.xrs9.rbody[resistance] = r0*scale_vs
let r0 = @r.xtop.xsen.xrs10.rbody[resistance]
alter @r.xtop.xsen.xrs10.rbody[resistance] = r0*scale_vs
let r0 = @r.xtop.xsen.xrs11.rbody[resistance]
alter @r.xtop.xsen.xrs11.rbody[resistance] = r0*scale_vs
let r0 = @r.xtop.xsen.xrs12.rbody[resistance]
alter @r.xtop.xsen.xrs12.rbody[resistance] = r0*scale_vs

save v(lightnode) v(cellnode) i(vicell) v(storsrc) i(vstor) v(xtop.p1) v(xtop.vloc)
tran 1n $&tstop 0 2n

let vcell = v(cellnode)
let icell = i(vicell)
let vsrc  = v(storsrc)
let istor = i(vstor)
let p1    = v(xtop.p1)
let vloc  = v(xtop.vloc)
let light = v(lightnode)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wave.txt vcell icell vsrc istor p1 vloc light
.endc
.end
