* the schematic of tests/cases/fingers.spice: the pair as two units of its
* half cell, the lone transistor as itself
.subckt pair a b g vss
XH1  a  b  g  vss  half
XH2  b  a  g  vss  half
XM3  a  b  vss  vss  sg13_lv_nmos  w=1u  l=0.13u
XC4  a  vss  cap_cmim  w=10.8u  l=10.8u
.ends pair

.subckt half d s g vss
XM1  d  g  s  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
.ends half
