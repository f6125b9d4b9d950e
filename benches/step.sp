step -- whole macro through a step from full to 30 % light
* ------------------------------------------------------------------
* step.sp  tracking before and after a light step
* ------------------------------------------------------------------

.param skew    = 0
.param tstep   = 25u
.param dim     = 0.3
.param tfree   = 0.2u
.csparam tstop = 85u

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
Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- near the operating point
.ic v(cellnode)=0.403 v(xtop.vloc)=1.15

.control
set num_threads=1
option klu
save v(cellnode) i(vicell) v(storsrc) i(vstor) v(xtop.p1) v(xtop.vloc)
tran 1n $&tstop 0 2n

let vcell = v(cellnode)
let icell = i(vicell)
let vsrc  = v(storsrc)
let istor = i(vstor)
let p1    = v(xtop.p1)
let vloc  = v(xtop.vloc)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wave.txt vcell icell vsrc istor p1 vloc
.endc
.end
