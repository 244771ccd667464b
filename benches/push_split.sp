POWQO push_split: supply pushing split by block
* ---------------------------------------------------------------------------
* push_split.sp  static df/dvdd of each block on its own supply
* ---------------------------------------------------------------------------
* The RF section is built here from its blocks, as in qvco_rf, so that each
* block takes its own supply. The codes that reach 2.44 GHz are found as in
* the push bench, and which picks one (0 the highest code, 1 the next
* lower). After the base reading each block's supply in turn is stepped
* 60 mV into the range and brought back, and last every supply steps
* together. Keep the blocks and wire loads in step with qvco_rf.

.param settle=180n search=15n win=10n start=60n which=0

* ---------------------------------------------------------------------------
* supplies, one a block
* ---------------------------------------------------------------------------
* Each supply follows an altered control through 1 ns of RC.
Vsbc    sb_c    0   {vdd}
Vscc    sc_c    0   {vdd}
Vslc    sl_c    0   {vdd}
Vstc    st_c    0   {vdd}
Vsdc    sd_c    0   {vdd}
Vsvc    sv_c    0   {vdd}
Rsb     sb_c    sb_f   1k
Rsc     sc_c    sc_f   1k
Rsl     sl_c    sl_f   1k
Rst     st_c    st_f   1k
Rsd     sd_c    sd_f   1k
Rsv     sv_c    sv_f   1k
Csb     sb_f    0   1p
Csc     sc_f    0   1p
Csl     sl_f    0   1p
Cst     st_f    0   1p
Csd     sd_f    0   1p
Csv     sv_f    0   1p
Eddb    vddb    0   sb_f  0  1
Eddc    vddc    0   sc_f  0  1
Eddl    vddl    0   sl_f  0  1
Eddt    vddt    0   st_f  0  1
Eddd    vddd    0   sd_f  0  1
Eddv    vddv    0   sv_f  0  1

* ---------------------------------------------------------------------------
* inputs
* ---------------------------------------------------------------------------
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
* RF section, block by block
* ---------------------------------------------------------------------------
Xbias   iref en test_en vtail vpg ncml ndet vddb 0                  bias
Xcore   ip in qp qn vtune b0 b1 b2 vtail vpg en vddc 0              qvco_core
XLi     ip in 0                                                     inductor
XLq     qp qn 0                                                     inductor

Xloip   ip  lo_ip  en  vddl  0  lo_buffer
Xloin   in  lo_in  en  vddl  0  lo_buffer
Xloqp   qp  lo_qp  en  vddl  0  lo_buffer
Xloqn   qn  lo_qn  en  vddl  0  lo_buffer

Xtapip  ip  tip  en  vddt  0  tap_buffer
Xtapin  in  tin  en  vddt  0  tap_buffer
Xtapqp  qp  tqp  en  vddt  0  tap_buffer
Xtapqn  qn  tqn  en  vddt  0  tap_buffer

Xdeti   ip  in  det_out  det_ref  ndet  test_en  en  vddd  0  peak_det
Xdetq   qp  qn  dqo      dqr      ndet  test_en  en  vddd  0  peak_det

* wiring between blocks, as in qvco_rf
Cw_tip    tip     0  10f
Cw_tin    tin     0  10f
Cw_tqp    tqp     0  10f
Cw_tqn    tqn     0  10f
Cw_vtail  vtail   0  150f
Cw_vpg    vpg     0  100f
Cw_ndet   ndet    0  30f
Cw_dqo    dqo     0  10f
Cw_dqr    dqr     0  10f
Cw_loip   lo_ip   0  15f
Cw_loin   lo_in   0  15f
Cw_loqp   lo_qp   0  15f
Cw_loqn   lo_qn   0  15f

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
Vsd     sd      0   0.6
Xmip    lo_ip   sd  0   mixer_load
Xmin    lo_in   sd  0   mixer_load
Xmqp    lo_qp   sd  0   mixer_load
Xmqn    lo_qn   sd  0   mixer_load
* divider input stages on the taps, tails off
Xldi    tip     tin   ldip  ldin  0  vddv  0   cml_div2
Xldq    tqp     tqn   ldqp  ldqn  0  vddv  0   cml_div2
Cdet    det_out 0   2p
Cref    det_ref 0   2p

Ikick   ip in pulse(0 100u 2n 50p 50p 300p 1)

* timing carried into the control section
Vpset   pset    0   {settle}
Vpsrch  psrch   0   {search}
Vpwin   pwin    0   {win}
Vpstart pstart  0   {start}
Vpvdd   pvdd    0   {vdd}
Vpwhich pwhich  0   {which}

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
let which = @vpwhich[dc]

* steps stay inside 1.14 to 1.26 V
if vdd0 > 1.23
  let vdd1 = vdd0 - 0.06
else
  let vdd1 = vdd0 + 0.06
end

