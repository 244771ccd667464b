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

* self-biased first stage
* The tank swing at the gate is small, so this stage works as a linear
* amplifier whose phase follows its own gm and gds. Its threshold mismatch
* set most of the buffer skew, so the stage is long and wide, in 8 units.
XMnf1    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u   $ 8 units, 1.2 um2 each, skew share 0.35 deg
XMnf2    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf3    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf4    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf5    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf6    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf7    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMnf8    first    bias     foot  vss  sg13_lv_nmos  w=0.96u  l=0.2u
XMpf1    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u   $ Wp = 2 Wn, trip near vdd/2, 0.5 mA a buffer at 2.44 GHz
XMpf2    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf3    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf4    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf5    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf6    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf7    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u
XMpf8    first    bias     vdd   vdd  sg13_lv_pmos  w=1.92u  l=0.2u

* enable
* With en low the footer opens and the pull-up takes the first stage and,
* through the feedback resistors, the gate to vdd, so no stage conducts.
XMfoot    foot     en       vss   vss  sg13_lv_nmos  w=20u    l=0.13u   $ 20 mV drop at the stage current
XMup      first    en       vdd   vdd  sg13_lv_pmos  w=0.15u  l=0.13u   $ minimum, leakage path only

* inverter chain
* Two stages, not three, so the delay that mismatch scales is short. The
* kit draws its length and width error per instance, so every stage is 8
* units. The output is the inverse of the tank node on all four phases.
XMna1    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u   $ 8 units, taper of 1.6, full swing at ss_hot
XMna2    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna3    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna4    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna5    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna6    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna7    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMna8    second   first    vss   vss  sg13_lv_nmos  w=0.6u  l=0.2u
XMpa1    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u   $ raised trip for a 50 % output duty
XMpa2    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa3    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa4    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa5    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa6    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa7    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMpa8    second   first    vdd   vdd  sg13_lv_pmos  w=1.4u  l=0.2u
XMno1    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u   $ 8 units, 50 fF mixer load, 20 ps edges
XMno2    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno3    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno4    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno5    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno6    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno7    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMno8    out      second   vss   vss  sg13_lv_nmos  w=0.625u  l=0.13u
XMpo1    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo2    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo3    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo4    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo5    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo6    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo7    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u
XMpo8    out      second   vdd   vdd  sg13_lv_pmos  w=1.25u  l=0.13u

* estimated wiring
Cw_in     in       vss  2f
Cw_bias   bias     vss  1f
Cw_first  first    vss  2f
Cw_second second   vss  2f

.ends lo_buffer
