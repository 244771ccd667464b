POWQO buffer bias loops
* ---------------------------------------------------------------------------
* loops.sp  phase margin of the self-biased buffer bias loops
* ---------------------------------------------------------------------------

.param tank_dc=0.5

* supply and enable
Vdd       vdd      0    {vdd}
Ven       en_drive 0    {vdd}
Ren       en_drive en   500

* I tank node, DC level and impedance
Vtank     tank_src 0    {tank_dc}
Rtank     tank_src tank 230

* LO buffer and its mixer load
Xlo       tank lo_out en vdd 0  lo_buffer
Xmixer    lo_out mixer_sd 0     mixer_load
Vmixer_sd mixer_sd 0    0.6

* tap buffer pair into the divider's clock inputs, tails off as in normal mode
Xtap      tank tap_out en vdd 0 tap_buffer
Xtap2     tank tap_out2 en vdd 0 tap_buffer
Xdiv      tap_out tap_out2 div_p div_n 0 vdd 0 cml_div2
Cw_tap    tap_out  0    5f
Cw_tap2   tap_out2 0    5f

* loop injections
* Each loop is broken in its first feedback resistor, from the node first to
* the node feedback, by Middlebrook's double injection, so the operating
* point is the closed loop's own. A series voltage v in a branch of
* resistance R is the same as a current v/R pushed from one end of R to the
* other, so both injections are shunt current sources on the cell's nodes.
* R is read from the same run at 1 Hz, where every cap is open.
Ilo_v     xlo.first   xlo.feedback   dc 0  ac 0
Ilo_i     0           xlo.first      dc 0  ac 0
Itap_v    xtap.first  xtap.feedback  dc 0  ac 0
Itap_i    0           xtap.first     dc 0  ac 0

.control
op
echo "lo_bias_v = $&v(xlo.bias)"
echo "tap_bias_v = $&v(xtap.bias)"

* Each stage is injected on its own, because the other stage's injection
* would reach it through the shared tank node.

* LO stage, voltage injection and the feedback resistor at 1 Hz
alter @ilo_v[acmag] = 1
ac dec 40 1 100g
let rf = real(v(xlo.feedback) - v(xlo.first))
let rf_lo = rf[0]
set rf_lo = "$&rf_lo"
let tv_lo = -v(xlo.first) / (v(xlo.first) + $rf_lo)
set lo_voltage_plot = $curplot

* LO stage, current injection
alter @ilo_v[acmag] = 0
alter @ilo_i[acmag] = 1
ac dec 40 1 100g
let forward = (v(xlo.first) - v(xlo.feedback)) / $rf_lo
let ti_lo = (1 - forward) / forward
let t_lo = ({$lo_voltage_plot}.tv_lo * ti_lo - 1) / ({$lo_voltage_plot}.tv_lo + ti_lo + 2)
let gain_lo = mag(t_lo)
let phase_lo = 180 / pi * cph(t_lo)
meas ac lo_crossing_hz when gain_lo=1 fall=1
meas ac lo_phase_deg find phase_lo at=lo_crossing_hz
let after = lo_crossing_hz * 1.05
meas ac lo_gain_after max gain_lo from=$&after to=100g
let lo_dc_gain = gain_lo[0]
let lo_margin = 180 + lo_phase_deg
let lo_ok = (lo_crossing_hz gt 0) & (lo_dc_gain gt 1) & (lo_gain_after lt 1)
echo "lo_feedback_ohm = $rf_lo"
echo "lo_loop_dc_gain = $&lo_dc_gain"
echo "lo_phase_margin_deg = $&lo_margin"
set lo_margin = "$&lo_margin"
set lo_ok = "$&lo_ok"

* tap stage, voltage injection and the feedback resistor at 1 Hz
alter @ilo_i[acmag] = 0
alter @itap_v[acmag] = 1
ac dec 40 1 100g
let rf = real(v(xtap.feedback) - v(xtap.first))
let rf_tap = rf[0]
set rf_tap = "$&rf_tap"
let tv_tap = -v(xtap.first) / (v(xtap.first) + $rf_tap)
set tap_voltage_plot = $curplot

* tap stage, current injection
alter @itap_v[acmag] = 0
alter @itap_i[acmag] = 1
ac dec 40 1 100g
let forward = (v(xtap.first) - v(xtap.feedback)) / $rf_tap
let ti_tap = (1 - forward) / forward
let t_tap = ({$tap_voltage_plot}.tv_tap * ti_tap - 1) / ({$tap_voltage_plot}.tv_tap + ti_tap + 2)
let gain_tap = mag(t_tap)
let phase_tap = 180 / pi * cph(t_tap)
meas ac tap_crossing_hz when gain_tap=1 fall=1
meas ac tap_phase_deg find phase_tap at=tap_crossing_hz
let after = tap_crossing_hz * 1.05
meas ac tap_gain_after max gain_tap from=$&after to=100g
let tap_dc_gain = gain_tap[0]
let tap_margin = 180 + tap_phase_deg
let tap_ok = (tap_crossing_hz gt 0) & (tap_dc_gain gt 1) & (tap_gain_after lt 1)
echo "tap_feedback_ohm = $rf_tap"
echo "tap_loop_dc_gain = $&tap_dc_gain"
echo "tap_phase_margin_deg = $&tap_margin"
set tap_margin = "$&tap_margin"
set tap_ok = "$&tap_ok"

* phase margin, printed only once every crossing is found and single
let found = $lo_ok & $tap_ok
if found
  let margin = $lo_margin
  if $tap_margin lt $lo_margin
    let margin = $tap_margin
  end
  echo "phase_margin_deg = $&margin"
else
  echo "phase_margin_deg = failed"
end
.endc

.end
