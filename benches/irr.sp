POWQO irr: I/Q error at the LO outputs, one mismatch sample
* ---------------------------------------------------------------------------
* irr.sp  LO waveforms for the image-rejection post script
* ---------------------------------------------------------------------------
* Code 3 at vtune 0.55 V. At ss_hot the start from noise takes 60 to
* 110 ns, so each sample is instead started by 4 mA injected in quadrature,
* I leading, for the first 8 ns. The window from 35 to 50 ns (about 36
* periods) lies 27 ns after the injection ends. A sample whose I-leading mode
* is unstable turns over within that time and reads far below zero. The
* wrong-mode start itself is the mode bench's. irr_post.py reads the LO
* outputs written to irr_lo.dat.

.include ../spice/qvco_rf.spice

.param finj=2.44e9

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 0.5n 100p 100p 1 2)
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

* start-up injection, I leading Q by 90 deg
Bstart_i  xdut.ip xdut.in  i = 4m*cos(2*pi*finj*time)*(time < 8n)
Bstart_q  xdut.qp xdut.qn  i = 4m*sin(2*pi*finj*time)*(time < 8n)

.control
set num_threads=1

* settled window only
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
tran 10p 50n 35n
linearize v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata irr_lo.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
