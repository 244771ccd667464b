* ---------------------------------------------------------------------------
* qvco_core.spice  parallel-coupled complementary quadrature LC core
* ---------------------------------------------------------------------------
* I tank on ip/in, Q tank on qp/qn. The Q oscillator takes the I tank
* inverted at its coupling gates and the I oscillator takes the Q tank as it
* is. The inductors sit outside this cell.

.subckt qvco_core ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss

* enable inverter
XMep    en_b  en  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
XMen    en_b  en  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* oscillators
XI  ip  in  qp  qn  vtail  vpg  vtune  band0  band1  band2  en_b  vdd  vss  qvco_osc
XQ  qp  qn  in  ip  vtail  vpg  vtune  band0  band1  band2  en_b  vdd  vss  qvco_osc

.ends qvco_core

* ---------------------------------------------------------------------------
* one oscillator: tail, pairs, coupling, varactors, bank
* ---------------------------------------------------------------------------
* Densities and gm/ID are from the sizing tables at tt (build/tables).

.subckt qvco_osc p n cp cn vtail vpg vtune b0 b1 b2 en_b vdd vss

* tail, 1.6 mA at tt
XMt1  t  vtail  vdd  vdd  sg13_lv_pmos  w=70u  l=0.5u  ng=14   $ 4 units, 6.4 uA/um, gm/ID 6.6 (gmid_pmos, L 0.5)
XMt2  t  vtail  vdd  vdd  sg13_lv_pmos  w=70u  l=0.5u  ng=14
XMt3  t  vtail  vdd  vdd  sg13_lv_pmos  w=70u  l=0.5u  ng=14
XMt4  t  vtail  vdd  vdd  sg13_lv_pmos  w=70u  l=0.5u  ng=14

* ---------------------------------------------------------------------------
* PMOS main pair, gates AC-coupled
* ---------------------------------------------------------------------------
XMpa1  p  gpp  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6   $ 4 units, 10 uA/um, gm/ID 10 (gmid_pmos, L 0.13)
XMpa2  p  gpp  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpa3  p  gpp  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpa4  p  gpp  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpb1  n  gpn  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpb2  n  gpn  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpb3  n  gpn  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XMpb4  n  gpn  t  vdd  sg13_lv_pmos  w=15u  l=0.13u  ng=6
XCpp   n    gpp  cap_cmim  w=17u  l=17u                   $ 0.43 pF, 4x the gate
XCpn   p    gpn  cap_cmim  w=17u  l=17u
XRpp   gpp  vpg  vss  rppd  w=0.5u  l=7.5u  b=0             $ 4 kohm, 2 ns with the coupling cap and gate
XRpn   gpn  vpg  vss  rppd  w=0.5u  l=7.5u  b=0

* ---------------------------------------------------------------------------
* NMOS main pair, DC-coupled, sets the tank common mode
* ---------------------------------------------------------------------------
XMna1  p  n  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4   $ 4 units, 15 uA/um, gm/ID 11.8 (gmid_nmos, L 0.13)
XMna2  p  n  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMna3  p  n  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMna4  p  n  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMnb1  n  p  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMnb2  n  p  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMnb3  n  p  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4
XMnb4  n  p  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=4

* ---------------------------------------------------------------------------
* coupling pairs, m = 0.5, lagged through R into the gates
* ---------------------------------------------------------------------------
* The series resistors and the coupling gates form a lag of about 55 deg at
* 2.44 GHz. It is what makes the Q-leading mode unstable.
XMca1  p  gcnp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2   $ 4 units, half the main pair
XMca2  p  gcnp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMca3  p  gcnp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMca4  p  gcnp  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMcb1  n  gcnn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMcb2  n  gcnn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMcb3  n  gcnn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XMcb4  n  gcnn  vss  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=2
XRcnp  cp  gcnp  vss  rppd  w=1u  l=8u  b=0                  $ 2.1 kohm into about 45 fF
XRcnn  cn  gcnn  vss  rppd  w=1u  l=8u  b=0

XMcc1  p  gcpp  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3   $ 4 units, half the main pair
XMcc2  p  gcpp  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcc3  p  gcpp  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcc4  p  gcpp  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcd1  n  gcpn  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcd2  n  gcpn  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcd3  n  gcpn  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XMcd4  n  gcpn  t  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3
XCcp   cp    xcp   cap_cmim  w=14u  l=14u                     $ 0.3 pF, 4x the gate
XCcn   cn    xcn   cap_cmim  w=14u  l=14u
XRcpp  xcp   gcpp  vss  rppd  w=1u  l=5.5u  b=0              $ 1.5 kohm into about 65 fF
XRcpn  xcn   gcpn  vss  rppd  w=1u  l=5.5u  b=0
XRbcp  gcpp  vpg   vss  rppd  w=0.5u  l=7.5u  b=0             $ 4 kohm bias, as the pair
XRbcn  gcpn  vpg   vss  rppd  w=0.5u  l=7.5u  b=0

