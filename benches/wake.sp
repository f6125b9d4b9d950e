wake -- whole macro released from a settled power-down
* ------------------------------------------------------------------
* wake.sp  power-down released after a settled operating point
* ------------------------------------------------------------------

* The operating point is taken in power-down with the light on, so
* every capacitor and bias node starts from its settled level.
.param light   = 1.0
.param trel    = 2u
.csparam tstop = 62u

* ---------------------------------------------------------------- cell, pilot, storage
Vlight lightnode 0 dc {light}
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20

Vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
Rpd pdsrc pdnode 1k

.include spice/roltrip.spice
Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- settle monitor
.csparam stop_cycles = 10
.include benches/settle_monitor.spice

* At the stop ngspice prints the last message of the operating point's
* gmin stepping (too many iterations without convergence) in place of
* the pause. The run is not in error.
.control
set num_threads=1
option klu
let stop_count = stop_cycles - 0.5
save v(countnode) v(cellnode) i(vicell) v(storsrc) i(vstor) v(xtop.p1) v(xtop.vloc)
stop when v(countnode) > $&stop_count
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
