* ---------------------------------------------------------------------------
* qvco_rf.spice  bias, core, tanks, LO buffers, taps and detectors
* ---------------------------------------------------------------------------
* Parent of everything that touches a tank. The tap outputs leave as ports,
* so that the macro hangs its divider on them and the RF benches hang the
* divider's input stage alone.

.subckt qvco_rf iref en test_en band0 band1 band2 vtune lo_ip lo_in lo_qp lo_qn
+ tip tin tqp tqn ncml det_out det_ref vdd vss

* ---------------------------------------------------------------------------
* bias and core
* ---------------------------------------------------------------------------
Xbias   iref en test_en vtail vpg ncml ndet vdd vss                bias
Xcore   ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss   qvco_core
XLi     ip in vss                                                  inductor
XLq     qp qn vss                                                  inductor

* ---------------------------------------------------------------------------
* LO buffers
* ---------------------------------------------------------------------------
Xloip   ip  lo_ip  en  vdd  vss  lo_buffer
Xloin   in  lo_in  en  vdd  vss  lo_buffer
Xloqp   qp  lo_qp  en  vdd  vss  lo_buffer
Xloqn   qn  lo_qn  en  vdd  vss  lo_buffer

* ---------------------------------------------------------------------------
* taps
* ---------------------------------------------------------------------------
Xtapip  ip  tip  en  vdd  vss  tap_buffer
Xtapin  in  tin  en  vdd  vss  tap_buffer
Xtapqp  qp  tqp  en  vdd  vss  tap_buffer
Xtapqn  qn  tqn  en  vdd  vss  tap_buffer

* ---------------------------------------------------------------------------
* detectors, the Q one a dummy
* ---------------------------------------------------------------------------
Xdeti   ip  in  det_out  det_ref  ndet  test_en  en  vdd  vss  peak_det
Xdetq   qp  qn  dqo      dqr      ndet  test_en  en  vdd  vss  peak_det

* ---------------------------------------------------------------------------
* wiring between blocks
* ---------------------------------------------------------------------------
Cw_tip    tip     vss  10f
Cw_tin    tin     vss  10f
Cw_tqp    tqp     vss  10f
Cw_tqn    tqn     vss  10f
Cw_vtail  vtail   vss  150f
Cw_vpg    vpg     vss  100f
Cw_ndet   ndet    vss  30f
Cw_dqo    dqo     vss  10f
Cw_dqr    dqr     vss  10f
Cw_loip   lo_ip   vss  15f
Cw_loin   lo_in   vss  15f
Cw_loqp   lo_qp   vss  15f
Cw_loqn   lo_qn   vss  15f

.ends qvco_rf
