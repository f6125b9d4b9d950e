controller bench, phase durations, timeouts, dead time and reset
* ------------------------------------------------------------
* controller.sp  phase controller timing and reset
* ------------------------------------------------------------

* ------------------------------------------------------------ supplies
Vstor  stor  0 {vdd}
Rstor  stor  vstor 20
Vbias  sbias 0 {vdd}
Rbias  sbias vbias 20

* ------------------------------------------------------------ device
Xdut rstn run cm ca cb id1 id2 id3 id4 vstor 0 p1 p2 p3 dim controller

* ------------------------------------------------------------ bias block
* Kept on its own supply so that its current is not counted. The enable
* rises after the operating point, so the reference starts through its
* own start-up as it does in the macro.
Xbias ben ok vbias 0 ib1 ib2 ib3 ib4 ib5 id1 id2 id3 id4 ben cmp_bias
Vben   ben_s 0 pwl(0 0 20n 0 22n {vdd})
Rben   ben_s ben 1k
Cben   ben 0 10f

* ------------------------------------------------------------ stimulus
* Reset is held to 10.5 us, because in the macro RSTN follows the bias's
* OK, which takes up to about 7 us at slow_cold. Then free run to 15 us,
* CA low to 20 us, CM low to 31 us, RUN low with CA and CB low to 37 us,
* reset from 37 us, free run with DIM high from 38.5 us
Vrstn  rstn_s 0 pwl(0 0 10.5u 0 10.503u {vdd} 37u {vdd} 37.003u 0 38.5u 0 38.503u {vdd})
Vrun   run_s  0 pwl(0 {vdd} 31u {vdd} 31.003u 0 37.5u 0 37.503u {vdd})
Vcm    cm_s   0 pwl(0 {vdd} 20u {vdd} 20.003u 0 31u 0 31.003u {vdd})
Vca    ca_s   0 pwl(0 {vdd} 15u {vdd} 15.003u 0 20u 0 20.003u {vdd} 31u {vdd} 31.003u 0 37.5u 0 37.503u {vdd})
Vcb    cb_s   0 pwl(0 {vdd} 31u {vdd} 31.003u 0 37.5u 0 37.503u {vdd})
Vdim   dim_s  0 pwl(0 0 37.5u 0 37.503u {vdd})
Rrstn  rstn_s rstn 1k
Rrun   run_s  run  1k
Rcm    cm_s   cm   1k
Rca    ca_s   ca   1k
Rcb    cb_s   cb   1k
Rdim   dim_s  dim  1k
Crstn  rstn 0 10f
Crun   run  0 10f
Ccm    cm   0 10f
Cca    ca   0 10f
Ccb    cb   0 10f
Cdim   dim  0 20f

* ------------------------------------------------------------ loads
* Gate input of one phase in pwr_slice (NAND with RUN), repeated for
* both slices and the replica, plus the route across the macro
.subckt phase_input P RUN VSTOR VSS
XP1 y P   VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XP2 y RUN VSTOR VSTOR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XN1 y P   x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
XN2 x RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Cy y VSS 5f
.ends

Xl1a p1 vbias vbias 0 phase_input
Xl1b p1 vbias vbias 0 phase_input
Xl1r p1 vbias vbias 0 phase_input
Xl2a p2 vbias vbias 0 phase_input
Xl2b p2 vbias vbias 0 phase_input
Xl2r p2 vbias vbias 0 phase_input
Xl3a p3 vbias vbias 0 phase_input
Xl3b p3 vbias vbias 0 phase_input
Xl3r p3 vbias vbias 0 phase_input
Cw1    p1 0 {cwire}
Cw2    p2 0 {cwire}
Cw3    p3 0 {cwire}
.param cwire = 250f

.tran 1n 50u
.save v(p1) v(p2) v(p3) v(stor) i(Vstor)

.control
run
let vd = v(stor)[0]
let vh = 0.1 * vd

* ------------------------------------------------------------ free run
meas tran t1r when v(p1)=$&vh rise=3
meas tran t1f when v(p1)=$&vh fall=3
meas tran t2r when v(p2)=$&vh rise=5
meas tran t2f when v(p2)=$&vh fall=5
meas tran t3r when v(p3)=$&vh rise=3
meas tran t3f when v(p3)=$&vh fall=3
meas tran t4r when v(p2)=$&vh rise=6
meas tran t4f when v(p2)=$&vh fall=6
meas tran t1n when v(p1)=$&vh rise=4
meas tran t1m when v(p1)=$&vh rise=6
let t_s1_ns = (t1f - t1r) * 1e9
let t_s2_ns = (t2f - t2r) * 1e9
let t_s3_ns = (t3f - t3r) * 1e9
let t_s4_ns = (t4f - t4r) * 1e9
let f_max_mhz = 1e-6 / (t1n - t1r)
echo "t_s1_ns = $&t_s1_ns"
echo "t_s2_ns = $&t_s2_ns"
echo "t_s3_ns = $&t_s3_ns"
echo "t_s4_ns = $&t_s4_ns"
echo "f_max_mhz = $&f_max_mhz"

