* ---------------------------------------------------------------------------
* cml2cmos.spice  CML to rail-to-rail converter
* ---------------------------------------------------------------------------
* Both PMOS loads are mirrored out, one of them through an NMOS mirror, so o1
* swings rail to rail. A plain mirror load would stop at the input pair's
* tail node, which sits 0.3 to 0.45 V up at CML input levels. With ncml at
* vss every current is off and a long PMOS gated by ncml holds o1 at vdd.
* Units are multiplied with m, because nothing here is matched to the Q side.

.subckt cml2cmos inp inn out ncml vdd vss

* ---------------------------------------------------------------------------
* input stage
* ---------------------------------------------------------------------------
* tail
XMt     t  ncml  vss  vss          sg13_lv_nmos  w=2u  l=0.5u  ng=2  m=4      $ 4 x 2 units of ncml, 80 uA

* input pair
XMia     pa  inp  t  vss            sg13_lv_nmos  w=1u  l=0.13u  m=4           $ 4 units a side, full steering at 0.3 V
XMib     pb  inn  t  vss            sg13_lv_nmos  w=1u  l=0.13u  m=4

* PMOS diodes
XMpa    pa  pa  vdd  vdd           sg13_lv_pmos  w=1u  l=0.13u  m=4           $ 4 units, up to 80 uA
XMpb    pb  pb  vdd  vdd           sg13_lv_pmos  w=1u  l=0.13u  m=4

* ---------------------------------------------------------------------------
* output branches
* ---------------------------------------------------------------------------
* pull-up, mirror of pa
XMua    o1  pa  vdd  vdd           sg13_lv_pmos  w=1u  l=0.13u  m=4           $ 1:1 with the diode

* pull-down, mirror of pb through an NMOS mirror
XMub    nd  pb  vdd  vdd           sg13_lv_pmos  w=1u  l=0.13u  m=4           $ 1:1 with the diode
XMnd    nd  nd  vss  vss           sg13_lv_nmos  w=0.5u  l=0.13u  m=4         $ 4 units, 1:1
XMno    o1  nd  vss  vss           sg13_lv_nmos  w=0.5u  l=0.13u  m=4

* off-state hold
XMhold  o1    ncml  vdd   vdd  sg13_lv_pmos  w=0.15u l=10u            $ 0.5 uA with ncml at vss, below 0.35 uA with the tails on

* ---------------------------------------------------------------------------
* output inverters
* ---------------------------------------------------------------------------
XMn1    o2    o1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ trip raised toward the middle of the o1 swing
XMp1    o2    o1    vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u
XMn2    out   o2    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ drives one cmos_div2 clock input
XMp2    out   o2    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
Cw_o1   o1    vss   1f
Cw_o2   o2    vss   1f

.ends cml2cmos
