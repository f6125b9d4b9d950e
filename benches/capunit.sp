capunit -- pfet_01v8 accumulation capacitor unit
* ------------------------------------------------------------------
* capunit.sp  capacitor unit density and bottom-plate ratio
* ------------------------------------------------------------------

* unit under test, array of units in one well
.param wcap = 500
.param lcap = 20
.param vbot = 0.2
.param vcap = 0.4
.param units = 36
.param wellarea = 'units*(wcap + 2)*(lcap + 2)'
.param wellperim = '4*sqrt(wellarea)'
.csparam area = {units*wcap*lcap}

Vtop top 0 dc 'vbot + vcap' ac 0
Vbot bot 0 dc 'vbot' ac 1
Xcap top top bot bot sky130_fd_pr__pfet_01v8 W={wcap} L={lcap} nf=1 mult={units} m={units}
+ ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)}
Dwell 0 bot roltrip_nwell area={wellarea} pj={wellperim}

* gate side sees the unit, bottom side sees unit plus well
Vtop2 top2 0 dc 'vbot + vcap' ac 1
Vbot2 bot2 0 dc 'vbot' ac 0
Xcap2 top2 top2 bot2 bot2 sky130_fd_pr__pfet_01v8 W={wcap} L={lcap} nf=1 mult={units} m={units}
+ ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)}
Dwell2 0 bot2 roltrip_nwell area={wellarea} pj={wellperim}

.control
set num_threads=1
foreach mv 350 400 500
  let vc = $mv/1000
  alter vtop dc = 0.2 + vc
  alter vtop2 dc = 0.2 + vc
  set tag = mv$mv
  ac lin 1 1meg 1meg
  let cgate = imag(-i(vtop2))/(2*pi*1meg)
  let cwell = imag(-i(vbot))/(2*pi*1meg) - cgate
  let dens = cgate/area*1e15
  let ratio = cwell/cgate*100
  echo "density_$tag = $&dens"
  echo "bp_ratio_$tag = $&ratio"
end

* accumulation time constant: corner of the unit's admittance
ac dec 10 1meg 10g
let y = -i(vtop2)
let g = real(y)
let b = imag(y)
let q = b/g
meas ac f_corner when q=1 fall=1
let tau = 1/(2*pi*f_corner)*1e9
echo "tau_acc_ns = $&tau"
.endc
.end
