* ---------------------------------------------------------------------------
* div16.spice  test-mode divide-by-16 chain
* ---------------------------------------------------------------------------

.subckt div16 ckp ckn div_out ncml vdd vss

* ---------------------------------------------------------------------------
* stages
* ---------------------------------------------------------------------------
Xcml    ckp   ckn   cp    cn    ncml  vdd  vss  cml_div2
Xconv   cp    cn    c2    ncml  vdd   vss  cml2cmos
Xdiv1   c2    c4    vdd   vss   cmos_div2
Xdiv2   c4    c8    vdd   vss   cmos_div2
Xdiv3   c8    c16   vdd   vss   cmos_div2

* ---------------------------------------------------------------------------
* output inverter
* ---------------------------------------------------------------------------
XMon    div_out  c16  vss  vss  sg13_lv_nmos  w=1u  l=0.13u            $ 50 fF, 10-90 % edges 0.2 ns, 0.27 ns at ss_hot
XMop    div_out  c16  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
Cw_ckp  ckp   vss   5f
Cw_ckn  ckn   vss   5f
Cw_cp   cp    vss   3f
Cw_cn   cn    vss   3f
Cw_c2   c2    vss   3f
Cw_c4   c4    vss   2f
Cw_c8   c8    vss   2f
Cw_c16  c16   vss   2f

.ends div16
