POWQO irr: I/Q error at the LO outputs, one mismatch sample
* ---------------------------------------------------------------------------
* irr.sp  LO waveforms for the image-rejection post script
* ---------------------------------------------------------------------------
* Code 3 at vtune 0.55 V, started from en with tank noise sized from .noise.
* The oscillator reaches 90 % amplitude by about 30 ns, so 45 to 60 ns
* (about 36 periods) is taken as settled.
* irr_post.py reads the settled LO outputs written to irr_lo.dat.

.include ../spice/qvco_rf.spice

.param en0=0 sig=1u

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse({en0} {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500
Vb0     b0_s    0   {vdd}
Vb1     b1_s    0   {vdd}
Vb2     b2_s    0   0
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500
Vtune   vt_s    0   0.55
Rtune   vt_s    vtune 1k

* ---------------------------------------------------------------------------
* RF section and its loads
* ---------------------------------------------------------------------------
Xdut  iref en test_en b0 b1 b2 vtune lo_ip lo_in lo_qp lo_qn tip tin tqp tqn ncml det_out det_ref vdd 0 qvco_rf

Vsd     sd      0   0.6
Xmip    lo_ip   sd  0   mixer_load
Xmin    lo_in   sd  0   mixer_load
Xmqp    lo_qp   sd  0   mixer_load
Xmqn    lo_qn   sd  0   mixer_load
* divider input stages on the taps, tails off
Xldi    tip     tin   ldip  ldin  0  vdd  0   cml_div2
Xldq    tqp     tqn   ldqp  ldqn  0  vdd  0   cml_div2
Cdet    det_out 0   2p
Cref    det_ref 0   2p

* start-up noise across each tank
Inzi    xdut.ip  xdut.in  dc 0 trrandom(2 50p 0 {sig} 0)
Inzq    xdut.qp  xdut.qn  dc 0 trrandom(2 50p 0 {sig} 0)
Iac     xdut.ip  xdut.in  dc 0 ac 1

.control
set num_threads=1

* noise at the running bias point
let vsup = @vdd[dc]
alterparam en0=$&vsup
alterparam sig=0
reset
noise v(xdut.ip, xdut.in) Iac lin 3 2.3e9 2.6e9
setplot noise1
let sigma = mean(inoise_spectrum)/sqrt(2*50e-12)
set sigval = "$&sigma"
alterparam en0=0
alterparam sig=$sigval
reset

* settled window only
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
tran 10p 60n 45n
linearize v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata irr_lo.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
