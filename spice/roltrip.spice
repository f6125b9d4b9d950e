* ----------------------------------------------------------------------
*  roltrip.spice  macro top level, wiring only
* ----------------------------------------------------------------------

* Supply straps carry estimated wire resistance, one branch per block,
* so that a bench can read each block's supply current through them.

.subckt roltrip VCELL VPILOT VSTOR VSS PD

* ---------------------------------------------------------------- straps
Rw_cell_s1   VCELL   cell_s1   0.05
Rw_cell_s2   VCELL   cell_s2   0.05
Rw_cell_rep  VCELL   cell_rep  0.5
Rw_cell_sen  VCELL   cell_sen  1
Rw_stor_s1   VSTOR   stor_s1   0.05
Rw_stor_s2   VSTOR   stor_s2   0.05
Rw_stor_rep  VSTOR   stor_rep  0.5
Rw_stor_ctl  VSTOR   stor_ctl  1
Rw_stor_cmp  VSTOR   stor_cmp  1
Rw_stor_bias VSTOR   stor_bias 1
Rw_stor_sen  VSTOR   stor_sen  1
Rw_stor_su   VSTOR   stor_su   1

* bias line of the enable comparator in the start-up block, the first
* line that runs, read by the cold-start bench
Rw_ib4       IB4     IB4_ce    10

* ---------------------------------------------------------------- power stage
Xs1  cell_s1 stor_s1 VLOC VSS P1 P2 P3 RUN TA BA TB BB pwr_slice
Xs2  cell_s2 stor_s2 VLOC VSS P1 P2 P3 RUN TA2 BA2 TB2 BB2 pwr_slice

* ---------------------------------------------------------------- local supply
Xrep cell_rep VLOC stor_rep VSS P1 P2 P3 replica

* ---------------------------------------------------------------- sensing and bias
Xsen  cell_sen VPILOT stor_sen VLOC TA BA TB BB ENB VS VR VTA VBA VTB VBB VE VL VSS ENC sense
Xbias ENB OK stor_bias VSS IB1 IB2 IB3 IB4 IB5 ID1 ID2 ID3 ID4 ENC cmp_bias

* ---------------------------------------------------------------- comparators
XCM VS  VR  CM ENC stor_cmp VSS IB1 DIM cmp_track
XCA VTA VBA CA ENC stor_cmp VSS IB2 cmp
XCB VTB VBB CB ENC stor_cmp VSS IB3 cmp
XCL VL  VS  CL ENC stor_cmp VSS IB5 cmp

* ---------------------------------------------------------------- control
Xctl RSTN RUN CM CA CB ID1 ID2 ID3 ID4 stor_ctl VSS P1 P2 P3 DIM controller
Xsu  VPILOT VLOC stor_su VSS PD OK VR CL RSTN RUN ENB ENC VE IB4_ce startup

* ---------------------------------------------------------------- wire loads
* phase lines run across both slices and the replica
Cw_p1  P1  VSS 400f
Cw_p2  P2  VSS 400f
Cw_p3  P3  VSS 400f
Cw_run RUN VSS 300f
Cw_vloc VLOC VSS 500f
Cw_cm  CM  VSS 20f
Cw_ca  CA  VSS 20f
Cw_cb  CB  VSS 20f
Cw_cl  CL  VSS 20f
Cw_dim DIM VSS 20f
Cw_enb ENB VSS 30f
Cw_enc ENC VSS 40f
Cw_rst RSTN VSS 30f
Cw_ok  OK  VSS 20f
.ends roltrip
