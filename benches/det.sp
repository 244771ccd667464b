POWQO det: peak detector against the tank amplitude
* ---------------------------------------------------------------------------
* det.sp  detector reading at three tank amplitudes
* ---------------------------------------------------------------------------
* The amplitude is moved by the reference current (35, 50 and 65 uA). The
* reading det_out - det_ref is compared with the single-ended peak of ip.

.include ../spice/qvco_rf.spice

.param iref_val=50u

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   {iref_val}
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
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

Ikick   xdut.ip xdut.in pulse(0 100u 2n 50p 50p 300p 1)

.control
set num_threads=1
set found = 0
set worst = 0

foreach current 35u 50u 65u
  alterparam iref_val=$current
  reset
  save v(xdut.ip) v(xdut.in) v(det_out) v(det_ref)
  tran 10p 90n 60n

  let amp = -1
  let vmax = -1
  let vmin = -1
  let rd = -1
  meas tran vmax max v(xdut.ip) from=70n to=90n
  meas tran vmin min v(xdut.ip) from=70n to=90n
  let reading = v(det_out) - v(det_ref)
  meas tran rd avg reading from=70n to=90n
  let amp = (vmax - vmin)/2
  if (vmax > vmin) & (amp > 0.05)
    let err = 100*(rd - amp)/amp
    echo "iref $current: tank $&amp V peak, reading $&rd V, error $&err %"
    if abs($&err) > abs($worst)
      set worst = "$&err"
    end
    let count = $found + 1
    set found = "$&count"
  end
  destroy all
end

if $found = 3
  echo "error_pct = $worst"
end
.endc
.end
