* ---------------------------------------------------------------------------
* peak_det.spice  source-follower tank peak detector with replica
* ---------------------------------------------------------------------------
* det_out - det_ref reads the single-ended peak amplitude of the tank. The
* follower gates are AC-coupled and biased at vbias, about 0.8 V, because the
* tank common mode sits near one NMOS Vgs and would leave a DC-coupled
* follower cut off. The followers stay biased while en is high, since their
* coupling caps sit on the tank, and test_en only switches the two held
* nodes to the pins.

.subckt peak_det inp inn det_out det_ref ndet test_en en vdd vss

* ---------------------------------------------------------------------------
* follower gate bias
* ---------------------------------------------------------------------------
XRbt    vdd   vbias  vss  rppd  w=0.5u  l=28u   b=0           $ 15 kohm, 27 uA with the lower leg, 5 ns settling
XRbb    vbias vbb    vss  rppd  w=0.5u  l=56u   b=0           $ 30 kohm, vbias = 2/3 vdd
XMbs    vbb   en     vss  vss   sg13_lv_nmos  w=2u  l=0.13u   $ divider off with en
XCvb    vbias vss    cap_cmim  w=12u  l=12u                   $ 0.2 pF

* ---------------------------------------------------------------------------
* peak followers
* ---------------------------------------------------------------------------
XCgp    inp   gp     cap_cmim  w=10u  l=10u                   $ 150 fF, 50x the gate
XCgn    inn   gn     cap_cmim  w=10u  l=10u
XRgp    gp    vbias  vss  rppd  w=0.5u  l=38u   b=0           $ 20 kohm, 3 ns with the coupling cap, 1 % of the tank loss
XRgn    gn    vbias  vss  rppd  w=0.5u  l=38u   b=0
XMfp    vdd   gp     pk   vss  sg13_lv_nmos  w=8u  l=0.13u     $ 8x the replica, which matches the peak current
XMfn    vdd   gn     pk   vss  sg13_lv_nmos  w=8u  l=0.13u
XMsk    pk    ndet   vss  vss  sg13_lv_nmos  w=1u  l=0.5u      $ 10 uA, 8 mV droop a period
XChold  pk    vss    cap_cmim  w=18u  l=18u                   $ 0.5 pF hold

* ---------------------------------------------------------------------------
* replica at the bias point
* ---------------------------------------------------------------------------
XMrp    vdd   vbias  rf   vss  sg13_lv_nmos  w=1u  l=0.13u     $ 10 uA in 2 um, the followers' density at the peak
XMrn    vdd   vbias  rf   vss  sg13_lv_nmos  w=1u  l=0.13u
XMrk    rf    ndet   vss  vss  sg13_lv_nmos  w=1u  l=0.5u      $ 10 uA
XCref   rf    vss    cap_cmim  w=18u  l=18u

* ---------------------------------------------------------------------------
* output switches
* ---------------------------------------------------------------------------
XMtip   tb    test_en  vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u
XMtin   tb    test_en  vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMon    pk    test_en  det_out  vss  sg13_lv_nmos  w=2u    l=0.13u   $ transmission gates into 2 pF
XMop    pk    tb       det_out  vdd  sg13_lv_pmos  w=4u    l=0.13u
XMrn2   rf    test_en  det_ref  vss  sg13_lv_nmos  w=2u    l=0.13u
XMrp2   rf    tb       det_ref  vdd  sg13_lv_pmos  w=4u    l=0.13u
Cw_pk   pk    vss      10f
Cw_rf   rf    vss      10f
Cw_gp   gp    vss      2f
Cw_gn   gn    vss      2f

.ends peak_det
