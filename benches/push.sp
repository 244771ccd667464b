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
* vbias (about 8 ns at ss_cold). The stepped reading waits settle after the
* supply step, while the base reading follows the last search reading in
* place. Either is repeated in place while its frequency or any of twelve
* bias nodes still moves. A code whose crossing lies beyond an end of the
* vtune range, with that end within 10 MHz of 2.44 GHz, is read at that end.

.include ../spice/qvco_rf.spice

.param settle=40n search=8n short=5.5n win=10n start=60n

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
Vpshort pshort  0   {short}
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
let aim = 1e6
let lead = 1.5
let kguess = -0.3e9
let spacing = 65e6
let gap = 45e6
let margin = 15e6
let drift_search = 1e6
let drift_static = 0.05e6
let drift_base = 0.01e6
let node_static = 1e-3
let tsettle = @vpset[dc]
let tsearch = @vpsrch[dc]
let tshort = @vpshort[dc]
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
let window = tshort
let top = 0*vector(8) - 1
let topest = 0*vector(8) - 1
let lowest_fail = 8
let highest_reach = -1
let fresh = 1
let tsteps = 0
let nv = 0
let v1 = -1
let f1 = 0
let v2 = -1
let f2 = 0
let ha = 0
let hb = 0
let va = 0
let vb = 0
let ga = 0
let gb = 0
let side = 0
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

