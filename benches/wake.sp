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
* The run stops once the cell power, filtered over about a cycle, has
* held settle_level of the cell maximum for stop_cycles cycles of P1,
* twice the hold that measure.py needs. The level is a point above its
* 90 % so that power hovering at the limit does not end the run. A part
* that settles late runs on to tstop.
.param settle_level = 0.91
.csparam stop_cycles = 10
Xpmax  pmaxnode 0 lightnode acell_pmax
Bratio rationode 0 v = v(cellnode)*i(vicell)/max(v(pmaxnode), 1n)
Rratio rationode ratiofilt 1k
Cratio ratiofilt 0 1n

* P1 high loads count+1 into nextnode, P1 low copies it to countnode,
* and power below the level clears both
Bnext  0 nextnode  i = 0.1*(v(ratiofilt) > {settle_level} ? (v(xtop.p1) > 0.5*v(storsrc) ? v(countnode)+1-v(nextnode) : 0) : -v(nextnode))
Bcount 0 countnode i = 0.1*(v(ratiofilt) > {settle_level} ? (v(xtop.p1) > 0.5*v(storsrc) ? 0 : v(nextnode)-v(countnode)) : -v(countnode))
Cnext  nextnode  0 1n
Ccount countnode 0 1n
Rnext  nextnode  0 1G
Rcount countnode 0 1G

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
