div bench, taps and divide-by-16 chain driven as the tank drives them

* ---------------------------------------------------------------------------
* div.sp  divider ratio, highest frequency and dead-tank check
* ---------------------------------------------------------------------------

.include spice/div16.spice

* ---------------------------------------------------------------------------
* tank at the top of the band
* ---------------------------------------------------------------------------
* Differential amplitude (half its peak to peak), common mode, and the
* common mode's second harmonic with its phase, of the I tank in the whole
* macro at code 0 and vtune 0.2 V (top), one set for each locked corner,
* picked by temperature and supply. A crossed corner brings its own set in
* its params (corner_amp and so on, studies/crossed.toml), since temperature
* and supply alone would hand it a locked corner's tank. Every test
* frequency takes the tank of the top of the band, since the tank never
* runs higher.
.param amp_tt  = 0.688   cm_tt  = 0.457   cm2_tt  = 0.0233  deg_tt  = -86
.param amp_ssc = 0.627   cm_ssc = 0.536   cm2_ssc = 0.0311  deg_ssc = -51
.param amp_ssh = 0.576   cm_ssh = 0.490   cm2_ssh = 0.0210  deg_ssh = -79
.param amp_ffc = 0.756   cm_ffc = 0.437   cm2_ffc = 0.0222  deg_ffc = -105
.param corner_amp = 0    corner_cm = 0    corner_cm2 = 0    corner_deg = 0
.func pick(own, ssc, ffc, ssh, tt) { corner_amp > 0 ? own : (temper < -20 ? (vdd < 1.2 ? ssc : ffc) : (temper > 60 ? ssh : tt)) }
.func tank_amp() { pick(corner_amp, amp_ssc, amp_ffc, amp_ssh, amp_tt) }
.func tank_cm()  { pick(corner_cm, cm_ssc, cm_ffc, cm_ssh, cm_tt) }
.func tank_cm2() { pick(corner_cm2, cm2_ssc, cm2_ffc, cm2_ssh, cm2_tt) }
.func tank_deg() { pick(corner_deg, deg_ssc, deg_ffc, deg_ssh, deg_tt) }

.param fin    = 2.58e9
.param decay  = 0
.param ltank  = 3e-9
.param rloss  = 4.6
.param rcm    = 5k
.param cload  = 26f
.param zcm    = 650
.param turn   = 71
.param omega  = {2 * 3.14159265 * fin}
.param ctank  = {1 / (omega * omega * ltank) - cload}
.param gpar   = {rloss / (omega * ltank * omega * ltank) + 1 / (2 * rcm)}

* The tank is the inductor model tuned by a capacitor to the test frequency
* and fed by a current that gives its amplitude, so the taps see the tank's
* own impedance, low and capacitive at the harmonics they draw. The
* dead-tank run sets decay, so the drive is gone within a few nanoseconds
* and the tank rings down into a real resting state. Started from the
* operating point instead, a latch ring that free-runs could sit on its
* balanced point and pass.
XLtank  ip  in  0  inductor
Ctank   ip  in  {ctank}
Bdrive  in  ip  i = tank_amp() * gpar * sin(2 * pi * fin * time) * exp(-decay * time)
Bcm     cm  0   v = tank_cm()
Rcm_p   cm  ip  {rcm}
Rcm_n   cm  in  {rcm}

* In the macro the pair's current pulses also move the tank's common mode at
* twice the frequency, by 40 to 66 mV peak to peak, as ip = cm + amp/2
* sin(wt) + cm2 cos(2wt + deg). It shifts the taps' duty cycles and so the
* overlap of the CML clocks, and without it the divider here passed at
* ss_hot_bcs where it stopped in the macro. Each tank node takes a common-
* mode current that gives cm2: zcm is the node's common-mode impedance here
* at twice the frequency, mostly its capacitance, and turn the current's
* phase lead that gives deg, both measured at ss_hot_bcs and 2.88 GHz.
.func ripple() { tank_cm2() / zcm * cos(4 * pi * fin * time + (tank_deg() + turn) * pi / 180) * exp(-decay * time) }
Bcm2_p  0   ip  i = ripple()
Bcm2_n  0   in  i = ripple()

Vdd     vdd     0  {vdd}
Iref    iref    0  50u
Ven     en_drv  0  {vdd}
Ren     en_drv  en 500
Vtest   test_drv 0 {vdd}
Rtest   test_drv test_en 500

