* nwell.spice
* ------------------------------------------------------------------
* nwell.spice  n-well to substrate junction of capacitor arrays
* ------------------------------------------------------------------
* The combined model library has no well diode, so the bottom plates of
* the pfet_01v8 capacitors get this one. Coefficients are those of the
* kit's sky130_fd_pr__model__parasitic__diode_ps2nw at typical, with
* area in um2 and perimeter in um.
.model roltrip_nwell d (level=1
+ cjo  = 9.155e-17  m    = 0.4509  vj   = 0.5348
+ cjsw = 5.822e-16  mjsw = 0.2433  vjsw = 0.5348
+ is   = 4.21e-18   jsw  = 4.94e-18  n  = 1.0791
+ eg   = 1.17       xti  = 5.2     tnom = 30
+ cta  = 0.00165    ctp  = 0.0008  tpb  = 0.0022563  tphp = 0.00165)
