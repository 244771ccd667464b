POWQO mode: forced Q-leading start and bank step while running
* ---------------------------------------------------------------------------
* mode.sp  quadrature order after a wrong-mode start
* ---------------------------------------------------------------------------
* 4 mA injected across both tanks for the first 15 ns, twice the tail
* current, forces Q to lead I. A run whose forced phase is not Q-leading at
* 12 ns proves nothing and gives no figure.
* The core must turn to I leading by 90 deg within 50 ns of en, and stay so
* across a bank step at 55 ns.

.include ../spice/qvco_rf.spice

.param s0=0 s1=0 s2=0 e0=1 e1=1 e2=1 finj=2.7e9

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500
Vb0     b0_s    0   pwl(0 {s0*vdd} 55n {s0*vdd} 55.1n {e0*vdd})
Vb1     b1_s    0   pwl(0 {s1*vdd} 55n {s1*vdd} 55.1n {e1*vdd})
Vb2     b2_s    0   pwl(0 {s2*vdd} 55n {s2*vdd} 55.1n {e2*vdd})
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

* ---------------------------------------------------------------------------
* wrong-mode injection, Q leading I by 90 deg
* ---------------------------------------------------------------------------
Bforce_i  xdut.ip xdut.in  i = 4m*sin(2*pi*finj*time)*(time < 15n)
Bforce_q  xdut.qp xdut.qn  i = 4m*cos(2*pi*finj*time)*(time < 15n)

.control
set num_threads=1
set found = 0
set lead_worst = 90

foreach step 0 7
  if $step = 0
    alterparam s0=0
    alterparam s1=0
    alterparam s2=0
    alterparam e0=1
    alterparam e1=1
    alterparam e2=1
    alterparam finj=2.7e9
  else
    alterparam s0=1
    alterparam s1=1
    alterparam s2=1
    alterparam e0=0
    alterparam e1=0
    alterparam e2=0
    alterparam finj=2.2e9
  end
  reset
  save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
  tran 10p 85n
  let vloi = v(lo_ip) - v(lo_in)
  let vloq = v(lo_qp) - v(lo_qn)
  let vtki = v(xdut.ip) - v(xdut.in)
  let vtkq = v(xdut.qp) - v(xdut.qn)

  let vsup = @vdd[dc]
  let ten = -1
  meas tran ten when v(en)=$&vsup/2 rise=1

  * forced phase at the injection's end, then at 50 ns and after the step
  * The forced phase is read at the tanks, because at 12 ns the buffers may
  * still be starting at the slow corners and miss a crossing.
  foreach at 12n 50n 80n
    let tck = $at
    if $at = 50n
      let tck = ten + 50n
    end
    let ti = -1
    let tq = -1
    let ti2 = -1
    if $at = 12n
      meas tran ti when vtki=0 rise=1 from=$&tck
      meas tran tq when vtkq=0 rise=1 from=$&ti
      meas tran ti2 when vtki=0 rise=2 from=$&tck
    else
      meas tran ti when vloi=0 rise=1 from=$&tck
      meas tran tq when vloq=0 rise=1 from=$&ti
      meas tran ti2 when vloi=0 rise=2 from=$&tck
    end
    if (ten > 0) & (ti > 0) & (tq > ti) & (ti2 > ti)
      let lead = 360*(tq - ti)/(ti2 - ti)
      if lead > 180
        let lead = lead - 360
      end
      echo "start at code $step, $at: I leads Q by $&lead deg"
      if $at = 12n
        if lead < -45
          let count = $found + 1
          set found = "$&count"
        end
      else
        if abs($&lead - 90) > abs($lead_worst - 90)
          set lead_worst = "$&lead"
        end
        let count = $found + 1
        set found = "$&count"
      end
    end
  end
  destroy all
end

if $found = 6
  echo "i_lead_deg = $lead_worst"
end
.endc
.end
