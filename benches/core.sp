POWQO core: core with its tank loads from en, codes 0 and 7
* ---------------------------------------------------------------------------
* core.sp  quadrature of the core with its tank loads
* ---------------------------------------------------------------------------
* The core comes from the configuration, so its own file is not included
* here. The RF parent and the cells that load the tanks are.

.include ../spice/qvco_rf.spice
.include ../spice/bias.spice
.include ../spice/inductor.spice
.include ../spice/lo_buffer.spice
.include ../spice/tap_buffer.spice
.include ../spice/peak_det.spice
.include ../spice/mixer_load.spice
.include ../spice/cml_div2.spice

.param b0v=0 b1v=0 b2v=0 vtv=0.2 en0=0 sig=1u

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   pulse({en0} {vdd} 1n 100p 100p 1 2)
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
* start-up noise across each tank
* ---------------------------------------------------------------------------
* Gaussian steps of 50 ps, sized in the control section from the tank's own
* noise current. Every step is a breakpoint, so the noise is set to zero
* 30 ns after en. With the cut at 10 ns, the slow start at ss_hot and code 7
* had not settled 100 ns after en.
Inzi    xdut.ip  xdut.in  dc 0 trrandom(2 50p 0 {sig} 0)
Inzq    xdut.qp  xdut.qn  dc 0 trrandom(2 50p 0 {sig} 0)
Iac     xdut.ip  xdut.in  dc 0 ac 1

.control
set num_threads=1
let vsup = @vdd[dc]
set vs = "$&vsup"
set found = 0

foreach code 0 7
  if $code = 0
    alterparam b0v=0
    alterparam b1v=0
    alterparam b2v=0
    alterparam vtv=0.2
  else
    alterparam b0v=1
    alterparam b1v=1
    alterparam b2v=1
    alterparam vtv=0.9
  end

  * noise at the running bias point
  alterparam en0=$vs
  alterparam sig=0
  reset
  noise v(xdut.ip, xdut.in) Iac lin 3 2.3e9 2.6e9
  setplot noise1
  let sigma = mean(inoise_spectrum)/sqrt(2*50e-12)
  set sigval = "$&sigma"
  echo "code $code: tank noise current step sigma $sigval A"
  alterparam en0=0
  alterparam sig=$sigval
  reset

  save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(en) v(xdut.vtail) v(xdut.vpg) v(xdut.xcore.xi.t) v(xdut.xcore.xq.t)
  * Steps of up to 15 ps moved each code's I lead by 0.005 deg or less and
  * its settling by 5 ns at most against 10 ps at the four corners. At 20 ps
  * the slow start at ss_hot and code 7 had not settled 120 ns after en.
  stop when time > 31n
  tran 10p 121n 0 15p
  alter @inzi[trrandom] = [ 2 1 0 0 0 ]
  alter @inzq[trrandom] = [ 2 1 0 0 0 ]
  delete all

  * settling, checked every 5 ns from 40 ns after en
  * The last two 10 ns windows must agree: tank amplitude within 1 %, each
  * bias node within 2 mV and the I lead within 0.1 deg.
  set settled = 0
  foreach tend 41n 46n 51n 56n 61n 66n 71n 76n 81n 86n 91n 96n 101n 106n 111n 116n 121n
    if $settled = 0
      if $tend ne 121n
        stop when time > $tend
      end
      resume
      delete all
      let vtki = v(xdut.ip) - v(xdut.in)
      let vtkq = v(xdut.qp) - v(xdut.qn)
      let wa = $tend - 20n
      let wb = $tend - 10n

      let ai1 = -1
      let ai2 = -1
      let aq1 = -1
      let aq2 = -1
      meas tran ai1 pp vtki from=$&wa to=$&wb
      meas tran ai2 pp vtki from=$&wb to=$tend
      meas tran aq1 pp vtkq from=$&wa to=$&wb
      meas tran aq2 pp vtkq from=$&wb to=$tend
      let amp_move = 100
      if (ai1 > 0.1) & (ai2 > 0.1) & (aq1 > 0.1) & (aq2 > 0.1)
        let amp_move = 100*max(abs(ai2 - ai1)/ai2, abs(aq2 - aq1)/aq2)
      end

      let bias_move = 0
      foreach node xdut.vtail xdut.vpg xdut.xcore.xi.t xdut.xcore.xq.t
        let b1 = -1
        let b2 = -1
        meas tran b1 avg v($node) from=$&wa to=$&wb
        meas tran b2 avg v($node) from=$&wb to=$tend
        if abs(b2 - b1) > bias_move
          let bias_move = abs(b2 - b1)
        end
      end

      if (amp_move < 1) & (bias_move < 2m)
        * I lead over 16 tank cycles of each window
        * Each crossing is taken as a delay from the I crossing, because meas
        * keeps 7 digits, which on an absolute time near 100 ns is 0.1 ps.
        let lead1 = 1000
        let lead2 = 1000
        foreach win 1 2
          let ws = wa
          if $win = 2
            let ws = wb
          end
          let span = -1
          meas tran span trig vtki val=0 rise=1 td=$&ws targ vtki val=0 rise=17 td=$&ws
          let period = span/16
          let shift = 0
          let k = 1
          while k <= 16
            let delay = 0
            meas tran delay trig vtki val=0 rise=$&k td=$&ws targ vtkq val=0 rise=$&k td=$&ws
            let shift = shift + delay/16
            let k = k + 1
          end
          let lead = 360*shift/period
          if lead > 180
            let lead = lead - 360
          end
          if lead <= -180
            let lead = lead + 360
          end
          if span > 0
            let lead$win = lead
          end
        end

        if abs(lead2 - lead1) < 0.1
          set settled = 1
          set tread = $tend
          let after = ($tend - 1n)*1e9
          let f = 1/period/1e9
          let lead_move = abs(lead2 - lead1)
          let bias_mv = 1000*bias_move
          echo "code $code: settled $&after ns after en"
          echo "code $code: amplitude $&ai2 Vpp I, $&aq2 Vpp Q, moved $&amp_move % over 10 ns"
          echo "code $code: bias nodes moved at most $&bias_mv mV over 10 ns"
          echo "code $code: oscillation $&f GHz"
          echo "code $code: I leads Q by $&lead2 deg, moved $&lead_move deg over 10 ns"
          set lead$code = "$&lead2"
          let count = $found + 1
          set found = "$&count"
        end
      end
    end
  end

  if $settled = 0
    set tread = 121n
    let bias_mv = 1000*bias_move
    echo "code $code: not settled 120 ns after en, amplitude moved $&amp_move %, bias nodes $&bias_mv mV"
  end

  * bias points
  foreach node xdut.vtail xdut.vpg xdut.xcore.xi.t xdut.xcore.xq.t
    let b2 = -1
    meas tran b2 avg v($node) from=$&wb to=$tread
    echo "code $code: $node $&b2 V"
  end
  destroy all
end

if $found = 2
  echo "i_lead_deg = $lead0"
  echo "i_lead_deg = $lead7"
end
.endc
.end
