* ---------------------------------------------------------------------------
* tap_buffer.spice  self-biased tank tap clocking the CML divider
* ---------------------------------------------------------------------------

.subckt tap_buffer in out en vdd vss

* input coupling
* The MIM cap is about six times the first stage's gate load, so the gate
* keeps over 80% of the smallest tank swing and the tank sees little more
* than the gate.
XCc       in       bias     cap_cmim  w=10u  l=10u                      $ 150 fF, six times the gate

* bias feedback
* The feedback is split and its middle bypassed, so at RF the gate sees the
* second resistor alone rather than the first stage's gain across one
* resistor, which would load the tank with a few kohm. The bypass is kept
* small because it adds a pole to the bias loop.
XRf1      first    feedback vss  rppd  w=0.5u  l=50u                    $ 27 kohm
XRf2      feedback bias     vss  rppd  w=0.5u  l=100u                   $ 54 kohm, 4 to 6 ns bias settling
XCf       feedback vss      cap_cmim   w=3u   l=3u                      $ 14 fF

* self-biased first stage, four units per side for matching
XMn1      first    bias     foot  vss  sg13_lv_nmos  w=0.6u   l=0.13u   $ half the LO buffer, 0.1 mA a tap
XMn2      first    bias     foot  vss  sg13_lv_nmos  w=0.6u   l=0.13u
XMn3      first    bias     foot  vss  sg13_lv_nmos  w=0.6u   l=0.13u
XMn4      first    bias     foot  vss  sg13_lv_nmos  w=0.6u   l=0.13u
XMp1      first    bias     vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u   $ Wp = 2 Wn
XMp2      first    bias     vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XMp3      first    bias     vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XMp4      first    bias     vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u

* enable
* With en low the footer opens and the pull-up takes the first stage and,
* through the feedback resistors, the gate to vdd, so no stage conducts.
XMfoot    foot     en       vss   vss  sg13_lv_nmos  w=8u     l=0.13u   $ 20 mV drop at the stage current
XMup      first    en       vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.13u   $ minimum, leakage path only

* output inverters
* The clock node carries about 35 fF (10 um of CML clock gates and the
* wires). A 0.6 um output stage left it a 0.6 V sine at 2.7 GHz at
* ss_cold, which starved the 4:1 clock pairs of their sense phase, so the
* output stage drives it rail to rail with edges near 50 ps instead.
XMn5      second   first    vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u   $ taper of 2.5
XMp5      second   first    vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XMn6      out      second   vss   vss  sg13_lv_nmos  w=1.5u   l=0.13u   $ rail to rail into 35 fF at 3 GHz, ss_cold
XMp6      out      second   vdd   vdd  sg13_lv_pmos  w=3u     l=0.13u

* estimated wiring
Cw_in     in       vss  2f
Cw_bias   bias     vss  1f
Cw_first  first    vss  1f
Cw_second second   vss  1f

.ends tap_buffer
