replica -- VLOC from the replica tripler, loaded by the main stage
* ------------------------------------------------------------------
* replica.sp  VLOC level, start, limit and replica power
* ------------------------------------------------------------------

.param vcell  = 0.403
.param rcell  = 2
.param run    = 1
.param period = 500n
.param tphase = 217.5n
.param tshare = 25n
.param tdead  = 2.5n
.param tedge  = 1n
.param tend   = 16u
.param tavg   = 4u
.csparam tstop  = {tend}
.csparam tfrom  = {tend - tavg}
.csparam tper   = {period}
.csparam tfirst = {tdead + 200n}
.csparam tsecond = {2*tdead + tphase + tshare + tdead + 200n}

* supplies
Vcell  cellsrc 0 dc {vcell}
Rcell  cellsrc vcell {rcell}
Vstor  storsrc 0 dc {vdd}
Rstor  storsrc vstor 20
Vrun   runsrc 0 dc {vdd*run}
Rrun   runsrc run 100

* phases of the controller's shape
Vp1 p1src 0 pulse(0 {vdd} {tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp3 p3src 0 pulse(0 {vdd} {tdead+tphase+tdead+tshare+tdead} {tedge} {tedge} {tphase-tedge} {period})
Vp2 p2src 0 pulse(0 {vdd} {tdead+tphase+tdead} {tedge} {tedge} {tshare-tedge} {period/2})
Rp1 p1src p1 100
Rp2 p2src p2 100
Rp3 p3src p3 100

* replica supply currents
Vmcell vcell cellrep 0
Vmstor vstor storrep 0
Vmloc  vloc vlocload 0

Xdut cellrep vloc storrep 0 p1 p2 p3 replica

* main stage as the VLOC load
Xslice1 vcell vstor vlocload 0 p1 p2 p3 run ta1 ba1 tb1 bb1 pwr_slice
Xslice2 vcell vstor vlocload 0 p1 p2 p3 run ta2 ba2 tb2 bb2 pwr_slice

* VLOC starts at VSTOR, where the backup switch holds it
.ic v(vloc)={vdd}

.control
set num_threads=1
save v(vloc) v(vcell) v(vstor) v(xdut.gh1) v(xdut.gh3) i(vmcell) i(vmstor) i(vmloc)
tran 0.5n $&tstop 0 0.5n

* ---------------------------------------------------------------- VLOC level and start
meas tran vloc_mean avg v(vloc) from=$&tfrom to=$&tstop
meas tran vloc_peak max v(vloc)
meas tran vstor_start find v(vstor) at=1n
let target = vstor_start + 0.95*(vloc_mean - vstor_start)
meas tran t95 when v(vloc)=target rise=1
let vloc_start = t95*1e6
echo "vloc_v = $&vloc_mean"
echo "vloc_max_v = $&vloc_peak"
echo "vloc_start_us = $&vloc_start"

* ---------------------------------------------------------------- bootstrapped gates
let lift1 = v(xdut.gh1) - v(vcell)
let lift3 = v(xdut.gh3) - v(vcell)
let worst = 10
let cycles = floor(tstop/tper)
let n = 0
while n lt cycles
  let t1 = n*tper + tfirst
  let t3 = n*tper + tsecond
  meas tran b1 find lift1 at=$&t1
  meas tran b3 find lift3 at=$&t3
  if b1 lt worst
    let worst = b1
  end
  if b3 lt worst
    let worst = b3
  end
  let n = n + 1
end
echo "vboot_min_v = $&worst"

* ---------------------------------------------------------------- replica input power
let pcell = v(vcell)*i(vmcell)
let pstor = v(vstor)*i(vmstor)
meas tran pc avg pcell from=$&tfrom to=$&tstop
meas tran ps avg pstor from=$&tfrom to=$&tstop
let prep = (pc + ps)*1e6
let pstoru = ps*1e6
echo "p_rep_uw = $&prep"
echo "p_rep_stor_uw = $&pstoru"
meas tran iload avg i(vmloc) from=$&tfrom to=$&tstop
let iloadu = iload*1e6
echo "i_load_ua = $&iloadu"
meas tran vcell_mean avg v(vcell) from=$&tfrom to=$&tstop
echo "vcell_v = $&vcell_mean"
.endc
.end
