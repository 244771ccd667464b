POWQO top: whole macro from en, codes 0 and 7
* ---------------------------------------------------------------------------
* top.sp  whole-macro start-up, LO swing, power and divider
* ---------------------------------------------------------------------------

.include ../spice/powqo.spice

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
* Gaussian, 50 ps steps, sized in the control section from the tank's own
* input-referred noise current, so the start does not rest on round-off.
* Each noise step is a breakpoint that costs three extra time points, so the
* noise is set to zero, with one step of 1 s, 30 ns after en. That moved t90
* by 0.5 ns at ss_hot and by less than 0.1 ns at tt.
Inzi    xdut.xrf.ip  xdut.xrf.in  dc 0 trrandom(2 50p 0 {sig} 0)
Inzq    xdut.xrf.qp  xdut.xrf.qn  dc 0 trrandom(2 50p 0 {sig} 0)
Iac     xdut.xrf.ip  xdut.xrf.in  dc 0 ac 1

.control
set num_threads=1
let vsup = @vdd[dc]
set vs = "$&vsup"
set found = 0
set t90_worst = 0
set settle_worst = 0
set swing_worst = 1000
set lead_worst = 90
set power_code0 = 0
set vsd20_worst = 10
set tail_found = 0
set ratio_worst = 16
set div_found = 0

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
  noise v(xdut.xrf.ip, xdut.xrf.in) Iac lin 3 2.3e9 2.6e9
  setplot noise1
  let sigma = mean(inoise_spectrum)/sqrt(2*50e-12)
  set sigval = "$&sigma"
  echo "code $code: tank noise current step sigma $sigval A"
  alterparam en0=0
  alterparam sig=$sigval
  reset

  save v(xdut.xrf.ip) v(xdut.xrf.in) v(xdut.xrf.qp) v(xdut.xrf.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(div_out) v(en) i(Vdd) v(xdut.xrf.xcore.xi.t)
  stop when time > 31n
  tran 10p 112n
  alter @inzi[trrandom] = [ 2 1 0 0 0 ]
  alter @inzq[trrandom] = [ 2 1 0 0 0 ]
  delete all
  resume
  let vsup = $vs
  let vtank = v(xdut.xrf.ip) - v(xdut.xrf.in)
  let vloi = v(lo_ip) - v(lo_in)
  let vloq = v(lo_qp) - v(lo_qn)

  * final amplitude, steady across two 10 ns windows, and start-up
  let ten = -1
  let afin = -1
  let aearly = -1
  let t90 = -1
  meas tran ten when v(en)=$&vsup/2 rise=1
  meas tran aearly pp vtank from=92n to=102n
  meas tran afin pp vtank from=102n to=112n
  let thr = 0.45*afin
  meas tran t90 when vtank=$&thr rise=1
  if (ten > 0) & (afin > 0) & (aearly > 0) & (t90 > ten)
    let drift = 100*abs(afin - aearly)/afin
    let t90ns = (t90 - ten)*1e9
    echo "code $code: amplitude $&afin Vpp differential, moved $&drift % over 10 ns, t90 $&t90ns ns"
    if drift < 1
      if $&t90ns > $t90_worst
        set t90_worst = "$&t90ns"
      end
      let count = $found + 1
      set found = "$&count"
    end
  end

  * LO settling
  let hi = 0.95*vsup
  let lo = 0.05*vsup
  let half = 0.5*vsup
  foreach out lo_ip lo_in lo_qp lo_qn
    let th = -1
    let tl = -1
    meas tran th when v($out)=$&hi rise=1
    meas tran tl when v($out)=$&lo fall=1
    if (th > 0) & (tl > 0)
      let ts = (th - ten)*1e9
      if tl > th
        let ts = (tl - ten)*1e9
      end
      echo "code $code: $out settles in $&ts ns"
      if $&ts > $settle_worst
        set settle_worst = "$&ts"
      end
      let count = $found + 1
      set found = "$&count"
    end
  end

  * smallest swing of any LO output in any single tank cycle of the window
  * The cycle count comes from a period measured over ten cycles, so that no
  * crossing searched for lies beyond the end of the run.
  let c0 = -1
  let c10 = -1
  meas tran c0 when vtank=0 rise=1 from=92n
  meas tran c10 when vtank=0 rise=11 from=92n
  if (c0 > 0) & (c10 > c0)
    let period = (c10 - c0)/10
    let cycles = floor((112n - c0)/period) - 1
    let lo_min = 1000
    let k = 1
    while k <= cycles
      let kb = k + 1
      let ca = -1
      let cb = -1
      meas tran ca when vtank=0 rise=$&k from=92n
      meas tran cb when vtank=0 rise=$&kb from=92n
      foreach out lo_ip lo_in lo_qp lo_qn
        let vhigh = -1
        let vlow = -1
        meas tran vhigh max v($out) from=$&ca to=$&cb
        meas tran vlow min v($out) from=$&ca to=$&cb
        if (cb > ca) & (vhigh > vlow)
          let swing = 100*(vhigh - vlow)/vsup
          if swing < lo_min
            let lo_min = swing
          end
        else
          let lo_min = 0
        end
      end
      let k = k + 1
    end
    echo "code $code: smallest LO swing $&lo_min % over $&cycles cycles"
    if cycles >= 20
      if $&lo_min < $swing_worst
        set swing_worst = "$&lo_min"
      end
      let count = $found + 1
      set found = "$&count"
    end
  end

  * duty cycles
  foreach out lo_ip lo_in lo_qp lo_qn div_out
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1
    meas tran tr1 when v($out)=$&half rise=1 from=70n
    meas tran tf1 when v($out)=$&half fall=1 from=$&tr1
    meas tran tr2 when v($out)=$&half rise=2 from=70n
    if (tr1 > 0) & (tf1 > tr1) & (tr2 > tf1)
      let duty = 100*(tf1 - tr1)/(tr2 - tr1)
      echo "code $code: $out duty $&duty %"
    end
  end

  * I lead over Q at 100 ns after en
  let tck = ten + 100n
  let ti = -1
  let tq = -1
  let ti2 = -1
  meas tran ti when vloi=0 rise=1 from=$&tck
  meas tran tq when vloq=0 rise=1 from=$&ti
  meas tran ti2 when vloi=0 rise=2 from=$&tck
  if (ti > 0) & (tq > ti) & (ti2 > ti)
    let lead = 360*(tq - ti)/(ti2 - ti)
    if lead > 180
      let lead = lead - 360
    end
    echo "code $code: I leads Q by $&lead deg at 100 ns"
    if abs($&lead - 90) > abs($lead_worst - 90)
      set lead_worst = "$&lead"
    end
    let count = $found + 1
    set found = "$&count"
  end

  * divider ratio, 4 output periods against the 64 tank cycles they span
  let d1 = -1
  let d5 = -1
  let f1 = -1
  let f2 = -1
  meas tran d1 when v(div_out)=$&half rise=1 from=70n
  meas tran d5 when v(div_out)=$&half rise=5 from=70n
  meas tran f1 when vtank=0 rise=1 from=$&d1
  meas tran f2 when vtank=0 rise=65 from=$&d1
  if (d1 > 0) & (d5 > d1) & (f2 > f1)
    let ratio = (d5 - d1)/4/((f2 - f1)/64)
    let fosc = 64/(f2 - f1)/1e9
    echo "code $code: oscillation $&fosc GHz, divider ratio $&ratio"
    set ratio$code = "$&ratio"
    if abs($&ratio - 16) > abs($ratio_worst - 16)
      set ratio_worst = "$&ratio"
    end
    let count = $div_found + 1
    set div_found = "$&count"
  end

  * tail source-drain voltage, settled and 20 ns after en
  meas tran vti avg v(xdut.xrf.xcore.xi.t) from=92n to=112n
  let vsd_tail = vsup - vti
  echo "code $code: I tail Vsd $&vsd_tail V"
  let vt20 = -1
  let t20a = ten + 19.5n
  let t20b = ten + 20.5n
  meas tran vt20 avg v(xdut.xrf.xcore.xi.t) from=$&t20a to=$&t20b
  if (ten > 0) & (vt20 > 0)
    let vsd20 = vsup - vt20
    echo "code $code: I tail Vsd $&vsd20 V at 20 ns"
    if $&vsd20 < $vsd20_worst
      set vsd20_worst = "$&vsd20"
    end
    let count = $tail_found + 1
    set tail_found = "$&count"
  end

  * power with test mode on
  let idd = 0
  meas tran idd avg i(Vdd) from=92n to=112n
  if $code = 0
    let pw = -idd*vsup*1e3
    set power_code0 = "$&pw"
  end
  wrdata top_start_code{$code}.txt v(xdut.xrf.ip) v(xdut.xrf.in) v(xdut.xrf.qp) v(xdut.xrf.qn) v(en)
  destroy all
end

if $found = 14
  echo "t90_ns = $t90_worst"
  echo "lo_settle_ns = $settle_worst"
  echo "lo_swing_pct = $swing_worst"
  echo "i_lead_100ns_deg = $lead_worst"
end
if $tail_found = 2
  echo "tail_vsd_20ns_v = $vsd20_worst"
end
if $div_found = 2
  echo "div_ratio_code0 = $ratio0"
  echo "div_ratio_code7 = $ratio7"
  echo "div_ratio_worst = $ratio_worst"
end
if $power_code0 > 0
  echo "power_mw = $power_code0"
end
.endc
.end
