* ---------------------------------------------------------------------------
* peak_det.spice  source-follower tank peak detector with replica
* ---------------------------------------------------------------------------
* det_out - det_ref reads the single-ended peak amplitude of the tank. The
* follower gates are AC-coupled and biased at vbias, about 0.8 V, because the
* tank common mode sits near one NMOS Vgs and would leave a DC-coupled
* follower cut off. The followers stay biased while en is high, since their
* coupling caps sit on the tank, and test_en only switches the two held
* nodes to the pins.
*
* The followers conduct only near each peak, well above their average
* current density, so the replica runs at 5.4 times their average density
* (one finger against six, 18 uA against 20 uA). Followers and replica are
* built of the same 1 um finger, because a narrow replica beside wide
* followers adds its narrow-width threshold shift to the reading, about
* 30 mV, which at the smallest tank (0.13 V, ss_hot, code 7) read 41 % high.
*
* The followers and the replica each sit in their own isolated p-well tied
* to their source. With the wells on vss the followers, whose source sits
* one amplitude above the replica's, lost about 7 % of the reading to body
* effect. The held nodes can fall only at the sink current, so they are
* pulled to vss while en is low and always settle from below.

.subckt peak_det inp inn det_out det_ref ndet test_en en vdd vss

* ---------------------------------------------------------------------------
* enable
* ---------------------------------------------------------------------------
XMeip   enb   en       vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
XMein   enb   en       vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u

* ---------------------------------------------------------------------------
* follower gate bias
* ---------------------------------------------------------------------------
XMbs    vbt   enb    vdd  vdd   sg13_lv_pmos  w=4u  l=0.13u   $ 40 mV drop at 27 uA, divider off with en
XRbt    vbt   vbias  vss  rppd  w=0.5u  l=28u   b=0           $ 15 kohm, 27 uA with the lower leg, 5 ns settling
XRbb    vbias vss    vss  rppd  w=0.5u  l=56u   b=0           $ 30 kohm, vbias = 2/3 vdd, vss with en low
XCvb    vbias vss    cap_cmim  w=12u  l=12u                   $ 0.2 pF

* ---------------------------------------------------------------------------
* peak followers
* ---------------------------------------------------------------------------
XCgp    inp   gp     cap_cmim  w=14u  l=14u                   $ 0.3 pF, the gate sees 97 % of the tank
XCgn    inn   gn     cap_cmim  w=14u  l=14u
XRgp    gp    vbias  vss  rppd  w=0.5u  l=38u   b=0           $ 20 kohm, 6 ns with the coupling cap, 1 % of the tank loss
XRgn    gn    vbias  vss  rppd  w=0.5u  l=38u   b=0
XMfp    vdd   gp     pk   pk   sg13_lv_nmos  w=6u  l=0.13u  ng=6   $ six replica fingers
XMfn    vdd   gn     pk   pk   sg13_lv_nmos  w=6u  l=0.13u  ng=6
XIfw    pk    vdd    vss  isolbox  w=10u  l=10u               $ both followers' well
XMsk    pk    ndet   vss  vss  sg13_lv_nmos  w=2u  l=0.5u      $ 20 uA, 5 ns to settle into the pin's 2 pF
XChold  pk    vss    cap_cmim  w=18u  l=18u                   $ 0.5 pF hold
XMpr    pk    enb    vss  vss  sg13_lv_nmos  w=1u  l=0.13u     $ held low with en

* ---------------------------------------------------------------------------
* replica at the bias point
* ---------------------------------------------------------------------------
XMrp    vdd   vbias  rf   rf   sg13_lv_nmos  w=1u  l=0.13u     $ one follower finger
XMrn    vdd   vbias  rf   rf   sg13_lv_nmos  w=1u  l=0.13u
XIrw    rf    vdd    vss  isolbox  w=6u  l=6u                 $ replica well
XMrk    rf    ndet   vss  vss  sg13_lv_nmos  w=1.8u  l=0.5u    $ 18 uA, centres the error from the smallest tank to the largest
XCref   rf    vss    cap_cmim  w=18u  l=18u
XMrr    rf    enb    vss  vss  sg13_lv_nmos  w=1u  l=0.13u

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
Cw_vbt  vbt   vss      2f
Cw_enb  enb   vss      2f

.ends peak_det
