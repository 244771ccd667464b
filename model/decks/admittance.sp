POWQO model: tank admittance of the RF section at its bias point
* ---------------------------------------------------------------------------
* admittance.sp  small-signal tank admittance, coupling and varactor divider
* ---------------------------------------------------------------------------
* The RF section sits at its operating point with en and test_en high. Each
* tank node is forced in AC through 10 nF, so the DC point is the circuit's
* own. The I tank is driven differentially and the Q tank held, which gives
* the I tank's own admittance and the coupling into Q. Admittances are
* formed from the node voltages, not the source values, because a larger
* coupling capacitor leaves too few digits in the source current.

.include {header}
.include {netlist}
.include {root}/spice/qvco_rf.spice

* The direct Newton start never converges at this bias point and costs 100
* iterations before gmin stepping takes over, so noopiter skips it.
.options noopiter

.param cut=0

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   {vdd}
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
Rtest   test_s  test_en 500
Vb0     b0_s    0   0
Rb0     b0_s    b0  500
Vb1     b1_s    0   0
Rb1     b1_s    b1  500
Vb2     b2_s    0   0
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
Xldi    tip     tin   ldip  ldin  0  vdd  0   cml_div2
Xldq    tqp     tqn   ldqp  ldqn  0  vdd  0   cml_div2
Cdet    det_out 0   2p
Cref    det_ref 0   2p

* ---------------------------------------------------------------------------
* AC forcing of the tank nodes
* ---------------------------------------------------------------------------
Vfip    fip  0  dc 0 ac 0.5
Vfin    fin  0  dc 0 ac 0.5 180
Vfqp    fqp  0  dc 0 ac 0
Vfqn    fqn  0  dc 0 ac 0
Cfip    fip  xdut.ip  10n
Cfin    fin  xdut.in  10n
Cfqp    fqp  xdut.qp  10n
Cfqn    fqn  xdut.qn  10n

.control
set num_threads=1
let vsup = @vdd[dc]

* operating point of the tails
op
let itail = {tail_current}
let vtnode = v(xdut.xcore.xi.t)
echo "bias $&itail $&vtnode"

* every bank code at vtune 0.55 V, then code 0 over the varactor's whole
* C-V curve, then code 0 with the pair and coupling gates cut. A vtune
* below 0 or above 0.9 V stands for the varactor gate swinging away from
* its DC level of 0 V. Sources are altered rather than reset, which saves
* a third of each point.
set codes = (    0    1    2    3    4    5    6    7    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0 )
set vts   = ( 0.55 0.55 0.55 0.55 0.55 0.55 0.55 0.55 -0.3 -0.2 -0.1    0 0.05  0.1 0.15  0.2 0.25  0.3 0.35  0.4 0.45  0.5  0.6 0.65  0.7 0.75  0.8 0.85  0.9 0.95  1.0  1.1  1.2  1.3 0.55 )
set cuts  = (    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    1 )
set b0s   = ( 0 1 0 1 0 1 0 1 )
set b1s   = ( 0 0 1 1 0 0 1 1 )
set b2s   = ( 0 0 0 0 1 1 1 1 )

foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  set c = $codes[$run]
  set vt = $vts[$run]
  set cut = $cuts[$run]
  if $cut = 1
    alterparam cut = 1
    reset
  end
  let bit = $c + 1
  let b0 = $b0s[$&bit]*vsup
  let b1 = $b1s[$&bit]*vsup
  let b2 = $b2s[$&bit]*vsup
  alter @vb0[dc] = $&b0
  alter @vb1[dc] = $&b1
  alter @vb2[dc] = $&b2
  alter @vtune[dc] = $vt
  ac lin 5 2.0e9 3.0e9
  let vi = v(xdut.ip) - v(xdut.in)
  let yself = (i(vfin) - i(vfip))/2/vi
  let ycoup = (i(vfqn) - i(vfqp))/2/vi
  let ratio = (v(xdut.xcore.xi.gvp) - v(xdut.xcore.xi.gvn))/vi
  let k = 0
  while k < length(frequency)
    let f = real(frequency[k])
    let ysr = real(yself[k])
    let ysi = imag(yself[k])
    let ycr = real(ycoup[k])
    let yci = imag(ycoup[k])
    let kr = real(ratio[k])
    let ki = imag(ratio[k])
    echo "adm $c $vt $cut $&f $&ysr $&ysi $&ycr $&yci $&kr $&ki"
    let k = k + 1
  end
end
.endc
.end
