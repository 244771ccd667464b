POWQO det: peak detector against the tank amplitude
* ---------------------------------------------------------------------------
* det.sp  detector reading from the smallest tank to the largest
* ---------------------------------------------------------------------------
* One run steps through five tanks: the smallest of the macro (code 7,
* vtune 0.9 V) from en, code 3 at vtune 0.55 V with the reference current
* stepped through 50, 65 and 80 uA, and the largest tank at 50 uA (code 0,
* vtune 0.2 V). Each step but the last raises the amplitude, so that the
* held nodes charge through the followers, and the last changes it little.
* The reading det_out - det_ref is compared with the single-ended peak of
* ip once det_out, det_ref and the tank amplitude have each stopped moving
* over two 10 ns windows. The difference alone is not enough, because both
* pins can slew down together at the sink current and hold a steady but
* wrong difference.

.include ../spice/qvco_rf.spice


* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   pwl(0 50u 230n 50u 230.1n 65u 290n 65u 290.1n 80u 350n 80u 350.1n 50u)
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
Rtest   test_s  test_en 500
Vb0     b0_s    0   pwl(0 {vdd} 350n {vdd} 350.1n 0)
Vb1     b1_s    0   pwl(0 {vdd} 350n {vdd} 350.1n 0)
Vb2     b2_s    0   pwl(0 {vdd} 170n {vdd} 170.1n 0)
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500
Vtune   vt_s    0   pwl(0 0.9 170n 0.9 170.1n 0.55 350n 0.55 350.1n 0.2)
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
set codes = ( 7 3 3 3 0 )
set tunes = ( 0.9 0.55 0.55 0.55 0.2 )
set irefs = ( 50 50 65 80 50 )
save v(xdut.ip) v(det_out) v(det_ref)
* Steps of up to 20 ps moved each window's error by at most 0.08 points at
* ff_cold and 0.02 at ss_cold and ss_hot against 10 ps, far inside the 2 mV
* that each pin may still move over a window.
tran 10p 430n 50n 20p
let reading = v(det_out) - v(det_ref)

* ---------------------------------------------------------------------------
* the last two 10 ns windows of each tank
* ---------------------------------------------------------------------------
let case = 1
foreach tend 170n 230n 290n 350n 430n
  let from1 = $tend - 20n
  let from2 = $tend - 10n
  let max1 = -1
  let min1 = -1
  let max2 = -1
  let min2 = -1
  let out1 = -1
  let out2 = -1
  let ref1 = -1
  let ref2 = -1
  meas tran max1 max v(xdut.ip) from=$&from1 to=$&from2
  meas tran min1 min v(xdut.ip) from=$&from1 to=$&from2
  meas tran max2 max v(xdut.ip) from=$&from2 to=$tend
  meas tran min2 min v(xdut.ip) from=$&from2 to=$tend
  meas tran out1 avg v(det_out) from=$&from1 to=$&from2
  meas tran out2 avg v(det_out) from=$&from2 to=$tend
  meas tran ref1 avg v(det_ref) from=$&from1 to=$&from2
  meas tran ref2 avg v(det_ref) from=$&from2 to=$tend
  let amp1 = (max1 - min1)/2
  let amp2 = (max2 - min2)/2
  let reading2 = out2 - ref2
  let out_moved = abs(out2 - out1)
  let ref_moved = abs(ref2 - ref1)
  let amp_moved = 100*abs(amp2 - amp1)/amp2
  if (amp1 > 0.05) & (amp2 > 0.05) & (out1 > 0) & (ref1 > 0) & (out_moved < 2m) & (ref_moved < 2m) & (amp_moved < 1)
    let err = 100*(reading2 - amp2)/amp2
    echo "window to $tend (code $codes[$&case], vtune $tunes[$&case] V, iref $irefs[$&case] uA): tank $&amp2 V peak, reading $&reading2 V, error $&err %"
    if abs($&err) > abs($worst)
      set worst = "$&err"
    end
    let count = $found + 1
    set found = "$&count"
  else
    echo "window to $tend (code $codes[$&case], vtune $tunes[$&case] V, iref $irefs[$&case] uA): det_out moved $&out_moved V, det_ref $&ref_moved V, amplitude $&amp_moved %"
  end
  let case = case + 1
end

if $found = 5
  echo "error_pct = $worst"
end
.endc
.end
