POWQO study: small-signal start-up gain at the bias point
* ---------------------------------------------------------------------------
* startup_gain.sp  pair negative conductance against the tank loss
* ---------------------------------------------------------------------------
* The RF section sits at its operating point with en high. A quadrature
* pair of AC currents drives the I and Q tanks, Q lagging I, which is the
* wanted mode. The I tank's admittance where its susceptance crosses zero
* gives the net conductance G_net = G_loss - G_neg. A second run with the
* pair and coupling gates cut from the tanks (cut_core.py) gives G_loss with
* every device's output conductance and every gate network's loss still on
* the tank. The third run drives the Q-leading mode for comparison.

.include ../../build/studies/qvco_core_cut.spice
.include ../../build/studies/qvco_rf_cut.spice

.param b0v=1 b1v=1 b2v=1 vtv=0.9 cut=0 ph=-90

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   {vdd}
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
Rtest   test_s  test_en 500
Vb0     b0_s    0   {b0v*vdd}
Rb0     b0_s    b0  500
Vb1     b1_s    0   {b1v*vdd}
Rb1     b1_s    b1  500
Vb2     b2_s    0   {b2v*vdd}
Rb2     b2_s    b2  500
Vtune   vt_s    0   {vtv}
Rtune   vt_s    vtune 1k

* ---------------------------------------------------------------------------
* RF section and its loads
* ---------------------------------------------------------------------------
Xdut  iref en test_en b0 b1 b2 vtune lo_ip lo_in lo_qp lo_qn tip tin tqp tqn ncml det_out det_ref vdd 0 qvco_rf_cut

Vsd     sd      0   0.6
Xmip    lo_ip   sd  0   mixer_load
Xmin    lo_in   sd  0   mixer_load
Xmqp    lo_qp   sd  0   mixer_load
Xmqn    lo_qn   sd  0   mixer_load
Xldi    tip     tin   ldip  ldin  0  vdd  0   cml_div2
Xldq    tqp     tqn   ldqp  ldqn  0  vdd  0   cml_div2
Cdet    det_out 0   2p
Cref    det_ref 0   2p

* ---------------------------------------------------------------------------
* quadrature drive
* ---------------------------------------------------------------------------
Iaci    xdut.ip  xdut.in  dc 0 ac 1
Iacq    xdut.qp  xdut.qn  dc 0 ac 1 {ph}

.control
set num_threads=1

* wanted mode (0), Q-leading mode (1), then the loop cut (2)
set g_0 = 0
set g_1 = 0
set g_2 = 0
foreach run 0 1 2
  if $run = 1
    alterparam ph=90
  else
    alterparam ph=-90
  end
  if $run = 2
    alterparam cut=1
  else
    alterparam cut=0
  end
  reset
  op
  let ib = -i(Vdd)
  set supply = "$&ib"
  if $run = 0
    print v(xdut.vtail) v(xdut.vpg) v(xdut.xcore.xi.t) v(xdut.xcore.xi.gpp) v(xdut.xcore.xi.gcpp) v(xdut.xcore.xi.gvp) v(xdut.ip)
  end
  let f0 = -1
  let g0 = 0
  ac lin 801 1.6e9 3.2e9
  let y = -1/(v(xdut.ip) - v(xdut.in))
  let yr = real(y)
  let yi = imag(y)
  meas ac f0 when yi=0 cross=1
  meas ac g0 find yr at=$&f0
  if f0 > 0
    echo "run $run: supply $supply A at the bias point, susceptance zero at $&f0 Hz, G $&g0 S"
    set g_$run = "$&g0"
  end
end

let g_net = 1e3*$g_0
let g_unwanted = 1e3*$g_1
let g_loss = 1e3*$g_2
echo "g_net_ms = $&g_net"
echo "g_unwanted_ms = $&g_unwanted"
echo "g_loss_ms = $&g_loss"
if g_loss > 0
  let gain = (g_loss - g_net)/g_loss
  echo "startup_gain = $&gain"
end
.endc
.end
