POWQO tune: band edges and code overlap
* ---------------------------------------------------------------------------
* tune.sp  frequency of every bank code at both vtune ends
* ---------------------------------------------------------------------------
* The RF section runs in normal mode (test_en low). The code steps every
* 70 ns while the oscillator runs, and a point counts only once its last two
* 20 ns windows agree within 0.05 %.

.include ../spice/qvco_rf.spice

.param vtv=0.2 up=1 hold=70n t0=100n

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500

* code counts 0 to 7 (up=1) or 7 to 0 (up=0), one step a hold after a
* first hold stretched by t0, because start-up takes up to 115 ns at ss_hot
Vb0     b0_s    0   pulse({(1-up)*vdd} {up*vdd} {t0+hold} 100p 100p {hold-100p} {2*hold})
Vb1     b1_s    0   pulse({(1-up)*vdd} {up*vdd} {t0+2*hold} 100p 100p {2*hold-100p} {4*hold})
Vb2     b2_s    0   pulse({(1-up)*vdd} {up*vdd} {t0+4*hold} 100p 100p {4*hold-100p} {8*hold})
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500
Vtune   vt_s    0   {vtv}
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

* start kick on the I tank
Ikick   xdut.ip xdut.in pulse(0 100u 2n 50p 50p 300p 1)

.control
set num_threads=1

* low end runs codes 0 to 7, high end 7 to 0
alterparam vtv=0.2
alterparam up=1
reset
save v(xdut.ip) v(xdut.in)
tran 10p 660n
alterparam vtv=0.9
alterparam up=0
reset
save v(xdut.ip) v(xdut.in)
tran 10p 660n

* frequency at the end of each hold, from two 20 ns windows
foreach run 1 2
  setplot tran$run
  let vtank = v(xdut.ip) - v(xdut.in)
  let freq = vector(8)*0
  let k = 0
  while k < 8
    let tend = 100e-9 + (k + 1)*70e-9
    let from1 = tend - 40e-9
    let from2 = tend - 20e-9
    let w1 = -1
    let w2 = -1
    let n1 = -1
    let n2 = -1
    meas tran w1 when vtank=0 rise=1 from=$&from1
    meas tran n1 when vtank=0 rise=41 from=$&from1
    meas tran w2 when vtank=0 rise=1 from=$&from2
    meas tran n2 when vtank=0 rise=41 from=$&from2
    if $run = 1
      let code = k
    else
      let code = 7 - k
    end
    if (w1 > 0) & (n1 > w1) & (w2 > 0) & (n2 > w2) & (n2 < tend)
      let fa = 40/(n1 - w1)/1e9
      let fb = 40/(n2 - w2)/1e9
      let drift = 100*abs(fb - fa)/fb
      echo "run $run code $&code: $&fb GHz, windows differ by $&drift %"
      if drift < 0.05
        let freq[code] = fb
      end
    else
      echo "run $run code $&code: no oscillation found"
    end
    let k = k + 1
  end
end

* band edges and overlap of adjacent codes
setplot tran2
let ftop = tran1.freq
let fbottom = tran2.freq
let settled = 0
let k = 0
while k < 8
  if (ftop[k] > 0) & (fbottom[k] > 0)
    let settled = settled + 1
  end
  let k = k + 1
end
if settled = 8
  let edge_low = vecmin(fbottom)
  let edge_high = vecmax(ftop)
  let overlap = 1e6
  let k = 0
  while k < 7
    let ov = 1e3*(ftop[k+1] - fbottom[k])
    if ov < overlap
      let overlap = ov
    end
    let k = k + 1
  end
  echo "f_low_ghz = $&edge_low"
  echo "f_high_ghz = $&edge_high"
  echo "overlap_mhz = $&overlap"
else
  echo "only $&settled of 8 codes settled at both ends"
end
.endc
.end
