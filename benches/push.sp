POWQO push: static supply pushing at 2.44 GHz
* ---------------------------------------------------------------------------
* push.sp  settled df/dvdd at 2.44 GHz over every code that reaches it
* ---------------------------------------------------------------------------
* The run is paused between readings and resumed, so that the code, vtune
* and the supply change while the oscillator keeps running and no start-up
* is paid twice. The first code steps the supply 60 mV away from the
* corner's value and the next code steps it back, which keeps every step
* inside 1.14 to 1.26 V and reads both directions. settle is five time
* constants of the slowest bias node, the detector's follower gates and
* vbias (about 8 ns at ss_cold), and a reading whose frequency or any of
* twelve bias nodes still moves is repeated in place. A code whose end lies
* within 10 MHz of 2.44 GHz is read at that end.

.include ../spice/qvco_rf.spice

.param settle=40n search=15n win=10n start=60n

* ---------------------------------------------------------------------------
* supply and inputs
* ---------------------------------------------------------------------------
* Every control below is altered between readings. Each altered source
* drives its pin through an RC of 1 ns (supply) or 100 ps (band bits), so
* that no step is faster than the edges the chip gives.
Vsupc   sup_c   0   {vdd}
Rsupc   sup_c   sup_f  1k
Csupc   sup_f   0   1p
Esup    vdd     0   sup_f  0  1

Iref    iref    0   50u
Ven     en_s    0   pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_s    en  500
Vtest   test_s  0   0
Rtest   test_s  test_en 500

Vb0c    b0_c    0   {vdd}
Vb1c    b1_c    0   {vdd}
Vb2c    b2_c    0   0
Rb0c    b0_c    b0_f   100
Rb1c    b1_c    b1_f   100
Rb2c    b2_c    b2_f   100
Cb0f    b0_f    0   1p
Cb1f    b1_f    0   1p
Cb2f    b2_f    0   1p
Eb0     b0_s    0   b0_f  0  1
Eb1     b1_s    0   b1_f  0  1
Eb2     b2_s    0   b2_f  0  1
Rb0     b0_s    b0  500
Rb1     b1_s    b1  500
Rb2     b2_s    b2  500

Vtune   vt_s    0   0.2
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

* timing carried into the control section
Vpset   pset    0   {settle}
Vpsrch  psrch   0   {search}
Vpwin   pwin    0   {win}
Vpstart pstart  0   {start}
Vpvdd   pvdd    0   {vdd}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
let fo = 2.44e9
let tol = 10e6
let aim = 3e6
let kguess = -0.25e9
let drift_search = 1e6
let drift_static = 0.05e6
let node_static = 1e-3
let tsettle = @vpset[dc]
let tsearch = @vpsrch[dc]
let win = @vpwin[dc]
let tstart = @vpstart[dc]
let vdd0 = @vpvdd[dc]

* steps stay inside 1.14 to 1.26 V
if vdd0 > 1.23
  let vdd1 = vdd0 - 0.06
else
  let vdd1 = vdd0 + 0.06
end

* bias nodes that must be still before a static reading
let nodes = vector(12)
save v(xdut.ip) v(xdut.in) v(vdd) v(vtune)
save v(xdut.vtail) v(xdut.vpg) v(xdut.ndet) v(xdut.xcore.xi.t) v(xdut.xcore.xi.gpp) v(xdut.xcore.xi.gcpp)
save v(xdut.xcore.xi.gvp) v(xdut.xcore.xi.gcnp) v(xdut.xdeti.gp) v(xdut.xdeti.vbias) v(xdut.xloip.bias) v(xdut.xtapip.bias)

* ---------------------------------------------------------------------------
* state
* ---------------------------------------------------------------------------
* phase 1 finds the highest code whose top reaches 2.44 GHz, phase 2 moves
* vtune onto 2.44 GHz, phase 3 reads the base and stepped frequency, and
* phase 4 tries the next lower code from its bottom end.
let phase = 1
let code = 3
let vt = 0.2
let vs = vdd0
let wait = tstart
let dir = 0
let fprev = 0
let v1 = -1
let f1 = 0
let v2 = -1
let f2 = 0
let tries = 0
let step = 0
let fbase = 0
let vbase = 0
let reads = 0
let reached = 0
let failed = 0
let worst = 0
let tnow = 0
let n = 0

