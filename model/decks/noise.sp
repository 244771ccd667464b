POWQO model: device noise of the RF section at its bias point
* ---------------------------------------------------------------------------
* noise.sp  tank noise current and bias-node noise voltages
* ---------------------------------------------------------------------------
* The RF section sits at its operating point with en and test_en high, at
* the bank code and vtune that the model picked. vtune is driven through its
* 1 kohm resistor, as on the chip, so that resistor's noise is part of the
* vtune node's noise. Every run refers its noise to Iac across the I tank,
* and only the tank run reads the input-referred noise.

.include {header}
.include {netlist}
.include {root}/spice/qvco_rf.spice

* KLU stops .noise with an error in this ngspice, so Sparse is asked for.
* The direct Newton start never converges on this circuit and costs 100
* iterations before gmin stepping takes over, so noopiter skips it.
.options sparse noopiter

.param bit0={bit0} bit1={bit1} bit2={bit2}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Iref    iref    0   50u
Ven     en_s    0   {vdd}
Ren     en_s    en  500
Vtest   test_s  0   {vdd}
Rtest   test_s  test_en 500
Vb0     b0_s    0   {bit0*vdd}
Rb0     b0_s    b0  500
Vb1     b1_s    0   {bit1*vdd}
Rb1     b1_s    b1  500
Vb2     b2_s    0   {bit2*vdd}
Rb2     b2_s    b2  500
Vtune   vt_s    0   {vtune}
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
* noise input across the I tank
* ---------------------------------------------------------------------------
Iac     xdut.ip  xdut.in  dc 0 ac 1

.control
set num_threads=1

* tank noise around the oscillation frequency
noise v(xdut.ip, xdut.in) Iac lin {points} {f_low} {f_high}
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let ni = inoise_spectrum[k]
  let no = onoise_spectrum[k]
  echo "tank $&f $&ni $&no"
  let k = k + 1
end
destroy all

* gate resistor's own share at its gate
* A run of one frequency holds its vectors as scalars and makes no plot of
* integrated noise.
noise v({resistor_node}) Iac lin 1 {offset} {offset} 1
setplot noise1
let vn = onoise_spectrum
let own = onoise_{resistor}
let ohms = @{resistor}[r_dc]
echo "vn_{resistor_node} $&vn"
echo "resistor $&own $&ohms"
destroy all

* every other bias node
foreach node {nodes}
  noise v($node) Iac lin 1 {offset} {offset}
  setplot noise1
  let vn = onoise_spectrum
  echo "vn_$node $&vn"
  destroy all
end
.endc
.end
