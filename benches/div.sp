div bench, taps and divide-by-16 chain from a 2.58 GHz tank

* ---------------------------------------------------------------------------
* div.sp  divider ratio and dead-tank check
* ---------------------------------------------------------------------------

.include spice/div16.spice

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
.param vcm    = 0.45
.param amp    = 0.25
.param fin    = 2.58e9
.param decay  = 0

* The tank is a differential sine behind its own impedance. The dead-tank
* run sets decay, so the tank dies within a few nanoseconds and leaves the
* divider in a real state. Started from the operating point instead, a
* latch ring that free-runs could sit on its balanced point and pass.
Vtank_p tank_p  0  sin({vcm} {amp}  {fin} 0 {decay})
Vtank_n tank_n  0  sin({vcm} {-amp} {fin} 0 {decay})
Rtank_p tank_p  ip 230
Rtank_n tank_n  in 230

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

* test multiplexer and wire
Cpin    div_out  0  50f

.tran 20p 67n

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(tank_p) v(tank_n) v(div_out) v(vdd)

* ratio over 8 output periods, after 10 ns of settling
run
let half = v(vdd)[0] / 2
let above = v(div_out) gt half
let last = length(above) - 1
let before = length(above) - 2
let late = time ge 10n
let rises = mean((above[1,$&last] gt above[0,$&before]) * late[1,$&last]) * last
let out_first = -1
let out_last = -1
let in_first = -1
let in_last = -1
if rises ge 9
  meas tran out_first when v(div_out)=$&half rise=1 td=10n
  meas tran out_last  when v(div_out)=$&half rise=9 td=10n
  let tank = v(tank_p) - v(tank_n)
  meas tran in_first  when tank=0 rise=1 td=10n
  meas tran in_last   when tank=0 rise=129 td=10n
end
if (out_first gt 0) and (out_last gt out_first) and (in_first gt 0) and (in_last gt in_first)
  let ratio = ((out_last - out_first) / 8) / ((in_last - in_first) / 128)
  print ratio
else
  echo "error: div_out rose $&rises times after 10 ns, the ratio needs 9"
end

* dead tank, swing gone by 10 ns, window 12 to 30 ns
alterparam decay = 2e9
reset
tran 20p 30n
let half = v(vdd)[0] / 2
let above = v(div_out) gt half
let last = length(above) - 1
let before = length(above) - 2
let late = time ge 12n
let crossings = mean(abs(above[1,$&last] - above[0,$&before]) * late[1,$&last]) * last
let dead_first = -1
let dead_next = -1
let dead_freq_ghz = 0
let dead_measured = 1
if crossings ge 3
  meas tran dead_first when v(div_out)=$&half cross=1 td=12n
  meas tran dead_next  when v(div_out)=$&half cross=3 td=12n
  let dead_measured = (dead_first gt 0) and (dead_next gt dead_first)
  if dead_measured
    let dead_freq_ghz = 16e-9 / (dead_next - dead_first)
  end
end
if crossings eq 2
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
