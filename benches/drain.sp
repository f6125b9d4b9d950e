drain -- storage current in the dark, dim light and power-down
* ------------------------------------------------------------------
* drain.sp  current drawn from storage while idle
* ------------------------------------------------------------------

.param light   = 0
.param pd      = 0
.csparam tstop = 40u

* ---------------------------------------------------------------- cell, pilot, storage
* dark operating point, light up at tlight
.param tlight = 1u
Vlight lightnode 0 pwl(0 0 {tlight} {light})
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20

Vpd pdsrc 0 dc {vdd*pd}
Rpd pdsrc pdnode 1k

.include spice/roltrip.spice
Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- enable seen
* enseen sums ENC's high time (1 V a us); below 0.5 us of it
* stopnode ends the run at tidle
.param tidle = 20u
Bseen 0 enseen i = (v(xtop.enc) > 0.5*v(storsrc) && v(enseen) < 1) ? 1m : 0
Cseen enseen 0 1n
Rseen enseen 0 1G
Bstop stopnode 0 v = (time > {tidle} && v(enseen) < 0.5) ? 1 : 0

.control
set num_threads=1
option klu
save v(cellnode) i(vstor) v(xtop.p1) v(xtop.vloc) v(stopnode)
stop when v(stopnode) > 0.5
tran 2n $&tstop 0 5n

* the last 10 us of an idle run, or of the full run once ENC has risen
let tend = time[length(time)-1]
let tstart = tend - 10u
meas tran istor avg i(vstor) from=$&tstart to=$&tend
meas tran p1max max v(xtop.p1) from=$&tstart to=$&tend
meas tran vloc avg v(xtop.vloc) from=$&tstart to=$&tend
let idrain = -istor*1e6
let tendus = tend*1e6
echo "i_stor_ua = $&idrain"
echo "p1_max_v = $&p1max"
echo "vloc_idle_v = $&vloc"
echo "t_end_us = $&tendus"
.endc
.end
