POWQO tune: band edges and code overlap
* ---------------------------------------------------------------------------
* tune.sp  frequency of every bank code at both vtune ends
* ---------------------------------------------------------------------------
* One run from en: codes 0 to 7 at vtune 0.2 V, then vtune to 0.9 V and
* codes 7 to 0. A point counts only once the two halves of its last 10 ns
* agree within 0.05 %.

.include ../spice/qvco_rf.spice

.param hold=16n t0=40n tv=20n tc=12n
.param ts={t0 + 8*hold + tc}
.param tb={ts + tv}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500

* code ladder 0 to 7, then 7 to 0 after the vtune step, 100 ps edges
* The carry between codes 3 and 4 moves the amplitude most, and at ss_hot
* it needs tc more to settle, so every later step is delayed by tc.
Vb0     b0_s    0   pwl(0 0
+ {t0+1*hold} 0 {t0+1*hold+100p} {vdd}  {t0+2*hold} {vdd} {t0+2*hold+100p} 0
+ {t0+3*hold} 0 {t0+3*hold+100p} {vdd}  {t0+4*hold} {vdd} {t0+4*hold+100p} 0
+ {t0+5*hold+tc} 0 {t0+5*hold+tc+100p} {vdd}  {t0+6*hold+tc} {vdd} {t0+6*hold+tc+100p} 0
+ {t0+7*hold+tc} 0 {t0+7*hold+tc+100p} {vdd}
+ {tb+1*hold} {vdd} {tb+1*hold+100p} 0  {tb+2*hold} 0 {tb+2*hold+100p} {vdd}
+ {tb+3*hold} {vdd} {tb+3*hold+100p} 0  {tb+4*hold} 0 {tb+4*hold+100p} {vdd}
+ {tb+5*hold+tc} {vdd} {tb+5*hold+tc+100p} 0  {tb+6*hold+tc} 0 {tb+6*hold+tc+100p} {vdd}
+ {tb+7*hold+tc} {vdd} {tb+7*hold+tc+100p} 0)
Vb1     b1_s    0   pwl(0 0
+ {t0+2*hold} 0 {t0+2*hold+100p} {vdd}  {t0+4*hold} {vdd} {t0+4*hold+100p} 0
+ {t0+6*hold+tc} 0 {t0+6*hold+tc+100p} {vdd}
+ {tb+2*hold} {vdd} {tb+2*hold+100p} 0  {tb+4*hold} 0 {tb+4*hold+100p} {vdd}
+ {tb+6*hold+tc} {vdd} {tb+6*hold+tc+100p} 0)
Vb2     b2_s    0   pwl(0 0
+ {t0+4*hold} 0 {t0+4*hold+100p} {vdd}
+ {tb+4*hold} {vdd} {tb+4*hold+100p} 0)
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500
Vtune   vt_s    0   pwl(0 0.2 {ts} 0.2 {ts+100p} 0.9)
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
save v(xdut.ip) v(xdut.in)
tran 10p 341n
let vtank = v(xdut.ip) - v(xdut.in)

* frequency at the end of each hold from two 5 ns windows of 9 periods,
* 9 being the most that fit after the first crossing at 2.0 GHz. Spans are
* measured as spans, so the seven digits of a measured instant do not
* quantise them. The hold times must match the .param line.
let t0 = 40n
let hold = 16n
let tc = 12n
let tb = t0 + 8*hold + tc + 20n
let ftop = vector(8)*0
let fbottom = vector(8)*0
let k = 0
while k < 16
  if k < 8
    let code = k
    let tend = t0 + (k + 1)*hold
    if k >= 4
      let tend = tend + tc
    end
  else
    let code = 15 - k
    let tend = tb + (k - 7)*hold
    if k >= 12
      let tend = tend + tc
    end
  end
  let from1 = tend - 10n
  let from2 = tend - 5n
  let n1 = -1
  let n2 = -1
  let span1 = -1
  let span2 = -1
  meas tran n1 when vtank=0 rise=10 from=$&from1
  meas tran n2 when vtank=0 rise=10 from=$&from2
  meas tran span1 trig vtank val=0 rise=1 td=$&from1 targ vtank val=0 rise=10 td=$&from1
  meas tran span2 trig vtank val=0 rise=1 td=$&from2 targ vtank val=0 rise=10 td=$&from2
  if (span1 > 0) & (n1 < from2) & (span2 > 0) & (n2 > 0) & (n2 < tend)
    let fa = 9/span1/1e9
    let fb = 9/span2/1e9
    let drift = 100*abs(fb - fa)/fb
    echo "point $&k code $&code: $&fb GHz, windows differ by $&drift %"
    if drift < 0.05
      if k < 8
        let ftop[code] = fb
      else
        let fbottom[code] = fb
      end
    end
  else
    echo "point $&k code $&code: no oscillation found"
  end
  let k = k + 1
end

* band edges and overlap of adjacent codes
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
