* ---------------------------------------------------------------------------
* powqo.spice  POWQO quadrature VCO macro, top level
* ---------------------------------------------------------------------------

.include qvco_rf.spice
.include div16.spice

.subckt powqo iref en test_en band0 band1 band2 vtune lo_ip lo_in lo_qp lo_qn
+ div_out det_out det_ref vdd vss

Xrf     iref en test_en band0 band1 band2 vtune lo_ip lo_in lo_qp lo_qn
+       tip tin tqp tqn ncml det_out det_ref vdd vss                qvco_rf

* divider on the I taps
Xdiv    tip  tin  div_out  ncml  vdd  vss                           div16

* The dummy divide-by-2 loads the Q taps as the divider loads the I taps.
* Its tails stay off, which moves its input capacitance by a few fF only.
Xdummy  tqp  tqn  dqp  dqn  vss  vdd  vss                           cml_div2

Cw_ncml   ncml    vss  30f
Cw_dqp    dqp     vss  5f
Cw_dqn    dqn     vss  5f

.ends powqo
