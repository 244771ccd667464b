POWQO supply: supply current off, without iref, in normal operation and in test mode
* ---------------------------------------------------------------------------
* supply.sp  macro supply current in each operating state
* ---------------------------------------------------------------------------

.include ../spice/powqo.spice

.param en0=0 ir0=50u ton=1n tnorm=1 sig=0 ts=50p

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
* With ir0 = 0 the iref pin is left open. The sink then carries 0 A and
* nothing else is on the pin.
Vdd     vdd     0   {vdd}
Iref    iref    0   {ir0}
Ven     en_s    0   pwl(0 {en0} {ton} {en0} {ton+100p} {vdd})
Ren     en_s    en  500
Vtest   test_s  0   pwl(0 {vdd} {tnorm} {vdd} {tnorm+100p} 0)
Rtest   test_s  test_en 500
Vb0     b0_s    0   0
Rb0     b0_s    b0  500
Vb1     b1_s    0   0
Rb1     b1_s    b1  500
Vb2     b2_s    0   0
Rb2     b2_s    b2  500
Vtune   vt_s    0   0.2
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
* Sized and switched off as in top. A trrandom delay would leave the source
* at zero for the whole run in this ngspice, so the noise is on from time
* zero in the running transient and held off (ts = 1 s) in the others.
Inzi    xdut.xrf.ip  xdut.xrf.in  dc 0 trrandom(2 {ts} 0 {sig} 0)
Inzq    xdut.xrf.qp  xdut.xrf.qn  dc 0 trrandom(2 {ts} 0 {sig} 0)
Iac     xdut.xrf.ip  xdut.xrf.in  dc 0 ac 1

.control
set num_threads=1
let vsup = @vdd[dc]
set vs = "$&vsup"
set prefixes = ( u m )

* noise at the running bias point
alterparam en0=$vs
alterparam sig=0
reset
noise v(xdut.xrf.ip, xdut.xrf.in) Iac lin 3 2.3e9 2.6e9
setplot noise1
let sigma = mean(inoise_spectrum)/sqrt(2*50e-12)
set sigval = "$&sigma"
echo "tank noise current step sigma $sigval A"

* ---------------------------------------------------------------------------
* running: test mode from en, normal operation from 55 ns
* ---------------------------------------------------------------------------
* Up to test_en falling this is top's run at code 0. Each state is measured
* over two adjacent windows of 16 tank periods, one div_out period each,
* from 40 ns after en and 15 ns after test_en.
alterparam en0=0
alterparam tnorm=55n
alterparam sig=$sigval
reset
save i(Vdd) v(xdut.xrf.ip) v(xdut.xrf.in)
stop when time > 31n
tran 10p 84n
alter @inzi[trrandom] = [ 2 1 0 0 0 ]
alter @inzq[trrandom] = [ 2 1 0 0 0 ]
delete all
resume
let vsup = $vs
let vtank = v(xdut.xrf.ip) - v(xdut.xrf.in)

compose starts values 41n 70n
compose ends values 55n 84n
let k = 0
foreach state test normal
  let from = starts[k]
  let latest = ends[k]
  let wa = -1
  let wb = -1
  let wc = -1
  meas tran wa when vtank=0 rise=1 from=$&from
  meas tran wb when vtank=0 rise=17 from=$&from
  meas tran wc when vtank=0 rise=33 from=$&from
  let ia = 1
  let ib = 1
  if (wa > 0) & (wb > wa) & (wc > wb) & (wc < latest)
    meas tran ia avg i(Vdd) from=$&wa to=$&wb
    meas tran ib avg i(Vdd) from=$&wb to=$&wc
  end
  if (ia < 0) & (ib < 0)
    let drift = 100*abs(ib - ia)/abs(ib)
    let span = (wc - wb)*1e9
    let fosc = 16/(wc - wb)/1e9
    echo "$state: $&fosc GHz, window $&span ns, moved $&drift % from the window before"
    if (drift < 1) & (span >= 5)
      let idd = -ib*1e3
      let pw = idd*vsup
      echo "idd_{$state}_ma = $&idd"
      echo "p_{$state}_mw = $&pw"
    end
  end
  let k = k + 1
end
destroy all

* ---------------------------------------------------------------------------
* idle: en low, then en high from 12 ns, iref open
* ---------------------------------------------------------------------------
* Nothing oscillates, so the step is allowed to 100 ps. The state without
* iref settles slowly (floating tail and pair-gate lines, tap outputs at
* their trip points), so it is measured from 100 ns after en.
alterparam en0=0
alterparam ir0=0
alterparam ton=12n
alterparam tnorm=1
alterparam sig=0
alterparam ts=1
reset
save i(Vdd) v(xdut.xrf.ip) v(xdut.xrf.in)
tran 10p 132n 0 100p
let vsup = $vs
let vtank = v(xdut.xrf.ip) - v(xdut.xrf.in)

compose starts values 1n 112n
compose spans values 5n 10n
compose scales values 1e6 1e3
let k = 0
foreach state off noref
  let wa = starts[k]
  let wb = wa + spans[k]
  let wc = wb + spans[k]
  let ia = 1
  let ib = 1
  let swing = -1
  meas tran ia avg i(Vdd) from=$&wa to=$&wb
  meas tran ib avg i(Vdd) from=$&wb to=$&wc
  meas tran swing pp vtank from=$&wb to=$&wc
  if (ia < 0) & (ib < 0) & (swing >= 0)
    let drift = 100*abs(ib - ia)/abs(ib)
    let mv = swing*1e3
    echo "$state: tank swing $&mv mV, moved $&drift % from the window before"
    if drift < 1
      let index = k + 1
      set prefix = $prefixes[$&index]
      let idd = -ib*scales[k]
      let pw = idd*vsup
      echo "idd_{$state}_{$prefix}a = $&idd"
      echo "p_{$state}_{$prefix}w = $&pw"
    end
  end
  let k = k + 1
end
destroy all

* ---------------------------------------------------------------------------
* off with the reference on: en low, 50 uA sink
* ---------------------------------------------------------------------------
* The sink draws its 50 uA from vdd through the iref diode, so it is part
* of the supply current whenever the reference is kept on.
alterparam ir0=50u
alterparam ton=1
reset
save i(Vdd)
tran 10p 11n 0 100p
let vsup = $vs
let ia = 1
let ib = 1
meas tran ia avg i(Vdd) from=1n to=6n
meas tran ib avg i(Vdd) from=6n to=11n
if (ia < 0) & (ib < 0)
  let drift = 100*abs(ib - ia)/abs(ib)
  echo "off_iref: moved $&drift % from the window before"
  if drift < 1
    let idd = -ib*1e6
    let pw = idd*vsup
    echo "idd_off_iref_ua = $&idd"
    echo "p_off_iref_uw = $&pw"
  end
end
.endc
.end