* ---------------------------------------------------------------------------
* varactors, AC-coupled, gates held at vss
* ---------------------------------------------------------------------------
XCvp   p    gvp  cap_cmim  w=28u  l=28u                       $ 1.2 pF, sets the tuning span
XCvn   n    gvn  cap_cmim  w=28u  l=28u
XRvp   gvp  vss  vss  rppd  w=1u  l=3.75u  b=0                 $ 1 kohm, 3 ns with the varactor, below 10 kohm for noise
XRvn   gvn  vss  vss  rppd  w=1u  l=3.75u  b=0
XMvp1  vtune  gvp  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40   $ 4 units, 0.3 to 1 pF
XMvp2  vtune  gvp  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvp3  vtune  gvp  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvp4  vtune  gvp  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvn1  vtune  gvn  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvn2  vtune  gvn  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvn3  vtune  gvn  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40
XMvn4  vtune  gvn  vtune  vtune  sg13_lv_pmos  w=40u  l=0.5u  ng=40

* ---------------------------------------------------------------------------
* fixed centring capacitor
* ---------------------------------------------------------------------------
XCfix  p  n  cap_cmim  w=20u  l=20u                           $ 0.61 pF differential, centres code 3 on the extracted core

* ---------------------------------------------------------------------------
* switched bank, binary, LSB 88 fF differential
* ---------------------------------------------------------------------------
XB0  p  n  b0  vdd  vss  qvco_bank_bit0
XB1  p  n  b1  vdd  vss  qvco_bank_bit1
XB2  p  n  b2  vdd  vss  qvco_bank_bit2

* tank held at vss while off
XMhp  p  en_b  vss  vss  sg13_lv_nmos  w=1u  l=0.13u
XMhn  n  en_b  vss  vss  sg13_lv_nmos  w=1u  l=0.13u

.ends qvco_osc

* ---------------------------------------------------------------------------
* bank bits: caps to a differential switch, driver from the band pin
* ---------------------------------------------------------------------------
* Switch width scales with the bit so that every bit keeps Q above 20.

.subckt qvco_bank_bit0 p n b vdd vss
XDrv  b  on  vdd  vss  qvco_switch_driver
XCp   p   sp  cap_cmim  w=10.8u  l=10.8u                      $ 175 fF a side, 88 fF differential
XCn   n   sn  cap_cmim  w=10.8u  l=10.8u
XMs   sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8      $ 30 ohm, Q about 25
XMdp  sp  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u            $ holds the plates at vss
XMdn  sn  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u
XMup  sp  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u            $ reverse-biases the switch when off
XMun  sn  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u
.ends qvco_bank_bit0

.subckt qvco_bank_bit1 p n b vdd vss
XDrv  b  on  vdd  vss  qvco_switch_driver
XCp1  p   sp  cap_cmim  w=10.8u  l=10.8u                      $ 2 LSB units a side
XCp2  p   sp  cap_cmim  w=10.8u  l=10.8u
XCn1  n   sn  cap_cmim  w=10.8u  l=10.8u
XCn2  n   sn  cap_cmim  w=10.8u  l=10.8u
XMs1  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8      $ 2 switch units
XMs2  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8
XMdp  sp  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u
XMdn  sn  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u
XMup  sp  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u
XMun  sn  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u
.ends qvco_bank_bit1

.subckt qvco_bank_bit2 p n b vdd vss
XDrv  b  on  vdd  vss  qvco_switch_driver
XCp1  p   sp  cap_cmim  w=10.8u  l=10.8u                      $ 4 LSB units a side
XCp2  p   sp  cap_cmim  w=10.8u  l=10.8u
XCp3  p   sp  cap_cmim  w=10.8u  l=10.8u
XCp4  p   sp  cap_cmim  w=10.8u  l=10.8u
XCn1  n   sn  cap_cmim  w=10.8u  l=10.8u
XCn2  n   sn  cap_cmim  w=10.8u  l=10.8u
XCn3  n   sn  cap_cmim  w=10.8u  l=10.8u
XCn4  n   sn  cap_cmim  w=10.8u  l=10.8u
XMs1  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8      $ 4 switch units
XMs2  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8
XMs3  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8
XMs4  sp  on  sn  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=8
XMdp  sp  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u
XMdn  sn  on  vss vss  sg13_lv_nmos  w=1u   l=0.13u
XMup  sp  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u
XMun  sn  on  vdd vdd  sg13_lv_pmos  w=0.5u l=0.13u
.ends qvco_bank_bit2

.subckt qvco_switch_driver b on vdd vss
XM1p  bb  b   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
XM1n  bb  b   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XM2p  on  bb  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
XM2n  on  bb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u
.ends qvco_switch_driver
