* ---------------------------------------------------------------------------
* cml_div2.spice  CML master-slave divide-by-2
* ---------------------------------------------------------------------------
* Units are multiplied with m, because the divider's offset shifts only its
* sensitivity and is no part of the I/Q balance.
*
* The hold side of each clock pair is four times as wide as the sense side.
* With a dead tank both taps rest at one level, often near vdd, and at 2:1
* the latch ring free-ran near 1.2 GHz, which a count window at 2.4 GHz input
* would pass. At 4:1 the sense pairs get a fifth of the tail, and the ring
* is static or runs below 0.95 GHz. Each side still carries the whole tail
* when the clocks are driven rail to rail.
*
* At ss and 105 C the clock crossings starve each tail, so the loads and the
* tail capacitors are sized for swing there rather than the current, which
* would cost power and speed up the dead-tank ring.

.subckt cml_div2 ckp ckn outp outn ncml vdd vss

* ---------------------------------------------------------------------------
* master latch, transparent with ckp high
* ---------------------------------------------------------------------------
* tail
XMmt    mt  ncml  vss  vss         sg13_lv_nmos  w=7u  l=0.5u  ng=7  m=4      $ 4 x 7 units of ncml, 0.28 mA
XCmt    mt    vss   cap_cmim  w=12u  l=12u                           $ 0.22 pF, holds the tail node through clock crossings

* clock pair
XMmcs   ms  ckp  mt  vss           sg13_lv_nmos  w=0.5u  l=0.13u  m=4         $ sense side, 0.28 mA from a 1 V clock
XMmch   mh  ckn  mt  vss           sg13_lv_nmos  w=2u  l=0.13u  m=4           $ hold side, four times the sense side

* sense pair, fed back inverted from the slave
XMmsn   mn  outn  ms  vss          sg13_lv_nmos  w=2u  l=0.13u  m=4           $ 4 units a side, gm/ID 11 at 0.14 mA
XMmsp   mp  outp  ms  vss          sg13_lv_nmos  w=2u  l=0.13u  m=4

* hold pair
XMmhn   mn  mp  mh  vss            sg13_lv_nmos  w=2u  l=0.13u  m=4           $ 4 units a side, gm R near 2 for fast regeneration
XMmhp   mp  mn  mh  vss            sg13_lv_nmos  w=2u  l=0.13u  m=4

* loads
XRm1    vdd   mp1   vss  rppd  w=1u  l=1.38u  b=0                     $ 4 units in series, 1.70 kohm, 1.56 at bcs and 105 C
XRm2    mp1   mp2   vss  rppd  w=1u  l=1.38u  b=0
XRm3    mp2   mp3   vss  rppd  w=1u  l=1.38u  b=0
XRm4    mp3   mp    vss  rppd  w=1u  l=1.38u  b=0
XRm5    vdd   mn1   vss  rppd  w=1u  l=1.38u  b=0
XRm6    mn1   mn2   vss  rppd  w=1u  l=1.38u  b=0
XRm7    mn2   mn3   vss  rppd  w=1u  l=1.38u  b=0
XRm8    mn3   mn    vss  rppd  w=1u  l=1.38u  b=0

* ---------------------------------------------------------------------------
* slave latch, transparent with ckn high
* ---------------------------------------------------------------------------
* tail
XMst    st  ncml  vss  vss         sg13_lv_nmos  w=7u  l=0.5u  ng=7  m=4      $ 4 x 7 units of ncml, 0.28 mA
XCst    st    vss   cap_cmim  w=12u  l=12u                           $ 0.22 pF, holds the tail node through clock crossings

* clock pair
XMscs   ss  ckn  st  vss           sg13_lv_nmos  w=0.5u  l=0.13u  m=4         $ sense side, 0.28 mA from a 1 V clock
XMsch   sh  ckp  st  vss           sg13_lv_nmos  w=2u  l=0.13u  m=4           $ hold side, four times the sense side

* sense pair
XMssn   outn  mp  ss  vss          sg13_lv_nmos  w=2u  l=0.13u  m=4           $ 4 units a side, gm/ID 11 at 0.14 mA
XMssp   outp  mn  ss  vss          sg13_lv_nmos  w=2u  l=0.13u  m=4

* hold pair
XMshn   outn  outp  sh  vss        sg13_lv_nmos  w=2u  l=0.13u  m=4           $ 4 units a side, gm R near 2 for fast regeneration
XMshp   outp  outn  sh  vss        sg13_lv_nmos  w=2u  l=0.13u  m=4

* loads
XRs1    vdd   op1   vss  rppd  w=1u  l=1.38u  b=0                     $ 4 units in series, 1.70 kohm, 1.56 at bcs and 105 C
XRs2    op1   op2   vss  rppd  w=1u  l=1.38u  b=0
XRs3    op2   op3   vss  rppd  w=1u  l=1.38u  b=0
XRs4    op3   outp  vss  rppd  w=1u  l=1.38u  b=0
XRs5    vdd   on1   vss  rppd  w=1u  l=1.38u  b=0
XRs6    on1   on2   vss  rppd  w=1u  l=1.38u  b=0
XRs7    on2   on3   vss  rppd  w=1u  l=1.38u  b=0
XRs8    on3   outn  vss  rppd  w=1u  l=1.38u  b=0

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
Cw_mp   mp    vss   2f
Cw_mn   mn    vss   2f
Cw_outp outp  vss   2f
Cw_outn outn  vss   2f

.ends cml_div2