let tfirst = tstart + window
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
    let tnext = tnow + wait + window
    delete all
    stop when time > $&tnext
    resume
  end
  let tnow = time[length(time) - 1]
  let from1 = tnow - window
  let vtank = v(xdut.ip) - v(xdut.in)

  * A search reading counts 5 periods a half in its short window, a static
  * reading 11 in 10 ns.
  if window < win
    set rise2 = 6
    set rise3 = 11
    let half = 5
  else
    set rise2 = 12
    set rise3 = 23
    let half = 11
  end

  * Spans are measured as spans, since a measured instant keeps only seven
  * digits, 0.1 ps at 600 ns, which would quantise the drift in 54 kHz steps.
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let span1 = -1
  let span2 = -1
  meas tran w1 when vtank=0 rise=1 from=$&from1
  meas tran w2 when vtank=0 rise=$rise2 from=$&from1
  meas tran w3 when vtank=0 rise=$rise3 from=$&from1
  meas tran span1 trig vtank val=0 rise=1 td=$&from1 targ vtank val=0 rise=$rise2 td=$&from1
  meas tran span2 trig vtank val=0 rise=$rise2 td=$&from1 targ vtank val=0 rise=$rise3 td=$&from1
  if (w1 < 0) | (w2 <= w1) | (w3 <= w2) | (w3 > tnow) | (span1 <= 0) | (span2 <= 0)
    echo "no frequency at code $&code, vtune $&vt V, $&tnow s"
    let failed = 1
    break
  end
  let fr = 2*half/(span1 + span2)
  let drift = half/span2 - half/span1
  let reads = reads + 1
  echo "reading $&reads: phase $&phase, code $&code, vtune $&vt V, $&fr Hz, drift $&drift Hz"

  * A reading that still moves is repeated in place. The base follows a
  * vtune step by only 14 to 40 ns, so its drift must stay below a fifth of
  * the stepped reading's limit, which keeps its share of the figure below
  * 0.3 MHz/V.
  if phase = 3
    let still = abs(drift) lt drift_static
    if step = 0
      let still = abs(drift) lt drift_base
    end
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
  let window = tshort

  * -------------------------------------------------------------------------
  * phase 1: highest code whose top end reaches 2.44 GHz
  * -------------------------------------------------------------------------
  * Each reading is placed by the code spacing, first one code above the
  * guessed highest, then on it. A wrong guess costs a reading, never a
  * code, since the phase ends only once a code that reaches and the next
  * higher one that does not have both been read.
  if phase = 1
    let top[code] = fr
    if fr >= fo - tol
      if code > highest_reach
        let highest_reach = code
      end
    else
      if code < lowest_fail
        let lowest_fail = code
      end
    end
    if lowest_fail = 0
      echo "code 0 ends below 2.44 GHz at vtune 0.2 V"
      let failed = 1
      break
    end
    if (highest_reach < 0) | (lowest_fail > highest_reach + 1)
      let guess = code + floor((fr - fo + tol)/spacing)
      let guess = guess + (highest_reach - guess)*(guess lt highest_reach)
      let guess = guess + (lowest_fail - 1 - guess)*(guess gt lowest_fail - 1)
      if guess + 1 < lowest_fail
        let code = guess + 1
      else
        let code = guess
      end
      continue
    end

    * top ends of the codes not read, from the highest code that reaches at
    * the mean spacing of the codes read
    let first = -1
    let last = -1
    let k = 0
    while k < 8
      if top[k] > 0
        if first < 0
          let first = k
        end
        let last = k
      end
      let k = k + 1
    end
    if last > first
      let spacing = (top[first] - top[last])/(last - first)
    end
    let k = 0
    while k < 8
      let topest[k] = top[k]
      if top[k] < 0
        let topest[k] = top[highest_reach] + (highest_reach - k)*spacing
      end
      let k = k + 1
    end

    * The top reading opens the search, and lands it when the last reading
    * was this very code.
    let fresh = code eq highest_reach
    let code = highest_reach
    let phase = 2
    let tsteps = 0
    let nv = 0
    let ha = 0
    let hb = 0
    let side = 0
    let vt = 0.2
    let fr = top[code]
  end

  * -------------------------------------------------------------------------
  * phase 3: base reading, then the supply stepped
  * -------------------------------------------------------------------------
  if phase = 3
    if step = 0
      if abs(fr - fo) > tol
        * the settled base moved off 2.44 GHz, so search on from it
        let phase = 2
      else
        let fbase = fr
        let vbase = vs
        let step = 1
        let vs = vdd0 + vdd1 - vs
        let wait = tsettle
        let window = win
        continue
      end
    else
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
      let code = code - 1
      if code < 0
        break
      end

      * The bottom end of a code lies about 45 MHz below the top end of the
      * next higher code. A code guessed to cross 2.44 GHz is searched from
      * its top end at once, and any other is read first at its bottom end.
      let tsteps = 0
      let nv = 0
      let ha = 0
      let hb = 0
      let side = 0
      if topest[code + 1] - gap < fo - margin
        let phase = 2
        let fresh = 1
        if top[code] > 0
          let tsteps = 1
          let nv = 1
          let v1 = 0.2
          let f1 = top[code]
          let ha = f1 gt fo
          let hb = f1 le fo
          let va = v1
          let vb = v1
          let ga = f1 - fo
          let gb = f1 - fo
        end
        let vt = 0.2 + (fo - topest[code])/kguess
        let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
      else
        let phase = 4
        let vt = 0.9
      end
      continue
    end
  end

  * -------------------------------------------------------------------------
  * phase 4: next lower code from its bottom end
  * -------------------------------------------------------------------------
  if phase = 4
    if fr > fo + tol
      break
    end
    let phase = 2
    let fresh = 1
    let tsteps = 0
    let nv = 0
    let ha = 0
    let hb = 0
    let side = 0
  end

  * -------------------------------------------------------------------------
  * phase 2: vtune onto 2.44 GHz
  * -------------------------------------------------------------------------
  if phase = 2
    let tsteps = tsteps + 1
    if fresh > 0
      * A search reading is taken before the bias nodes have settled, so it
      * is carried forward by 1.5 times its drift, near where it settles.
      let fr = fr + lead*drift
      let low_end = (vt le 0.2) & (fr lt fo) & (fr ge fo - tol)
      let high_end = (vt ge 0.9) & (fr gt fo) & (fr le fo + tol)
      if (abs(fr - fo) < aim) | low_end | high_end
        let phase = 3
        let step = 0
        let wait = 0
        let window = win
        continue
      end
      if ((vt le 0.2) & (fr lt fo - tol)) | ((vt ge 0.9) & (fr gt fo + tol))
        echo "code $&code ends at $&fr Hz, short of 2.44 GHz"
        let phase = 4
        let code = code - 1
        let vt = 0.9
        if code < 0
          break
        end
        continue
      end
    end
    if tsteps > 8
      echo "code $&code: vtune search did not reach 2.44 GHz"
      let failed = 1
      break
    end
    let fresh = 1

    * bracket, with the Illinois halving when one end is kept twice
    if fr > fo
      if (ha = 0) | (vt > va)
        let ha = 1
        let va = vt
        let ga = fr - fo
        if side = 1
          let gb = gb/2
        end
        let side = 1
      end
    else
      if (hb = 0) | (vt < vb)
        let hb = 1
        let vb = vt
        let gb = fr - fo
        if side = 2
          let ga = ga/2
        end
        let side = 2
      end
    end
    let v2 = v1
    let f2 = f1
    let v1 = vt
    let f1 = fr
    let nv = nv + 1

    * Kvco falls to a tenth from 0.2 to 0.9 V, so a step from the bottom
    * end alone is guessed from the top end's frequency, where the slope is
    * steep and alike at every corner.
    let slope = kguess
    let flat = 0
    if (nv > 1) & (abs(v1 - v2) > 1e-3)
      let slope = (f1 - f2)/(v1 - v2)
      if slope > -0.02e9
        let slope = kguess
        let flat = 1
      end
    end
    if (nv = 1) & (v1 ge 0.9)
      let vt = 0.2 + (fo - topest[code])/kguess
    else
      let vt = v1 + (fo - f1)/slope
    end
    if (ha > 0) & (hb > 0)
      if (vt <= va) | (vt >= vb)
        let vt = va + ga*(vb - va)/(ga - gb)
      end
    else
      * still above 2.44 GHz, so step on, straight to the bottom end once flat
      if (hb = 0) & (nv > 1)
        if flat > 0
          let vt = 0.9
        end
        if vt < v1 + 0.01
          let vt = v1 + 0.01
        end
      end
    end
    let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
    continue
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
