POWQO selftest: sequencer RTL through d_cosim against the whole macro
* ---------------------------------------------------------------------------
* selftest.sp  sequencer RTL against the whole macro
* ---------------------------------------------------------------------------

.include {header}
.include {netlist}
.include {root}/spice/powqo.spice

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
* en is high from the operating point, so .noise sees the running bias and
* the oscillator starts from it at time zero.
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   {vdd}
Ren     en_s    en  500
Vtune   vt_s    0   0.55
Rtune   vt_s    vtune 1k

* ---------------------------------------------------------------------------
* macro and its loads
* ---------------------------------------------------------------------------
Xdut  iref en test_en b0 b1 b2 vtune lo_ip lo_in lo_qp lo_qn div_out det_out det_ref vdd 0 powqo

Vsd     sd      0   0.6
Xmip    lo_ip   sd  0   mixer_load
Xmin    lo_in   sd  0   mixer_load
Xmqp    lo_qp   sd  0   mixer_load
Xmqn    lo_qn   sd  0   mixer_load
Cdiv    div_out 0   50f
Cdet    det_out 0   2p
Cref    det_ref 0   2p

* ---------------------------------------------------------------------------
* start-up noise across each tank
* ---------------------------------------------------------------------------
* Gaussian samples every 50 ps over the first 30 ns, seeded, and sized by
* the sizing run's .noise from the tank's own input-referred noise current.
* The bench writes them as PWL sources. trrandom can't be stopped here,
* because a stopped and resumed run loses every later d_cosim event, and
* running to the end its steps cost three extra time points every 50 ps.
Inzi    xdut.xrf.ip  xdut.xrf.in  pwl({noise_i})
Inzq    xdut.xrf.qp  xdut.xrf.qn  pwl({noise_q})
Iac     xdut.xrf.ip  xdut.xrf.in  dc 0 ac 1

* ---------------------------------------------------------------------------
* reference clock, reset and start
* ---------------------------------------------------------------------------
* rst_n falls at time zero, so that the flops see a falling edge, and is
* released before the first clock edge.
* The reference is a sine, whose crossings of the bridge's threshold are the
* edges, because a pulse's four corners a period are breakpoints that cut
* the step.
Vclk    clk     0   sin({vdd/2} {vdd/2} {clock_frequency} {clock_start} 0 -90)
Vrst    rst_n   0   pwl(0 {vdd} 100p 0 {reset_end} 0 {reset_end_edge} {vdd})
Vstart  start   0   pwl(0 0 {start_time} 0 {start_time_edge} {vdd})

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
* pins_in and pins_out, most significant bit first
Ain     [start rst_n clk div_out]  [d_start d_rst_n d_clk d_div]  cmos_in
Aseq    [d_start d_rst_n d_clk d_div]
+       [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+        d_order d_range d_fc2 d_fc1 d_fc0 d_fail d_done d_busy d_test d_b2 d_b1 d_b0]
+       sequencer
Apins   [d_test d_b2 d_b1 d_b0]  [test_s b2_s b1_s b0_s]  cmos_out
Astatus [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+        d_order d_range d_fc2 d_fc1 d_fc0 d_fail d_done d_busy]
+       [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+        s_order s_range s_fc2 s_fc1 s_fc0 s_fail s_done s_busy]  cmos_out

* the macro's pins through 500 ohm, as in the top bench
Rtest   test_s  test_en 500
Rb2     b2_s    b2      500
Rb1     b1_s    b1      500
Rb0     b0_s    b0      500

* One threshold at half the supply, where a CMOS input switches. Two
* thresholds would pass X between them, and Verilog takes both 0 to X and
* X to 1 as rising edges, so div_clk would count twice.
* 50 ps delay for the input buffer of a standard cell.
.model cmos_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, which held
* the step near 10 ps in this run alone. The analog part keeps the 7 that
* every other bench integrates with.
.option xtrtol=7

* 200 ps, the clock to output delay of a library flip-flop
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=200p

* Full supply swing with 100 ps edges, as the macro's inputs see in the top
* bench. The undefined level sits at the input threshold.
.model cmos_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
if {sizing} = 1

  * tank noise at the running bias point
  noise v(xdut.xrf.ip, xdut.xrf.in) Iac lin 3 2.3e9 2.6e9
  setplot noise1
  let sigma = mean(inoise_spectrum)/sqrt(2*50e-12)
  echo "sigma $&sigma"

else

  save v(xdut.xrf.ip) v(xdut.xrf.in) v(div_out) v(clk) v(test_en) v(b2) v(b1) v(b0)
  save v(xdut.xrf.vtail) v(xdut.xrf.vpg) v(xdut.xrf.xcore.xi.t) v(xdut.xrf.xcore.xq.t)
  save v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
  save v(s_order) v(s_range) v(s_fc2) v(s_fc1) v(s_fc0) v(s_fail) v(s_done) v(s_busy)
  * Steps of up to 20 ps. Each count is judged against the tank frequency
  * that this run reads over the same window, so the step's frequency error
  * cancels, and every window must still prove itself settled. At the four
  * corners the run gave no failure, as at 10 ps.
  tran 10p {stop_time} 0 20p
  set wr_singlescale
  set wr_vecnames
  wrdata {data} xdut.xrf.ip xdut.xrf.in div_out clk test_en b2 b1 b0
  + xdut.xrf.vtail xdut.xrf.vpg xdut.xrf.xcore.xi.t xdut.xrf.xcore.xq.t
  + c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
  + s_order s_range s_fc2 s_fc1 s_fc0 s_fail s_done s_busy
  echo "written {data}"

end
.endc
.end
