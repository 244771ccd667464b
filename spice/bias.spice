* ---------------------------------------------------------------------------
* bias.spice  reference mirrors, tail and pair-gate bias, gating
* ---------------------------------------------------------------------------
* iref is a 50 uA sink outside the macro. Every current below is a mirror of
* it in 10 uA units (PMOS w=2u l=0.5u, NMOS w=1u l=0.5u). Nothing here is
* matched between I and Q, so units are multiplied with m.

.subckt bias iref en test_en vtail vpg ncml ndet vdd vss

* ---------------------------------------------------------------------------
* control decode
* ---------------------------------------------------------------------------
* en_b high when off, tm_b low only with en and test_en both high
XMenp   en_b  en       vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u     $ logic inverter
XMenn   en_b  en       vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMtp1   tm_b  en       vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u     $ NAND2
XMtp2   tm_b  test_en  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
XMtn1   tm_b  en       tmx   vss  sg13_lv_nmos  w=1u    l=0.13u
XMtn2   tmx   test_en  vss   vss  sg13_lv_nmos  w=1u    l=0.13u

* ---------------------------------------------------------------------------
* iref diode
* ---------------------------------------------------------------------------
XMr     iref  iref  vdd  vdd  sg13_lv_pmos  w=2u  l=0.5u  m=5   $ Vsg about 0.62 V at 10 uA a unit

* ---------------------------------------------------------------------------
* NMOS reference, 40 uA
* ---------------------------------------------------------------------------
* The en switch is in the sources of XMp1 and XMd1, so its drop comes
* straight off their Vsg. It is sized for a few mV.
XMs1    nsw   en_b  vdd   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=8  $ en switch, 5 mV drop
XMp1    nref  iref  nsw   vdd  sg13_lv_pmos  w=2u    l=0.5u  m=4   $ 40 uA
XMn1    nref  nref  vss   vss  sg13_lv_nmos  w=1u    l=0.5u  m=4   $ 10 uA a unit
XMn1off nref  en_b  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u   $ off clamp

* ---------------------------------------------------------------------------
* tail gate line, 196 uA diode
* ---------------------------------------------------------------------------
* The diode takes 1/8 of a tail so that the line, about 3 pF of tail gates,
* is pulled from vdd to its bias within 20 ns of en.
XMtd    vtail  vtail  vdd  vdd  sg13_lv_pmos  w=17.5u  l=0.5u  ng=5  m=2   $ 1/8 of one tail
XMtoff  vtail  en     vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u        $ line held at vdd when off
XMten   vtx    en     vss  vss  sg13_lv_nmos  w=16u    l=0.13u  ng=4  $ en switch, 8 to 11 mV drop
XMtk    vtail  nref   vtx  vss  sg13_lv_nmos  w=4.9u   l=0.5u  m=4    $ 196 uA, 1.57 mA a tail
Cw_vtail vtail vss 200f

* ---------------------------------------------------------------------------
* PMOS pair gate bias
* ---------------------------------------------------------------------------
* vpg sits one pair-device Vsg below vdd - Ihead * Rhead, so the tail node
* keeps about 0.27 V over every corner and supply. The replica runs at the
* pair's 10 uA/um. vpg is held at vss while off.
* The replica and its sink stay off until the start window closes, so the
* PMOS gate nodes float up with the tank common mode through their coupling
* caps instead of being charged from vpg first and kicked above it. The
* replica then only trims them to vpg. Rhead is bypassed because the gate
* nodes load vpg with about 4.6 pF, which Rhead alone would settle in 8 ns.
* The gate nodes land 0.2 to 0.35 V above vpg, and the sink alone slews
* that off slowly where vpg is low (0.12 V at ss_cold). XCkick takes about
* 0.4 pC off vpg as hold falls, which removes most of it.
XMph    vhead  hold   vdd   vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4        $ head switch, 25 to 40 mV drop
XRhead  vhead  vsrc   vss   rppd  w=2u  l=6.7u  b=0                         $ 0.9 kohm, 0.27 V at 300 uA
XCsrc   vsrc   vdd    cap_cmim  w=36u  l=36u                                $ 2 pF, 1.8 ns with Rhead
XMpr    vpg    vpg    vsrc  vdd  sg13_lv_pmos  w=7.5u  l=0.13u  ng=3  m=4   $ pair replica, 300 uA
XMpks   vpg    run    vks   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4       $ sink switch, 12 to 17 mV drop
XMpk    vks    nref   vss   vss  sg13_lv_nmos  w=5u    l=0.5u  m=6          $ 300 uA
XMpoff  vpg    en_b   vss   vss  sg13_lv_nmos  w=1u    l=0.13u              $ held at vss while off
XCvpg   vpg    vss    cap_cmim  w=12u  l=12u                                $ 0.2 pF, replica noise
XCkick  hold   vpg    cap_cmim  w=15u  l=15u                                $ 0.35 pF, see below
Cw_vpg  vpg    vss    50f

* ---------------------------------------------------------------------------
* CML divider bias, test mode only
* ---------------------------------------------------------------------------
XMcs    csw    tm_b   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u   $ test-mode switch
XMc1    ncml   iref   csw   vdd  sg13_lv_pmos  w=2u    l=0.5u  m=4   $ 40 uA
XMcn    ncml   ncml   vss   vss  sg13_lv_nmos  w=1u    l=0.5u  m=4   $ diode of the CML tails
XMcoff  ncml   tm_b   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u   $ tails off outside test mode
Cw_ncml ncml   vss    30f

* ---------------------------------------------------------------------------
* detector bias, on with en
* ---------------------------------------------------------------------------
XMd1    ndet   iref   nsw   vdd  sg13_lv_pmos  w=2u    l=0.5u  m=2   $ 20 uA
XMdn    ndet   ndet   vss   vss  sg13_lv_nmos  w=1u    l=0.5u  m=2   $ diode of the detector sinks
XMdoff  ndet   en_b   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
Cw_ndet ndet   vss    20f

* ---------------------------------------------------------------------------
* start window
* ---------------------------------------------------------------------------
* hold is high while en is low and for 11 to 15 ns after it rises, by which
* time the tank common mode has risen. wx is discharged as soon as en falls,
* so the window re-arms for the next start.
XRwin   en     wx     vss   rppd  w=0.5u  l=56u  b=0                       $ 30 kohm
XCwin   wx     vss    cap_cmim  w=18u  l=18u                                $ 0.5 pF, 15 ns with XRwin
XMwrst  wx     en_b   vss   vss  sg13_lv_nmos  w=1u    l=0.13u
XMw1p   wy     wx     vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XMw1n   wy     wx     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u
XMw2p   run    wy     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
XMw2n   run    wy     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMw3p   hold   run    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u
XMw3n   hold   run    vss   vss  sg13_lv_nmos  w=1u    l=0.13u

.ends bias
