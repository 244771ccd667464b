* ---------------------------------------------------------------------------
* lo_buffer.spice  self-biased LO buffer driving one mixer phase
* ---------------------------------------------------------------------------

.subckt lo_buffer in out en vdd vss

* input coupling
* The MIM cap is over twice the first stage's gate load with its Miller
* part, so the gate keeps two thirds of the smallest tank swing.
XCc       in       bias     cap_cmim  w=9u  l=9u                        $ 120 fF

* bias feedback
* The feedback is split and its middle bypassed, so at RF the gate sees the
* second resistor alone rather than the first stage's gain across one
* resistor, which would load the tank with a few kohm. The bypass is kept
* small because it adds a pole to the bias loop.
XRf1      first    feedback vss  rppd  w=0.5u  l=40u                    $ 21 kohm
XRf2      feedback bias     vss  rppd  w=0.5u  l=80u                    $ 42 kohm, 3 ns bias settling
XCf       feedback vss      cap_cmim   w=3u   l=3u                      $ 14 fF, more costs phase margin

* self-biased first stage, four units per side for matching
XMn1      first    bias     foot  vss  sg13_lv_nmos  w=1.25u  l=0.13u   $ Wp = 2 Wn, trip near vdd/2
XMn2      first    bias     foot  vss  sg13_lv_nmos  w=1.25u  l=0.13u
XMn3      first    bias     foot  vss  sg13_lv_nmos  w=1.25u  l=0.13u
XMn4      first    bias     foot  vss  sg13_lv_nmos  w=1.25u  l=0.13u
XMp1      first    bias     vdd   vdd  sg13_lv_pmos  w=2.5u   l=0.13u   $ 0.45 mA a buffer at 2.44 GHz
XMp2      first    bias     vdd   vdd  sg13_lv_pmos  w=2.5u   l=0.13u
XMp3      first    bias     vdd   vdd  sg13_lv_pmos  w=2.5u   l=0.13u
XMp4      first    bias     vdd   vdd  sg13_lv_pmos  w=2.5u   l=0.13u

* enable
* With en low the footer opens and the pull-up takes the first stage and,
* through the feedback resistors, the gate to vdd, so no stage conducts.
XMfoot    foot     en       vss   vss  sg13_lv_nmos  w=20u    l=0.13u   $ 20 mV drop at the stage current
XMup      first    en       vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.13u   $ minimum, leakage path only

* inverter chain
XMn5      second   first    vss   vss  sg13_lv_nmos  w=1u     l=0.13u   $ taper of 2.5 a stage
XMp5      second   first    vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u
XMn6      third    second   vss   vss  sg13_lv_nmos  w=2.5u   l=0.13u
XMp6      third    second   vdd   vdd  sg13_lv_pmos  w=5u     l=0.13u
XMn7      out      third    vss   vss  sg13_lv_nmos  w=5u     l=0.13u   $ 50 fF mixer load, 15 ps edges
XMp7      out      third    vdd   vdd  sg13_lv_pmos  w=10u    l=0.13u

* estimated wiring
Cw_in     in       vss  2f
Cw_bias   bias     vss  1f
Cw_first  first    vss  1f
Cw_second second   vss  1f
Cw_third  third    vss  2f

.ends lo_buffer