* ---------------------------------------------------------------------------
* circuit
* ---------------------------------------------------------------------------
Xbias   iref  en  test_en  vtail  vpg  ncml  ndet  vdd  0  bias
Xtap_p  ip    ckp  en  vdd  0  tap_buffer
Xtap_n  in    ckn  en  vdd  0  tap_buffer
Xdiv    ckp   ckn  div_out  ncml  vdd  0  div16

* tap wiring, as in the macro, and the test multiplexer with its wire
Cw_ckp  ckp      0  10f
Cw_ckn  ckn      0  10f
Cpin    div_out  0  50f

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(ip) v(in) v(ckp) v(ckn) v(div_out) v(vdd)
let supply = @vdd[dc]
set vs = "$&supply"
set ratio_258 = 0
set f_max = 0
set dividing = 1

* At each test frequency in turn, div_out must rise at least 4 times after
* 25 ns, and 3 of its periods must last 48 tank periods within 0.01 of 16.
* The drive starts at full swing, and the taps' bias and the chain's delay
* settle for about 25 ns at ss_hot and ss_hot_bcs: at ss_hot and 3.0 GHz a
* start at 10, 20 and 25 ns reads the ratio of a dividing chain as 16.019,
* 16.0075 and 16.0024.
foreach fin 2.58e9 3.0e9 3.2e9
  alterparam fin = $fin
  reset
  let stop = 25n + 4.5 * 16 / $fin
  tran 10p $&stop
  let half = $vs / 2
  let tank = v(ip) - v(in)
  meas tran tank_vpp pp tank from=25n to=$&stop
  let above = v(div_out) gt half
  let last = length(above) - 1
  let before = length(above) - 2
  let late = time ge 25n
  let rises = mean((above[1,$&last] gt above[0,$&before]) * late[1,$&last]) * last
  let out_first = -1
  let out_last = -1
  let in_first = -1
  let in_last = -1
  if rises gt 3.5
    meas tran out_first when v(div_out)=$&half rise=1 td=25n
    meas tran out_last  when v(div_out)=$&half rise=4 td=25n
    meas tran in_first  when tank=0 rise=1 td=$&out_first
    meas tran in_last   when tank=0 rise=49 td=$&out_first
  end
  let fin_ghz = $fin / 1e9
  if (out_first gt 0) and (out_last gt out_first) and (in_first gt 0) and (in_last gt in_first)
    let ratio = ((out_last - out_first) / 3) / ((in_last - in_first) / 48)
    echo "at $&fin_ghz GHz: tank $&tank_vpp Vpp differential, ratio $&ratio"
    if abs(ratio - 16) gt 0.01
      set dividing = 0
    end
    if $fin = 2.58e9
      set ratio_258 = "$&ratio"
    end
  else
    echo "at $&fin_ghz GHz: tank $&tank_vpp Vpp differential, div_out rose $&rises times after 25 ns, the ratio needs 4"
    set dividing = 0
  end
  if $dividing = 1
    set f_max = "$&fin_ghz"
  end
  destroy all
end

if $ratio_258 > 0
  echo "ratio = $ratio_258"
end
echo "f_max_ghz = $f_max"

* dead tank, swing gone by 10 ns, window 12 to 30 ns
alterparam fin = 2.58e9
alterparam decay = 2e9
reset
tran 10p 30n
let half = $vs / 2
let above = v(div_out) gt half
let last = length(above) - 1
let before = length(above) - 2
let late = time ge 12n
let crossings = mean(abs(above[1,$&last] - above[0,$&before]) * late[1,$&last]) * last
let dead_first = -1
let dead_next = -1
let dead_freq_ghz = 0
let dead_measured = 1
if crossings gt 2.5
  meas tran dead_first when v(div_out)=$&half cross=1 td=12n
  meas tran dead_next  when v(div_out)=$&half cross=3 td=12n
  let dead_measured = (dead_first gt 0) and (dead_next gt dead_first)
  if dead_measured
    let dead_freq_ghz = 16e-9 / (dead_next - dead_first)
  end
end
if (crossings gt 1.5) and (crossings lt 2.5)
  meas tran dead_first when v(div_out)=$&half cross=1 td=12n
  meas tran dead_next  when v(div_out)=$&half cross=2 td=12n
  let dead_measured = (dead_first gt 0) and (dead_next gt dead_first)
  if dead_measured
    let dead_freq_ghz = 16e-9 / (2 * (dead_next - dead_first))
  end
end
if dead_measured
  let dead_in_band = (dead_freq_ghz ge 2.15) and (dead_freq_ghz le 2.75)
  print dead_freq_ghz
  print dead_in_band
else
  echo "error: div_out crossed vdd/2 $&crossings times in the dead-tank window, but its period was not measured"
end
.endc

.end
