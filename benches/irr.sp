POWQO irr: I/Q error at the LO outputs, one mismatch sample
* ---------------------------------------------------------------------------
* irr.sp  LO waveforms for the image-rejection post script
* ---------------------------------------------------------------------------
* Code 3 at vtune 0.55 V. The run starts from the operating point with en
* high, so every bias node is settled at time zero and the window does not
* fall inside the start-up from en, which is the top bench's. A 1 mA
* quadrature injection, I leading, for the first 2 ns picks the mode from the
* balanced point. A sample whose I-leading mode is unstable turns over before
* the window and reads far below zero. irr_post.py reads the LO outputs, the
* tank voltages and the supply written to irr_lo.dat, and fails the sample
* unless every LO cycle is rail to rail and the tanks are steady.

.include ../spice/qvco_rf.spice

.param finj=2.44e9

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   {vdd}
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

* mode injection, I leading Q by 90 deg
Bstart_i  xdut.ip xdut.in  i = 1m*cos(2*pi*finj*time)*(time < 2n)
Bstart_q  xdut.qp xdut.qn  i = 1m*sin(2*pi*finj*time)*(time < 2n)

.control
set num_threads=1

* window from 11 to 19 ns, about 19 periods
* Steps of up to 15 ps, written out on the 10 ps grid. Against 10 ps, every
* sample below 45 dB read within 0.04 dB at the four corners, and two ff_cold
* samples run at 5 ps agreed with both within 0.03 dB. 20 ps read the ff_cold
* samples up to 4.6 dB high.
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(vdd)
tran 10p 19n 11n 15p
linearize v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(vdd)
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata irr_lo.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) tank_i tank_q supply
.endc
.end
