* ---------------------------------------------------------------------------
* cmos_div2.spice  static CMOS divide-by-2
* ---------------------------------------------------------------------------
* Transmission-gate master-slave flip-flop on the rising edge of clk, whose
* slave feedback node (the inverse of out) is its data input.

.subckt cmos_div2 clk out vdd vss

* ---------------------------------------------------------------------------
* clock buffers
* ---------------------------------------------------------------------------
XMcn1   ckb   clk   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ the only load on clk, about 2 fF
XMcp1   ckb   clk   vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u          $ 2:1 for equal edges
XMcn2   ck    ckb   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ drives four gates, skew to ckb one gate delay
XMcp2   ck    ckb   vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u

* ---------------------------------------------------------------------------
* master latch, transparent with clk low
* ---------------------------------------------------------------------------
XMtn1   d     ckb   m     vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ data gate, 1.4 GHz at ss_hot with margin
XMtp1   d     ck    m     vdd  sg13_lv_pmos  w=0.3u  l=0.13u          $ passes the high level
XMin1   mb    m     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ drives the slave gate and keeper
XMip1   mb    m     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XMfn1   mf    mb    vss   vss  sg13_lv_nmos  w=0.15u l=0.13u          $ keeper
XMfp1   mf    mb    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u          $ minimum, loads mb little
XMkn1   mf    ck    m     vss  sg13_lv_nmos  w=0.15u l=0.13u          $ keeper gate
XMkp1   mf    ckb   m     vdd  sg13_lv_pmos  w=0.15u l=0.13u          $ minimum, holds a static level

* ---------------------------------------------------------------------------
* slave latch, transparent with clk high
* ---------------------------------------------------------------------------
XMtn2   mb    ck    s     vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ data gate
XMtp2   mb    ckb   s     vdd  sg13_lv_pmos  w=0.3u  l=0.13u          $ passes the high level
XMin2   out   s     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u          $ drives the next clock input
XMip2   out   s     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XMfn2   d     out   vss   vss  sg13_lv_nmos  w=0.15u l=0.13u          $ keeper, also the data input
XMfp2   d     out   vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u          $ its delay keeps d steady past the clock skew
XMkn2   d     ckb   s     vss  sg13_lv_nmos  w=0.15u l=0.13u          $ keeper gate
XMkp2   d     ck    s     vdd  sg13_lv_pmos  w=0.15u l=0.13u          $ minimum, holds a static level

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
Cw_ck   ck    vss   0.5f
Cw_ckb  ckb   vss   0.5f
Cw_d    d     vss   0.5f

.ends cmos_div2
