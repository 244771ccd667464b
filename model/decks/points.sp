POWQO model: RF section frequency at three codes and three vtune values
* ---------------------------------------------------------------------------
* points.sp  transistor frequency at the model's comparison points
* ---------------------------------------------------------------------------
* One run from en with test_en high: codes 0, 3 and 7 at vtune 0.2 V, then
* codes 7, 3 and 0 at 0.55 V, then codes 0, 3 and 7 at 0.9 V. vtune comes
* through 1 kohm and settles in about 3 ns a time constant, slower than a
* code step, so it moves only twice. A point counts only once its last two
* 5 ns windows agree in frequency within 0.05 % and at every bias node
* within 2 mV. vtune itself is judged by the frequency, because its slow
* tail through 1 kohm still moves it 8 mV over 5 ns where Kvco is smallest
* (ss_hot, 0.9 V), which is 0.007 % of frequency.

.include {header}
.include {netlist}
.include {root}/spice/qvco_rf.spice

* point ends, with en rising at 1 ns
* Code 7 settles slowest at ss_hot, where its start-up gain is lowest, so
* bit 2 rising gets 30 ns.
.param t1=56n t2={t1 + 20n} t3={t2 + 30n} t4={t3 + 22n} t5={t4 + 20n}
.param t6={t5 + 20n} t7={t6 + 22n} t8={t7 + 20n} t9={t8 + 30n}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
Rtest   test_s  test_en 500

* codes 0, 3, 7, 7, 3, 0, 0, 3, 7, 100 ps edges
Vb0     b0_s    0   pwl(0 0  {t1} 0  {t1+100p} {vdd}  {t5} {vdd}  {t5+100p} 0  {t7} 0  {t7+100p} {vdd})
Vb1     b1_s    0   pwl(0 0  {t1} 0  {t1+100p} {vdd}  {t5} {vdd}  {t5+100p} 0  {t7} 0  {t7+100p} {vdd})
Vb2     b2_s    0   pwl(0 0  {t2} 0  {t2+100p} {vdd}  {t4} {vdd}  {t4+100p} 0  {t8} 0  {t8+100p} {vdd})
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500

Vtune   vt_s    0   pwl(0 0.2  {t3} 0.2  {t3+100p} 0.55  {t6} 0.55  {t6+100p} 0.9)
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
Xldi    tip     tin   ldip  ldin  0  vdd  0   cml_div2
Xldq    tqp     tqn   ldqp  ldqn  0  vdd  0   cml_div2
Cdet    det_out 0   2p
Cref    det_ref 0   2p

* start kick on the I tank
Ikick   xdut.ip xdut.in pulse(0 100u 2n 50p 50p 300p 1)

.control
set num_threads=1
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vtail) v(xdut.vpg) v(xdut.xcore.xi.t) v(xdut.xcore.xq.t) v(vtune)
tran 10p 240n
let vtank = v(xdut.ip) - v(xdut.in)
let qtank = v(xdut.qp) - v(xdut.qn)

* each point ends where the next step starts
* The ends and the run's 240 ns must match the .param lines.
compose ends values 56n 76n 106n 128n 148n 168n 190n 210n 240n
set codes = ( 0   3   7   7    3    0    0   3   7   )
set vts   = ( 0.2 0.2 0.2 0.55 0.55 0.55 0.9 0.9 0.9 )

* frequency from 9 periods in each of two 5 ns windows
* Spans are measured as spans, so the seven digits that meas keeps of an
* instant do not quantise them. Bias nodes are averaged over the same whole
* periods, so the tail node's ripple does not leak into the average.
foreach n 1 2 3 4 5 6 7 8 9
  let index = $n - 1
  let stop = ends[index]
  let from1 = stop - 10n
  let from2 = stop - 5n
  let span1 = -1
  let span2 = -1
  let a1 = -1
  let b1 = -1
  let a2 = -1
  let b2 = -1
  meas tran span1 trig vtank val=0 rise=1 td=$&from1 targ vtank val=0 rise=10 td=$&from1
  meas tran span2 trig vtank val=0 rise=1 td=$&from2 targ vtank val=0 rise=10 td=$&from2
  meas tran a1 when vtank=0 rise=1 from=$&from1
  meas tran b1 when vtank=0 rise=10 from=$&from1
  meas tran a2 when vtank=0 rise=1 from=$&from2
  meas tran b2 when vtank=0 rise=10 from=$&from2
  if (span1 > 0) & (span2 > 0) & (a1 > 0) & (a2 > 0) & (b2 > 0) & (b2 < stop)
    let amp1 = -1
    let amp2 = -1
    let qamp = -1
    meas tran amp1 pp vtank from=$&a1 to=$&b1
    meas tran amp2 pp vtank from=$&a2 to=$&b2
    meas tran qamp pp qtank from=$&a2 to=$&b2
    let bias_move = 0
    foreach node xdut.vtail xdut.vpg xdut.xcore.xi.t xdut.xcore.xq.t
      let m1 = -1
      let m2 = -1
      meas tran m1 avg v($node) from=$&a1 to=$&b1
      meas tran m2 avg v($node) from=$&a2 to=$&b2
      if abs(m2 - m1) > bias_move
        let bias_move = abs(m2 - m1)
      end
    end
    let f1 = 9/span1
    let f2 = 9/span2
    let drift = 100*abs(f2 - f1)/f2
    let amp_move = 100*abs(amp2 - amp1)/amp2
    let bias_mv = 1000*bias_move
    echo "point $codes[$n] $vts[$n] $&f2 $&drift $&amp2 $&amp_move $&bias_mv $&qamp"
  else
    echo "missing $codes[$n] $vts[$n]"
  end
end
.endc
.end
