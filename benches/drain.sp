drain -- storage current in the dark, dim light and power-down
* ------------------------------------------------------------------
* drain.sp  current drawn from storage while idle
* ------------------------------------------------------------------

.param light   = 0
.param pd      = 0
.csparam tstop = 40u
.csparam tfrom = 30u

* ---------------------------------------------------------------- cell, pilot, storage
Vlight lightnode 0 dc {light}
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20

Vpd pdsrc 0 dc {vdd*pd}
Rpd pdsrc pdnode 1k

.include spice/roltrip.spice
Xtop cellnode pilotnode stornode 0 pdnode roltrip

.control
set num_threads=1
option klu
save v(cellnode) i(vstor) v(xtop.p1) v(xtop.vloc)
tran 2n $&tstop 0 5n

* Idle currents come from a transient, because the operating point can
* leave latches undecided. Where the light enables the macro, its start
* draws from storage for a few microseconds (CE trips at up to 17 us at
* fast_hot, 25 % light, 0.85 V), so the window opens at 30 us.
meas tran istor avg i(vstor) from=$&tfrom to=$&tstop
meas tran p1max max v(xtop.p1) from=$&tfrom to=$&tstop
meas tran vloc avg v(xtop.vloc) from=$&tfrom to=$&tstop
let idrain = -istor*1e6
echo "i_stor_ua = $&idrain"
echo "p1_max_v = $&p1max"
echo "vloc_idle_v = $&vloc"
.endc
.end
