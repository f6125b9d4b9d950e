typ -- whole macro near its full-light operating point
* ------------------------------------------------------------------
* typ.sp  efficiency, tracking and control power
* ------------------------------------------------------------------

.param light   = 1.0
.param pd      = 0
.param tfree   = 0.2u
.csparam tstop = 10u
.csparam tfrom = 3u

* ---------------------------------------------------------------- cell, pilot, storage
Vlight lightnode 0 dc {light}
Xcell  cellp 0 lightnode acell
Vicell cellp cellnode dc 0
Xpilot pilotnode 0 lightnode apilot
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc stornode 20

* power-down held through the operating point, released after tfree
Vpd pdsrc 0 pwl(0 {vdd} {tfree} {vdd} {tfree+2n} {vdd*pd})
Rpd pdsrc pdnode 1k

.subckt replica VCELL VLOC VSTOR VSS P1 P2 P3
Vfake lsrc VSS dc 1.6
Rfake lsrc VLOC 50
.ends
.include build/zz_roltrip.spice
Xtop cellnode pilotnode stornode 0 pdnode roltrip

* ---------------------------------------------------------------- near the operating point
.ic v(cellnode)=0.403 v(xtop.vloc)=1.15

.control
set num_threads=1
option klu
save v(cellnode) i(vicell) v(storsrc) v(stornode) i(vstor) v(xtop.p1) v(xtop.vloc)
+ @r.xtop.rw_cell_rep[i] @r.xtop.rw_stor_rep[i] @r.xtop.rw_cell_sen[i] @r.xtop.rw_stor_sen[i]
+ @r.xtop.rw_stor_ctl[i] @r.xtop.rw_stor_cmp[i] @r.xtop.rw_stor_bias[i] @r.xtop.rw_stor_su[i]
save v(xtop.rstn) v(xtop.run) v(xtop.ce) v(xtop.cl) v(xtop.cm) v(xtop.ca) v(xtop.cb) v(xtop.ok) v(xtop.enb) v(xtop.enc) v(xtop.p2) v(xtop.p3) v(xtop.vs) v(xtop.vr) v(xtop.ta) v(xtop.ba)
tran 1n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata dbg.txt v(xtop.rstn) v(xtop.run) v(xtop.ce) v(xtop.cl) v(xtop.cm) v(xtop.ca) v(xtop.cb) v(xtop.ok) v(xtop.enb) v(xtop.enc) v(xtop.p1) v(xtop.p2) v(xtop.p3) v(xtop.vs) v(xtop.vr) v(xtop.ta) v(xtop.ba)

* ---------------------------------------------------------------- wave for the post script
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

* ---------------------------------------------------------------- control power
let prep  = v(cellnode)*@r.xtop.rw_cell_rep[i] + v(stornode)*@r.xtop.rw_stor_rep[i]
let psen  = v(cellnode)*@r.xtop.rw_cell_sen[i] + v(stornode)*@r.xtop.rw_stor_sen[i]
let pctl  = v(stornode)*@r.xtop.rw_stor_ctl[i]
let pcmp  = v(stornode)*@r.xtop.rw_stor_cmp[i]
let pbias = v(stornode)*@r.xtop.rw_stor_bias[i]
let psu   = v(stornode)*@r.xtop.rw_stor_su[i]
meas tran prep_avg  avg prep  from=$&tfrom to=$&tstop
meas tran psen_avg  avg psen  from=$&tfrom to=$&tstop
meas tran pctl_avg  avg pctl  from=$&tfrom to=$&tstop
meas tran pcmp_avg  avg pcmp  from=$&tfrom to=$&tstop
meas tran pbias_avg avg pbias from=$&tfrom to=$&tstop
meas tran psu_avg   avg psu   from=$&tfrom to=$&tstop
let p_rep  = prep_avg*1e6
let p_sen  = psen_avg*1e6
let p_ctl  = pctl_avg*1e6
let p_cmp  = pcmp_avg*1e6
let p_bias = pbias_avg*1e6
let p_su   = psu_avg*1e6
let p_ctrl = p_rep + p_sen + p_ctl + p_cmp + p_bias + p_su
echo "p_rep_uw = $&p_rep"
echo "p_sense_uw = $&p_sen"
echo "p_controller_uw = $&p_ctl"
echo "p_cmp_uw = $&p_cmp"
echo "p_bias_uw = $&p_bias"
echo "p_startup_uw = $&p_su"
echo "p_ctrl_uw = $&p_ctrl"
.endc
.end
