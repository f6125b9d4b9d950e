startup bench, light detect, enables, drain and VLOC backup
* ------------------------------------------------------------
* startup.sp  start-up block sequence and drain bench
* ------------------------------------------------------------

* ------------------------------------------------------------ supply
Vstor  stor 0 {vdd}
Rstor  stor vstor 20

* ------------------------------------------------------------ device
Xdut vpilot vloc vstor 0 pd ok vr cl rstn run enb enc ve ibe startup

* the enable comparator's line from the bias block, whose own ready flag
* is left open, since the bench drives OK
Xbias enb okx vstor 0 ibx1 ibx2 ibx3 ibe ibx5 idx1 idx2 idx3 idx4 enc cmp_bias
Cokx okx 0 10f

* ------------------------------------------------------------ pilot cell
* Dark to 5 us, then a slow ramp to the full-light open-circuit level
Vpil   pil 0 pwl(0 0 5u 0 25u 0.65)
Rpil   pil vpilot 1meg

* ------------------------------------------------------------ VLOC
* Hold and gate load, and a replica-like charging current from 35 us
* that leaves VLOC above VSTOR when CE falls at about 45 us
Cloc   vloc 0 100p
Irep   0 vloc pwl(0 0 35u 0 35.01u 10u 43u 10u 43.01u 0)
.ic v(vloc)=0

* ------------------------------------------------------------ controls
Vpd    pd_s 0 pwl(0 0 25u 0 25.003u {vdd} 30u {vdd} 30.003u 0)
* VR sits at the pilot tap's level and VE steps below it from 31 to 44 us.
* The enable comparator's line restarts with ENB at 30 us, so CE rises
* about 3.5 us after the step at slow_cold, and OK follows at 36.5 us.
Vvr    vr_s 0 0.2
Vve    ve_s 0 pwl(0 0.25 31u 0.25 31.01u 0.15 44u 0.15 44.01u 0.25)
Vok    ok_s 0 pwl(0 0 36.5u 0 36.503u {vdd})
Vcl    cl_s 0 pwl(0 0 40u 0 40.003u {vdd})
Rpd    pd_s pd 1k
Rvr    vr_s vr 300k
Rve    ve_s ve 100k
Rok    ok_s ok 1k
Rcl    cl_s cl 1k
Cpd    pd 0 10f
Cvr    vr 0 30p
Cve    ve 0 0.5p
Cok    ok 0 10f
Ccl    cl 0 10f

* ------------------------------------------------------------ loads
Cenb   enb  0 40f
Cenc   enc  0 60f
Crstn  rstn 0 30f
Crun   run  0 30f

.tran 5n 48u
.save v(stor) v(vpilot) v(vloc) v(enb) v(enc) v(rstn) v(run) v(xdut.vmax) v(xdut.bkg) i(Vstor)

.control
run
let vd = v(stor)[0]
let vh = 0.5 * vd

* light threshold on the rising pilot ramp
meas tran t_light when v(enb)=$&vh rise=1
meas tran light_on_v find v(vpilot) at=$&t_light
echo "light_on_v = $&light_on_v"

* storage current in the dark and in power-down at full light
meas tran i_dark avg i(Vstor) from=2u to=5u
meas tran i_pd avg i(Vstor) from=27u to=30u
let i_dark_ua = -i_dark * 1e6
let i_pd_ua = -i_pd * 1e6
echo "i_dark_ua = $&i_dark_ua"
echo "i_pd_ua = $&i_pd_ua"

* backup charge of VLOC from 0 V
let v90 = 0.9 * vd
meas tran t_loc when v(vloc)=$&v90 rise=1
let t_backup_us = (t_loc - t_light) * 1e6
echo "t_backup_us = $&t_backup_us"

* VLOC must leave VSTOR once the replica lifts it
meas tran vloc_run find v(vloc) at=40u
echo "vloc_run_v = $&vloc_run"

* wells of the backup switch and level shifter, both terminals
let fwd = vector(2)
let fwd[0] = vecmax(v(stor) - v(xdut.vmax))
let fwd[1] = vecmax(v(vloc) - v(xdut.vmax))
let well_fwd_v = vecmax(fwd)
echo "well_fwd_v = $&well_fwd_v"

* VLOC above VSTOR while the backup gate is on, from the replica pulse
* and from the return to Dim near 45 us with VLOC still high
let bk_on = v(xdut.bkg) lt (v(xdut.vmax) - 0.4)
let backup_rev_mv = vecmax(bk_on * (v(vloc) - v(stor))) * 1000
echo "backup_rev_mv = $&backup_rev_mv"

* logic sequence, expected ENB ENC RSTN RUN at each check time
compose tcheck values 4u 28u 31u 35.5u 38u 41u 46u
compose xenb   values 0  0   1   1   1   1   1
compose xenc   values 0  0   0   1   1   1   0
compose xrstn  values 0  0   0   0   1   1   0
compose xrun   values 0  0   0   0   0   1   0
let logic_ok = 1
let k = 0
while k lt length(tcheck)
  let tk = tcheck[k]
  meas tran s_enb find v(enb) at=$&tk
  meas tran s_enc find v(enc) at=$&tk
  meas tran s_rstn find v(rstn) at=$&tk
  meas tran s_run find v(run) at=$&tk
  if (s_enb gt vh) ne xenb[k]
    let logic_ok = 0
  end
  if (s_enc gt vh) ne xenc[k]
    let logic_ok = 0
  end
  if (s_rstn gt vh) ne xrstn[k]
    let logic_ok = 0
  end
  if (s_run gt vh) ne xrun[k]
    let logic_ok = 0
  end
  let k = k + 1
end
echo "logic_ok = $&logic_ok"
.endc
.end
