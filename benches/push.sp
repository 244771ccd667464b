POWQO push: supply pushing at 2.44 GHz
* ---------------------------------------------------------------------------
* push.sp  df/dvdd at 2.44 GHz over every code that reaches it
* ---------------------------------------------------------------------------
* Two ladder runs find each code's frequency at both vtune ends. Every code
* whose range holds 2.44 GHz is then run at the interpolated vtune with the
* supply stepped inside 1.14 to 1.26 V: up 60 mV at 1.14 V, down 60 mV at
* 1.26 V, and 30 mV each way at 1.20 V. The divider is static in normal
* mode, so its input stage alone loads the taps.

.include ../spice/qvco_rf.spice

.param vtv=0.2 up=1 hold=30n t0=100n mode=0 dv1=0 dv2=0 sb0=0 sb1=0 sb2=0

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
* mode 0 steps the code every hold at a fixed vtune, after a first hold
* stretched by t0 for start-up. mode 1 holds the code sb2 sb1 sb0 and steps
* the supply at 90 ns and 130 ns.
Vdd     vdd     0   pwl(0 {vdd} 90n {vdd} 92n {vdd+mode*dv1} 130n {vdd+mode*dv1} 132n {vdd+mode*dv2})
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500
Vb0     b0_l    0   pulse({(1-up)*vdd} {up*vdd} {t0+hold} 100p 100p {hold-100p} {2*hold})
Vb1     b1_l    0   pulse({(1-up)*vdd} {up*vdd} {t0+2*hold} 100p 100p {2*hold-100p} {4*hold})
Vb2     b2_l    0   pulse({(1-up)*vdd} {up*vdd} {t0+4*hold} 100p 100p {4*hold-100p} {8*hold})
Vs0     b0_s    b0_l  {sb0*vdd}
Vs1     b1_s    b1_l  {sb1*vdd}
Vs2     b2_s    b2_l  {sb2*vdd}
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

Ikick   xdut.ip xdut.in pulse(0 100u 2n 50p 50p 300p 1)

.control
set num_threads=1
* ladders at both vtune ends, 30 ns a code after start-up
alterparam mode=0
alterparam vtv=0.2
alterparam up=1
reset
save v(xdut.ip) v(xdut.in) v(vdd)
tran 10p 340n
alterparam vtv=0.9
alterparam up=0
reset
save v(xdut.ip) v(xdut.in) v(vdd)
tran 10p 340n

foreach run 1 2
  setplot tran$run
  let vtank = v(xdut.ip) - v(xdut.in)
  let freq = vector(8)*0
  let k = 0
  while k < 8
    let tend = 100e-9 + (k + 1)*30e-9
    let from1 = tend - 15e-9
    let w1 = -1
    let n1 = -1
    meas tran w1 when vtank=0 rise=1 from=$&from1
    meas tran n1 when vtank=0 rise=31 from=$&from1
    if $run = 1
      let code = k
    else
      let code = 7 - k
    end
    if (w1 > 0) & (n1 > w1) & (n1 < tend)
      let freq[code] = 30/(n1 - w1)/1e9
    end
    let k = k + 1
  end
end

* pushing at each code that reaches 2.44 GHz
setplot tran2
* supply steps inside the range
meas tran vsupm avg v(vdd) from=1n to=40n
set vs = "$&vsupm"
if $vs < 1.17
  alterparam dv1=0.06
  alterparam dv2=0.06
else
  if $vs > 1.23
    alterparam dv1=-0.06
    alterparam dv2=-0.06
  else
    alterparam dv1=0.03
    alterparam dv2=-0.03
  end
end


let ftop = tran1.freq
let fbottom = tran2.freq
let ladder_ok = 1
let k = 0
while k < 8
  if (ftop[k] <= 0) | (fbottom[k] <= 0)
    let ladder_ok = 0
  end
  let k = k + 1
end
set ladder = "$&ladder_ok"
set codes = ( )
let k = 0
while k < 8
  if (ladder_ok > 0) & (ftop[k] >= 2.44) & (fbottom[k] <= 2.44)
    set codes = ( $codes $&k )
  end
  let k = k + 1
end
echo "codes reaching 2.44 GHz: $codes"

set reached = 0
set worst = 0
foreach code $codes
  let vt_est = 0.2 + 0.7*(tran2.ftop[$code] - 2.44)/(tran2.ftop[$code] - tran2.fbottom[$code])
  let b0v = $code - 2*floor($code/2)
  let b1v = floor($code/2) - 2*floor($code/4)
  let b2v = floor($code/4)
  set vtset = "$&vt_est"
  set bit0 = "$&b0v"
  set bit1 = "$&b1v"
  set bit2 = "$&b2v"
  alterparam mode=1
  alterparam vtv=$vtset
  alterparam hold=1
  alterparam up=1
  alterparam sb0=$bit0
  alterparam sb1=$bit1
  alterparam sb2=$bit2
  reset
  save v(xdut.ip) v(xdut.in) v(vdd)
  tran 10p 170n
  let vtank = v(xdut.ip) - v(xdut.in)
  let a1 = -1
  let a2 = -1
  let c1 = -1
  let c2 = -1
  let e1 = -1
  let e2 = -1
  meas tran a1 when vtank=0 rise=1 from=70n
  meas tran a2 when vtank=0 rise=41 from=70n
  meas tran c1 when vtank=0 rise=1 from=110n
  meas tran c2 when vtank=0 rise=41 from=110n
  meas tran e1 when vtank=0 rise=1 from=150n
  meas tran e2 when vtank=0 rise=41 from=150n
  meas tran s0 avg v(vdd) from=70n to=90n
  meas tran s1 avg v(vdd) from=110n to=130n
  meas tran s2 avg v(vdd) from=150n to=170n
  if (a1 > 0) & (a2 > a1) & (a2 < 90n) & (c1 > 0) & (c2 > c1) & (c2 < 130n) & (e1 > 0) & (e2 > e1)
    let f0 = 40/(a2 - a1)
    let fup = 40/(c2 - c1)
    let fdown = 40/(e2 - e1)
    let push = abs(fup - f0)/abs(s1 - s0)/1e6
    let push2 = abs(fdown - f0)/abs(s2 - s0)/1e6
    if push2 > push
      let push = push2
    end
    let fghz = f0/1e9
    echo "code $code at vtune $vtset: $&fghz GHz, pushing $&push MHz/V"
    if $&push > $worst
      set worst = "$&push"
    end
    let count = $reached + 1
    set reached = "$&count"
  else
    echo "code $code: pushing run gave no frequency"
    set ladder = 0
  end
end

if ($ladder = 1) & ($reached > 0)
  echo "pushing_mhz_per_v = $worst"
else
  echo "no code reached 2.44 GHz, or a run failed"
end
.endc
.end