* bias nodes that must be still before a static reading
let nodes = vector(12)
save v(ip) v(in) v(vddc) v(vtune)
save v(vtail) v(vpg) v(ndet) v(xcore.xi.t) v(xcore.xi.gpp) v(xcore.xi.gcpp)
save v(xcore.xi.gvp) v(xcore.xi.gcnp) v(xdeti.gp) v(xdeti.vbias) v(xloip.bias) v(xtapip.bias)

* ---------------------------------------------------------------------------
* state
* ---------------------------------------------------------------------------
* phase 1 finds the highest code whose top reaches 2.44 GHz, phase 2 moves
* vtune onto 2.44 GHz, phase 3 reads base, stepped and returned frequency,
* phase 4 tries the next lower code from its bottom end.
let phase = 1
let code = 3
let vt = 0.2
let sup = vector(6)*0 + vdd0
let freq = vector(8)*0
let chi = -1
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
let fstep = 0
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
    let s0 = sup[0]
    let s1 = sup[1]
    let s2 = sup[2]
    let s3 = sup[3]
    let s4 = sup[4]
    let s5 = sup[5]
    alter vsbc dc = $&s0
    alter vscc dc = $&s1
    alter vslc dc = $&s2
    alter vstc dc = $&s3
    alter vsdc dc = $&s4
    alter vsvc dc = $&s5
    let tnext = tnow + wait + win
    delete all
    stop when time > $&tnext
    resume
  end
  let tnow = time[length(time) - 1]
  let from1 = tnow - win
  let vtank = v(ip) - v(in)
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
    foreach node vtail vpg ndet xcore.xi.t xcore.xi.gpp xcore.xi.gcpp xcore.xi.gvp xcore.xi.gcnp xdeti.gp xdeti.vbias xloip.bias xtapip.bias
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
      let chi = code
      let slope = kguess
      let vt = v1 + (fo - f1)/slope
      let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
      let tsteps = 0
      if which > 0
        let phase = 4
        let code = chi - 1
        let vt = 0.9
        if code < 0
          echo "no second code reaches 2.44 GHz"
          let failed = 1
          break
        end
      end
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
    if ((vt <= 0.2) & (fr < fo - tol)) | ((vt >= 0.9) & (fr > fo + tol)) | (tsteps >= 6)
      if tsteps >= 6
        echo "code $&code: vtune search did not reach 2.44 GHz"
        let failed = 1
        break
      end
      echo "code $&code ends at $&fr Hz, short of 2.44 GHz"
      let failed = 1
      break
    end
    let slope = kguess
    if (v2 > 0) & (abs(v1 - v2) > 1e-3)
      let slope = (f1 - f2)/(v1 - v2)
      if slope > -0.02e9
        let slope = kguess
      end
    end
    let vt = v1 + (fo - f1)/slope
    let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
    continue
  end

  * -------------------------------------------------------------------------
  * phase 3: base, then bias, core, lo, tap, det, div and all stepped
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
    end
    let freq[step] = fr
    let step = step + 1
    let wait = tsettle
    let sup = vector(6)*0 + vdd0
    if step < 7
      let block = step - 1
      let sup[block] = vdd1
      continue
    end
    if step = 7
      let sup = vector(6)*0 + vdd1
      continue
    end
    let fghz = freq[0]/1e9
    let push = (freq - freq[0])/(vdd1 - vdd0)/1e6
    let sum = push[1] + push[2] + push[3] + push[4] + push[5] + push[6]
    echo "code = $&code"
    echo "vtune_v = $&vt"
    echo "f_base_ghz = $&fghz"
    let p1 = push[1]
    let p2 = push[2]
    let p3 = push[3]
    let p4 = push[4]
    let p5 = push[5]
    let p6 = push[6]
    let p7 = push[7]
    echo "push_bias = $&p1"
    echo "push_core = $&p2"
    echo "push_lo = $&p3"
    echo "push_tap = $&p4"
    echo "push_det = $&p5"
    echo "push_div = $&p6"
    echo "push_sum = $&sum"
    echo "push_all = $&p7"
    let reached = 1
    break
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
      let slope = kguess
      let vt = v1 + (fo - f1)/slope
      let vt = vt + (0.2 - vt)*(vt lt 0.2) + (0.9 - vt)*(vt gt 0.9)
      continue
    end
    echo "code $&code ends above 2.44 GHz at vtune 0.9 V"
    let failed = 1
    break
  end
end

let simulated = tnow*1e9
echo "readings $&reads, $&simulated ns simulated"
wrdata push_split_wave.txt v(ip) v(in) v(vddc) v(vtune) v(vtail) v(vpg) v(xcore.xi.t) v(xcore.xi.gpp) v(xcore.xi.gvp) v(xdeti.gp) v(xloip.bias) v(xtapip.bias)

if (failed > 0) | (reached = 0)
  echo "no split: a reading failed, the code did not reach 2.44 GHz, or the run ran out of readings"
end
.endc
.end
