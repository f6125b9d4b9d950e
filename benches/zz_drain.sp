drain -- storage current in the dark, dim light and power-down
* ------------------------------------------------------------------
* drain.sp  current drawn from storage while idle
* ------------------------------------------------------------------

.param light   = 0
.param pd      = 0
.csparam tstop = 4u
.csparam tfrom = 2u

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
save v(cellnode) i(vstor) v(xtop.p1) v(xtop.vloc) @r.xtop.rw_stor_s1[i] @r.xtop.rw_stor_s2[i] @r.xtop.rw_stor_rep[i] @r.xtop.rw_stor_ctl[i] @r.xtop.rw_stor_cmp[i] @r.xtop.rw_stor_bias[i] @r.xtop.rw_stor_sen[i] @r.xtop.rw_stor_su[i] @r.xtop.rw_cell_s1[i] @r.xtop.rw_cell_rep[i]
tran 2n $&tstop 0 5n

* idle currents from a transient, the operating point can leave latches undecided
meas tran istor avg i(vstor) from=$&tfrom to=$&tstop
meas tran p1max max v(xtop.p1) from=$&tfrom to=$&tstop
meas tran vloc avg v(xtop.vloc) from=$&tfrom to=$&tstop
meas tran i_s1 avg @r.xtop.rw_stor_s1[i] from=$&tfrom to=$&tstop
meas tran i_s2 avg @r.xtop.rw_stor_s2[i] from=$&tfrom to=$&tstop
meas tran i_rep avg @r.xtop.rw_stor_rep[i] from=$&tfrom to=$&tstop
meas tran i_ctl avg @r.xtop.rw_stor_ctl[i] from=$&tfrom to=$&tstop
meas tran i_cmp avg @r.xtop.rw_stor_cmp[i] from=$&tfrom to=$&tstop
meas tran i_bias avg @r.xtop.rw_stor_bias[i] from=$&tfrom to=$&tstop
meas tran i_sen avg @r.xtop.rw_stor_sen[i] from=$&tfrom to=$&tstop
meas tran i_su avg @r.xtop.rw_stor_su[i] from=$&tfrom to=$&tstop
meas tran ic_s1 avg @r.xtop.rw_cell_s1[i] from=$&tfrom to=$&tstop
meas tran ic_rep avg @r.xtop.rw_cell_rep[i] from=$&tfrom to=$&tstop
meas tran vc avg v(cellnode) from=$&tfrom to=$&tstop
let idrain = -istor*1e6
echo "i_stor_ua = $&idrain"
echo "p1_max_v = $&p1max"
echo "vloc_idle_v = $&vloc"
.endc
.end
