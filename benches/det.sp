POWQO det: peak detector against the tank amplitude
* ---------------------------------------------------------------------------
* det.sp  detector reading at three tank amplitudes
* ---------------------------------------------------------------------------
* The amplitude is moved by stepping the reference current through 35, 50
* and 65 uA in one run, rising so that the held peak only has to charge. The
* reading det_out - det_ref is compared with the single-ended peak of ip,
* once two 10 ns windows of the reading agree within 2 mV.

.include ../spice/qvco_rf.spice


* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   pwl(0 35u 70n 35u 70.1n 50u 120n 50u 120.1n 65u)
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
save v(xdut.ip) v(det_out) v(det_ref)
tran 10p 170n 40n
let reading = v(det_out) - v(det_ref)

foreach tend 70n 120n 170n
  let from1 = $tend - 20n
  let from2 = $tend - 10n
  let vmax = -1
  let vmin = -1
  let rd1 = -1
  let rd2 = -1
  meas tran vmax max v(xdut.ip) from=$&from1 to=$tend
  meas tran vmin min v(xdut.ip) from=$&from1 to=$tend
  meas tran rd1 avg reading from=$&from1 to=$&from2
  meas tran rd2 avg reading from=$&from2 to=$tend
  let amp = (vmax - vmin)/2
  let drift = abs(rd2 - rd1)
  if (vmax > vmin) & (amp > 0.05) & (drift < 2m)
    let err = 100*(rd2 - amp)/amp
    echo "window to $tend: tank $&amp V peak, reading $&rd2 V, error $&err %"
    if abs($&err) > abs($worst)
      set worst = "$&err"
    end
    let count = $found + 1
    set found = "$&count"
  else
    echo "window to $tend: reading moved $&drift V, amplitude $&amp V"
  end
end

if $found = 3
  echo "error_pct = $worst"
end
.endc
.end