let tfirst = tstart + win
stop when time > $&tfirst
tran 10p 3u

while n < 60
  let n = n + 1

  * -------------------------------------------------------------------------
  * one reading: apply, run, measure
  * -------------------------------------------------------------------------
  if n > 1
    let b0v = vdd0*(code - 2*floor(code/2))
    let b1v = vdd0*(floor(code/2) - 2*floor(code/4))
    let b2v = vdd0*floor(code/4)
    alter vb0c dc = $&b0v
    alter vb1c dc = $&b1v
    alter vb2c dc = $&b2v
    alter vtune dc = $&vt
    alter vsupc dc = $&vs
    let tnext = tnow + wait + win
    delete all
    stop when time > $&tnext
    resume
  end
  let tnow = time[length(time) - 1]
  let from1 = tnow - win
  let vtank = v(xdut.ip) - v(xdut.in)
  * Spans are measured as spans, since a measured instant keeps only seven
  * digits, 0.1 ps at 600 ns, which would quantise the drift in 54 kHz steps.
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let span1 = -1
  let span2 = -1
  meas tran w1 when vtank=0 rise=1 from=$&from1
  meas tran w2 when vtank=0 rise=12 from=$&from1
  meas tran w3 when vtank=0 rise=23 from=$&from1
  meas tran span1 trig vtank val=0 rise=1 td=$&from1 targ vtank val=0 rise=12 td=$&from1
  meas tran span2 trig vtank val=0 rise=12 td=$&from1 targ vtank val=0 rise=23 td=$&from1
  if (w1 < 0) | (w2 <= w1) | (w3 <= w2) | (w3 > tnow) | (span1 <= 0) | (span2 <= 0)
    echo "no frequency at code $&code, vtune $&vt V, $&tnow s"
    let failed = 1
    break
  end
  let fr = 22/(span1 + span2)
  let drift = 11/span2 - 11/span1
  let reads = reads + 1
  echo "reading $&reads: phase $&phase, code $&code, vtune $&vt V, $&fr Hz, drift $&drift Hz"

  * a reading that still moves is repeated in place
  if phase = 3
    let still = abs(drift) lt drift_static
    let k = 0
    foreach node xdut.vtail xdut.vpg xdut.ndet xdut.xcore.xi.t xdut.xcore.xi.gpp xdut.xcore.xi.gcpp xdut.xcore.xi.gvp xdut.xcore.xi.gcnp xdut.xdeti.gp xdut.xdeti.vbias xdut.xloip.bias xdut.xtapip.bias
      meas tran a1 avg v($node) from=$&w1 to=$&w2
      meas tran a2 avg v($node) from=$&w2 to=$&w3
      let nodes[k] = a2 - a1
      let k = k + 1
    end
    let nodemax = vecmax(abs(nodes))
    if nodemax > node_static
      let still = 0
    end
  else
    let still = abs(drift) lt drift_search
    let nodemax = 0
  end
  if still = 0
    let tries = tries + 1
    if tries > 4
      echo "code $&code still moving: drift $&drift Hz, bias nodes $&nodemax V"
      let failed = 1
      break
    end
    let wait = 0
    continue
  end
  let tries = 0
  let wait = tsearch

  * -------------------------------------------------------------------------
  * phase 1: highest code whose top end reaches 2.44 GHz
  * -------------------------------------------------------------------------
  if phase = 1
    if fr >= fo - tol
      if (dir < 0) | (code = 7)
        let phase = 2
        let v1 = vt
        let f1 = fr
        let v2 = -1
      else
        let dir = 1
        let fprev = fr
        let code = code + 1
      end
    else
      if dir > 0
        let code = code - 1
        let phase = 2
        let v1 = 0.2
        let f1 = fprev
        let v2 = -1
      else
        if code = 0
          echo "code 0 ends below 2.44 GHz at vtune 0.2 V"
          let failed = 1
          break
        end
        let dir = -1
        let code = code - 1
      end
    end
    if phase = 2
      let ha = f1 gt fo
      let hb = f1 le fo
      let va = v1
      let fa = f1
      let vb = v1
      let fb = f1
      let slope = kguess
      let vt = v1 + (fo - f1)/slope
      let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
      let tsteps = 0
    end
    continue
  end

  * -------------------------------------------------------------------------
  * phase 2: secant on vtune
  * -------------------------------------------------------------------------
  if phase = 2
    let v2 = v1
    let f2 = f1
    let v1 = vt
    let f1 = fr
    let tsteps = tsteps + 1
    let at_end = (vt le 0.2) | (vt ge 0.9)
    if (abs(fr - fo) < aim) | (at_end & (abs(fr - fo) <= tol))
      let phase = 3
      let step = 0
      let wait = tsettle
      continue
    end
    if ((vt <= 0.2) & (fr < fo - tol)) | ((vt >= 0.9) & (fr > fo + tol)) | (tsteps >= 8)
      if tsteps >= 8
        echo "code $&code: vtune search did not reach 2.44 GHz"
        let failed = 1
        break
      end
      echo "code $&code ends at $&fr Hz, short of 2.44 GHz"
      let phase = 4
      let code = code - 1
      let vt = 0.9
      if code < 0
        break
      end
      continue
    end
    * Kvco falls to a tenth near 0.9 V, so the search keeps a bracket and
    * interpolates inside it once it has one, and steps at least 0.1 V
    * until then.
    if fr > fo
      if (ha = 0) | (vt > va)
        let ha = 1
        let va = vt
        let fa = fr
      end
    else
      if (hb = 0) | (vt < vb)
        let hb = 1
        let vb = vt
        let fb = fr
      end
    end
    if (ha > 0) & (hb > 0)
      let vt = va + (fo - fa)*(vb - va)/(fb - fa)
      continue
    end
    let slope = kguess
    if (v2 > 0) & (abs(v1 - v2) > 1e-3)
      let slope = (f1 - f2)/(v1 - v2)
      if slope > -0.02e9
        let slope = kguess
      end
    end
    let dvt = (fo - f1)/slope
    if abs(dvt) < 0.1
      let dvt = 0.1*dvt/abs(dvt)
    end
    let vt = v1 + dvt
    let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
    continue
  end

  * -------------------------------------------------------------------------
  * phase 3: base reading, then the supply stepped
  * -------------------------------------------------------------------------
  if phase = 3
    if step = 0
      if abs(fr - fo) > tol
        * the settled base moved off 2.44 GHz, so search on from it
        let phase = 2
        let v2 = -1
        let v1 = vt
        let f1 = fr
        let tsteps = tsteps + 1
        let slope = kguess
        let vt = v1 + (fo - f1)/slope
        let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
        continue
      end
      let fbase = fr
      let vbase = vs
      let step = 1
      let vs = vdd0 + vdd1 - vs
      let wait = tsettle
      continue
    end
    let push = (fr - fbase)/(vs - vbase)/1e6
    let fghz = fbase/1e9
    echo "f_ghz_code$&code = $&fghz"
    echo "vtune_v_code$&code = $&vt"
    echo "vdd_base_code$&code = $&vbase"
    echo "pushing_code$&code = $&push"
    if abs(push) > worst
      let worst = abs(push)
    end
    let reached = reached + 1
    let phase = 4
    let code = code - 1
    let vt = 0.9
    if code < 0
      break
    end
    continue
  end

  * -------------------------------------------------------------------------
  * phase 4: next lower code from its bottom end
  * -------------------------------------------------------------------------
  if phase = 4
    if fr <= fo + tol
      let phase = 2
      let v1 = vt
      let f1 = fr
      let v2 = -1
      let tsteps = 0
      let ha = f1 gt fo
      let hb = f1 le fo
      let va = v1
      let fa = f1
      let vb = v1
      let fb = f1
      let slope = kguess
      let vt = v1 + (fo - f1)/slope
      let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
      continue
    end
    break
  end
end

let simulated = tnow*1e9
echo "readings $&reads, $&simulated ns simulated"
wrdata push_wave.txt v(xdut.ip) v(xdut.in) v(vdd) v(vtune) v(xdut.vtail) v(xdut.vpg) v(xdut.xcore.xi.t) v(xdut.xcore.xi.gpp) v(xdut.xcore.xi.gvp) v(xdut.xdeti.gp) v(xdut.xloip.bias) v(xdut.xtapip.bias)

if (failed = 0) & (reached > 0) & (n < 60)
  echo "pushing_mhz_per_v = $&worst"
else
  echo "no pushing figure: a reading failed, no code reached 2.44 GHz, or the run ran out of readings"
end
.endc
.end
