coldstart -- whole macro from every node at 0 V
* ------------------------------------------------------------------
* coldstart.sp  light on with every internal node discharged
* ------------------------------------------------------------------

.param light   = 1.0
.param ton     = 0.1u
.csparam tstop = 110u

* ---------------------------------------------------------------- cell, pilot, storage
Vlight lightnode 0 pwl(0 0 {ton} 0 {ton+100n} {light})
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20
Rpd    pdnode 0 1k

.include spice/roltrip.spice
Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- settle monitor
.csparam stop_cycles = 20
.include benches/settle_monitor.spice

.control
set num_threads=1
option klu
let stop_count = stop_cycles - 0.5
save v(countnode) v(cellnode) i(vicell) v(storsrc) i(vstor) v(xtop.p1) v(xtop.vloc) @r.xtop.rw_ib4[i]
stop when v(countnode) > $&stop_count
tran 1n $&tstop 0 2n uic

let vcell = v(cellnode)
let icell = i(vicell)
let vsrc  = v(storsrc)
let istor = i(vstor)
let p1    = v(xtop.p1)
let vloc  = v(xtop.vloc)
let ibias = @r.xtop.rw_ib4[i]
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wave.txt vcell icell vsrc istor p1 vloc ibias
.endc
.end