* ------------------------------------------------------------ DIM high
meas tran u1r when v(p1)=$&vh rise=2 td=38.5u
meas tran u1f when v(p1)=$&vh fall=1 td=$&u1r
meas tran u1n when v(p1)=$&vh rise=3 td=38.5u
let t_s1_dim_ns = (u1f - u1r) * 1e9
let f_dim_mhz = 1e-6 / (u1n - u1r)
echo "t_s1_dim_ns = $&t_s1_dim_ns"
echo "f_dim_mhz = $&f_dim_mhz"

* ------------------------------------------------------------ power
* Three whole cycles of the free run, load gates included
meas tran i_run avg i(Vstor) from=$&t1r to=$&t1m
let p_ctl_uw = -i_run * vd * 1e6
echo "p_ctl_uw = $&p_ctl_uw"

* ------------------------------------------------------------ timeouts
meas tran ta_r when v(p1)=$&vh rise=1 td=16u
meas tran ta_f when v(p1)=$&vh fall=1 td=$&ta_r
let t_timeout95_us = (ta_f - ta_r) * 1e6
echo "t_timeout95_us = $&t_timeout95_us"

meas tran tm_r when v(p1)=$&vh rise=1 td=21u
meas tran tm_f when v(p1)=$&vh fall=1 td=$&tm_r
let t_timeout_cm_us = (tm_f - tm_r) * 1e6
echo "t_timeout_cm_us = $&t_timeout_cm_us"

* ------------------------------------------------------------ RUN low
* CA and CB are low, so a full rate shows that they are ignored
meas tran tr_a when v(p1)=$&vh rise=2 td=32u
meas tran tr_b when v(p1)=$&vh rise=4 td=32u
let f_run_low_mhz = 2e-6 / (tr_b - tr_a)
echo "f_run_low_mhz = $&f_run_low_mhz"

* ------------------------------------------------------------ dead time
* Gap from one phase below 10 % to the next above 10 %, in the first
* cycle after reset, a timeout cycle, a RUN-low cycle and the first DIM
* cycle after reset (negative is overlap)
let dead = 1
foreach from 10.5u 21u 32u 38.5u
  meas tran e1r when v(p1)=$&vh rise=1 td=$from
  meas tran e1f when v(p1)=$&vh fall=1 td=$&e1r
  meas tran e2r when v(p2)=$&vh rise=1 td=$&e1r
  meas tran e2f when v(p2)=$&vh fall=1 td=$&e2r
  meas tran e3r when v(p3)=$&vh rise=1 td=$&e2r
  meas tran e3f when v(p3)=$&vh fall=1 td=$&e3r
  meas tran e4r when v(p2)=$&vh rise=1 td=$&e3r
  meas tran e4f when v(p2)=$&vh fall=1 td=$&e4r
  meas tran e5r when v(p1)=$&vh rise=1 td=$&e4r
  let gaps = vector(4)
  let gaps[0] = e2r - e1f
  let gaps[1] = e3r - e2f
  let gaps[2] = e4r - e3f
  let gaps[3] = e5r - e4f
  let dead = min(dead, vecmin(gaps))
end
let dead_min_ns = dead * 1e9
echo "dead_min_ns = $&dead_min_ns"

* ------------------------------------------------------------ reset
meas tran pk1a max v(p1) from=0.05u to=10.5u
meas tran pk2a max v(p2) from=0.05u to=10.5u
meas tran pk3a max v(p3) from=0.05u to=10.5u
meas tran pk1b max v(p1) from=37.1u to=38u
meas tran pk2b max v(p2) from=37.1u to=38u
meas tran pk3b max v(p3) from=37.1u to=38u
meas tran first1 when v(p1)=$&vh rise=1
meas tran first2 when v(p2)=$&vh rise=1
let worst = max(max(pk1a, pk2a), max(pk3a, max(pk1b, max(pk2b, pk3b))))
let reset_ok = (worst lt vh) and (first1 lt first2)
echo "reset_ok = $&reset_ok"
.endc
.end
