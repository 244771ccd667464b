==========================================
POWQO 2.4 GHz quadrature LC VCO, datasheet
==========================================

1. Description
==============

POWQO is a quadrature LC VCO hard macro in IHP SG13G2 for the 2.4 GHz radio
of a wireless sensor-node chip. It delivers four rail-to-rail LO phases to
the mixer's gate load, with the I phases leading Q by 90 degrees. Its main
figure is image rejection from the I/Q gain and phase error, held over
supply (1.14 to 1.26 V) and temperature (-40 to 105 C) without trim. A test
mode brings the I frequency over 16 and the tank amplitude to pins that a
low-frequency tester can read, and a self-test sequencer in the chip's logic
checks every bank code from those pins.

Two complementary LC oscillators, each with an NMOS and a PMOS cross-coupled
sg13_lv pair, are coupled by transistors in parallel with each pair at a
coupling ratio of 0.5. Each coupling gate is driven through a poly resistor
into its own gate capacitance, a lag of about 55 degrees at 2.44 GHz, which
makes the Q-leading mode unstable. Each oscillator draws its current through
its own PMOS tail, mirrored from the 50 uA reference, so the amplitude does
not follow the supply. Each tank tunes with AC-coupled inversion-mode
varactors on vtune and a 3-bit binary cap_cmim bank. The inductors, 3.0 nH
with a Q of 10, sit outside the drawn core.

The figure below shows the blocks and the signals between them.

::

              band[2:0]  vtune
                  |        |
   iref --> bias -+-> qvco_core --ip,in--> lo_buffer x2 --> lo_ip, lo_in
   en   -->  |    |   (I and Q  --qp,qn--> lo_buffer x2 --> lo_qp, lo_qn
   test_en ->|    |    tanks)
             |    |   inductor x2 (outside the drawn core)
             |    +-- ip,in --> tap_buffer x2 --> div16 ------> div_out
             |        qp,qn --> tap_buffer x2 --> dummy divider input
             +------- ip,in --> peak_det ------> det_out, det_ref
                      qp,qn --> peak_det (dummy)

The divider's first stage is a CML divide-by-2, followed by a CML to CMOS
converter and three static divide-by-2 stages. The detector is an
AC-coupled NMOS source-follower peak detector with a replica, whose two
held nodes reach the pins through transmission gates while test_en is high.

2. Pins
=======

The macro has the pins below. Digital inputs are 1.2 V CMOS levels from the
chip's logic, and every level is referred to vss.

.. list-table::
   :header-rows: 1
   :widths: 18 14 8 30 30

   * - Pin
     - Direction
     - Domain
     - Level or range
     - Function
   * - vdd
     - supply
     -
     - 1.14 to 1.26 V
     - every block
   * - vss
     - ground
     -
     - 0 V
     - every block and the substrate
   * - iref
     - current input
     - vdd
     - 50 uA drawn out of the pin, pin near vdd - 0.62 V
     - reference of every bias, a sink to vss in the chip's bias block
   * - en
     - input
     - vdd
     - CMOS
     - oscillator on; low, every block draws leakage only
   * - test_en
     - input
     - vdd
     - CMOS
     - divider and detector outputs on, with en high
   * - band0, band1, band2
     - input
     - vdd
     - CMOS
     - bank code, band0 the LSB; code 0 is the highest band
   * - vtune
     - analog input
     - vdd
     - 0.2 to 0.9 V
     - tuning voltage; the frequency falls as vtune rises
   * - lo_ip, lo_in, lo_qp, lo_qn
     - output
     - vdd
     - rail to rail
     - LO phases, I leading Q by 90 degrees, one mixer gate load each
   * - div_out
     - output
     - vdd
     - CMOS
     - I frequency over 16 with test_en high, static otherwise
   * - det_out, det_ref
     - analog output
     - vdd
     - 0 to vdd
     - tank amplitude as det_out - det_ref with test_en high

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below. The four
corners of section 4 are the extremes of this table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current drawn from iref
     - 50
     - 50
     - 50
     - uA
   * - vtune
     - 0.2
     -
     - 0.9
     - V
   * - vtune source resistance
     -
     - 1
     -
     - kohm
   * - Load on each LO output
     -
     - one mixer_load
     -
     -
   * - Load on div_out
     -
     - 50
     -
     - fF
   * - Load on det_out and det_ref, each
     -
     - 2
     -
     - pF
   * - Edge of en, test_en and band inputs, through 500 ohm
     -
     - 100
     -
     - ps

The figures hold with 50 uA drawn from iref. A reference 10 % low fails the
start-up and LO swing rows at ss_hot and code 7.

The mixer_load is two sg13_lv_nmos gates of W = 8 um and L = 0.13 um with
20 fF of wire.

4. Electrical characteristics
=============================

The corners are tt (typical transistors, 1.20 V, 27 C), ss_cold (slow
transistors, worst-case passives, 1.14 V, -40 C), ss_hot (slow, worst-case
passives, 1.14 V, 105 C) and ff_cold (fast, best-case passives, 1.26 V,
-40 C). The whole macro is simulated in ngspice with the drawn core
extracted with its wiring capacitance, every other block from its
schematic with estimated wire loads. Image rejection is the worst of 16
fixed-seed mismatch samples at each corner, without trim. Stretch rows
gate nothing.

.. generated: results-powqo

Every row of the whole macro is listed below with its figure at each corner and its margin to the limit, negative where the limit is missed, as generated by tools/results_tables.py from the .ci/run of commit aa07368.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Worst at
     - Margin
     - Simulated on
   * - ``lo_swing_tt`` (tt only)
     - \%
     - ≥ 90
     - 105.57
     - \—
     - \—
     - \—
     - tt
     - 15.57
     - extracted core, other blocks from schematic
   * - ``lo_swing``
     - \%
     - ≥ 90
     - 105.57
     - 106.83
     - 100.03
     - 105.00
     - ss_hot
     - 10.03
     - extracted core, other blocks from schematic
   * - ``tune_low``
     - GHz
     - ≤ 2.3
     - 2.163
     - 2.088
     - 2.088
     - 2.247
     - ff_cold
     - 0.053
     - extracted core, other blocks from schematic
   * - ``tune_high``
     - GHz
     - ≥ 2.58
     - 2.7124
     - 2.6593
     - 2.6395
     - 2.7882
     - ss_hot
     - 0.0595
     - extracted core, other blocks from schematic
   * - ``tune_overlap``
     - MHz
     - ≥ 0
     - 31.00
     - 40.05
     - 26.31
     - 31.94
     - ss_hot
     - 26.31
     - extracted core, other blocks from schematic
   * - ``image_rejection`` (worst of 16 samples)
     - dB
     - ≥ 26
     - 38.09
     - 33.05
     - 35.74
     - 38.38
     - ss_cold, sample 13
     - 7.05
     - extracted core, other blocks from schematic
   * - ``startup_time``
     - ns
     - ≤ 100
     - 30.40
     - 33.51
     - 68.95
     - 20.73
     - ss_hot
     - 31.05
     - extracted core, other blocks from schematic
   * - ``quadrature_order``
     - deg
     - 85 to 95
     - 90.09
     - 90.16
     - 90.14
     - 90.18
     - ff_cold
     - 4.82
     - extracted core, other blocks from schematic
   * - ``pushing``
     - MHz/V
     - ≤ 40
     - 10.01
     - 21.67
     - 5.907
     - 17.06
     - ss_cold
     - 18.33
     - extracted core, other blocks from schematic
   * - ``divider_ratio``
     -
     - 15.99 to 16.01
     - 16
     - 15.9999
     - 16.0002
     - 16
     - ss_hot
     - 0.0098
     - schematic blocks alone
   * - ``power`` (tt only)
     - mW
     - ≤ 10.5
     - 9.747
     - \—
     - \—
     - \—
     - tt
     - 0.753
     - extracted core, other blocks from schematic
   * - ``model_frequency``
     - \%
     - ≤ 1.5
     - 0.2166
     - 0.1613
     - 0.0713
     - 0.4084
     - ff_cold
     - 1.0916
     - model against extracted core
   * - ``buffer_startup``
     - ns
     - ≤ 100
     - 25.52
     - 29.52
     - 63.47
     - 17.00
     - ss_hot
     - 36.53
     - extracted core, other blocks from schematic
   * - ``buffer_stability``
     - deg
     - ≥ 45
     - 61.91
     - 57.33
     - 60.22
     - 64.84
     - ss_cold
     - 12.33
     - schematic blocks alone
   * - ``phase_noise`` (stretch)
     - dBc/Hz
     - ≤ -112
     - -115.95
     - -115.7
     - -112.16
     - -118.44
     - ss_hot
     - 0.16
     - Leeson estimate from the model
   * - ``detector_error`` (stretch)
     - \%
     - ≤ 15
     - -12.13
     - -13.96
     - 11.19
     - -13.22
     - ss_cold
     - 1.04
     - extracted core, other blocks from schematic
   * - ``sequencer_failures`` (tt only)
     -
     - ≤ 0
     - 0
     - \—
     - \—
     - \—
     - tt
     - 0
     - RTL in Icarus
   * - ``sequencer_cases`` (tt only)
     -
     - ≥ 3
     - 33
     - \—
     - \—
     - \—
     - tt
     - 30
     - RTL in Icarus
   * - ``sequencer_reset_unknowns`` (tt only)
     -
     - ≤ 0
     - 0
     - \—
     - \—
     - \—
     - tt
     - 0
     - RTL in Icarus
   * - ``sequencer_setup_slack`` (tt only)
     - ns
     - ≥ 0
     - 2.093
     - \—
     - \—
     - \—
     - tt
     - 2.093
     - routed sequencer, stock flow
   * - ``sequencer_hold_slack`` (tt only)
     - ns
     - ≥ 0
     - 0.078
     - \—
     - \—
     - \—
     - tt
     - 0.078
     - routed sequencer, stock flow
   * - ``sequencer_route_violations`` (tt only)
     -
     - ≤ 0
     - 0
     - \—
     - \—
     - \—
     - tt
     - 0
     - routed sequencer, stock flow
   * - ``startup_quadrature``
     - deg
     - 85 to 95
     - 90.08
     - 90.11
     - 90.15
     - 90.14
     - ss_hot
     - 4.85
     - extracted core, other blocks from schematic
   * - ``divider_ratio_top``
     -
     - 15.99 to 16.01
     - 16
     - 16.0001
     - 16.0017
     - 16.0001
     - ss_hot
     - 0.0083
     - extracted core, other blocks from schematic
   * - ``divider_range``
     - GHz
     - ≥ 3
     - 3.2
     - 3
     - 3.2
     - 3.2
     - ss_cold
     - 0
     - schematic blocks alone
   * - ``dead_tank``
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - tt
     - 0
     - schematic blocks alone
   * - ``model_table``
     - \%
     - ≤ 0.05
     - 0.000197
     - 0.000158
     - 0.000228
     - 0.000221
     - ss_hot
     - 0.049772
     - model alone
   * - ``selftest``
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - tt
     - 0
     - extracted core, other blocks from schematic

.. end: results-powqo

The drawn core is also signed off alone, with its two inductors, the bias
block and the stages that load its tanks.

.. generated: results-qvco-core

Every row of the drawn core alone is listed below with its figure at each corner and its margin to the limit, negative where the limit is missed, as generated by tools/results_tables.py from the .ci/run of commit aa07368.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Worst at
     - Margin
     - Simulated on
   * - ``core_quadrature``
     - deg
     - 85 to 95
     - 90.07
     - 90.06
     - 90.06
     - 90.05
     - tt
     - 4.93
     - extracted core alone

.. end: results-qvco-core

The frequency of every bank code over the vtune range is shown below. The
curves are the model at tt with the parameters that the same run's model
bench fitted, and the markers are the extracted core at both ends of the
range at every corner.

.. image:: plots/tuning.png

The image rejection of each mismatch sample at each corner is shown below.
Every corner draws the same seeds.

.. image:: plots/image_rejection.png

The start of the I tank from en at ss_hot and code 7, the slowest start of
any corner and code, is shown below.

.. image:: plots/startup.png

The phase noise below is a Leeson estimate from the model, with the device
noise that .noise gives at the core's bias point, the vtune source and the
varactor gate resistors. It leaves out flicker noise upconversion and takes
the noise of the two tanks as uncorrelated, so it falls at 20 dB a decade.

.. image:: plots/phase_noise.png

5. Supply current
=================

The supply current in each state of the enable pins is given below at the
four corners, with the oscillator at code 0 and vtune 0.2 V, the point of
the power row. The states are test mode (en and test_en high, with the
reference), normal operation (test_en low), off (en low, iref open),
no reference (en and test_en high, iref open) and off with the reference
left on (en low, 50 uA drawn from iref), and each figure's name ends in
its state (test, normal, off, noref, off_iref).

With iref absent and en high no block oscillates, but the LO and tap buffer
chains sit at their trip points and draw current, so the reference must be
applied before en rises. With en low the macro draws leakage alone, except
that a reference left on still flows from vdd into the iref pin.

.. generated: supply

Every figure of the supply bench is listed below at each corner of the study, as generated by tools/results_tables.py from the supply study of commit aa07368 on the whole macro with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``idd_test_ma``
     - mA
     - 8.131
     - 7.080
     - 7.027
     - 9.114
   * - ``p_test_mw``
     - mW
     - 9.758
     - 8.071
     - 8.010
     - 11.48
   * - ``idd_normal_ma``
     - mA
     - 7.488
     - 6.562
     - 6.481
     - 8.384
   * - ``p_normal_mw``
     - mW
     - 8.986
     - 7.481
     - 7.388
     - 10.56
   * - ``idd_off_ua``
     - uA
     - 0.05297
     - 0.0007046
     - 0.2917
     - 0.02068
   * - ``p_off_uw``
     - uW
     - 0.06357
     - 0.0008033
     - 0.3326
     - 0.02606
   * - ``idd_noref_ma``
     - mA
     - 1.677
     - 0.4575
     - 1.012
     - 3.038
   * - ``p_noref_mw``
     - mW
     - 2.013
     - 0.5216
     - 1.153
     - 3.828
   * - ``idd_off_iref_ua``
     - uA
     - 50.05
     - 50.00
     - 50.29
     - 50.02
   * - ``p_off_iref_uw``
     - uW
     - 60.06
     - 57.00
     - 57.34
     - 63.03

.. end: supply

6. Amplitude detector
=====================

det_out - det_ref reads the single-ended peak amplitude of the I tank. Each
tank node drives one follower gate through 0.3 pF, biased at 2/3 vdd
through 20 kohm, so the gate sees 97 % of the tank (RF section with the
extracted core, runs outside CI on commit 2706c5d). The two followers
charge a held node that a 20 uA sink discharges, and a replica follower at
the gate bias, with an 18 uA sink, gives det_ref, so the difference holds
neither the gate bias nor the threshold. The followers conduct only near
each peak, so each is made of six fingers of the replica's size and the
replica runs at 5.4 times their average current density. As the amplitude
grows the followers conduct over a narrower angle at a higher peak current
and fall further short of the peak, so the reading runs from above the tank
at the smallest amplitude of the macro to below it at the largest. The
followers and the replica each sit in an isolated p-well tied to their own
source, to avoid body effect. While en is low both held nodes are pulled to
vss, so a reading always settles from below through the followers. A
falling amplitude is followed only at the sink current, about 8 mV/ns into
the pins' 2 pF.

The table below gives the reading at five tanks in one run: the smallest of
the macro (code 7, vtune 0.9 V) from en, code 3 at vtune 0.55 V with the
reference current raised through 50, 65 and 80 uA, and the largest at
50 uA (code 0, vtune 0.2 V). The two higher reference currents lie outside
the operating conditions of section 3 and serve only to raise the
amplitude. Each tank is read once the pins and the tank amplitude have held
for two 10 ns windows.

.. generated: detector

The detector reading in each window of the detector bench is listed below at every corner against the single-ended peak of the tank, as generated by tools/results_tables.py from the .ci/run of commit aa07368 on the RF section of the macro with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window end (ns)
     - Code
     - vtune (V)
     - iref (uA)
     - Tank peak (V)
     - Reading (V)
     - Error (%)
     - Settling
   * - tt
     - 170
     - 7
     - 0.9
     - 50
     - 0.255
     - 0.231
     - -9.3
     - settled
   * - tt
     - 230
     - 3
     - 0.55
     - 50
     - 0.310
     - 0.274
     - -11.5
     - settled
   * - tt
     - 290
     - 3
     - 0.55
     - 65
     - 0.338
     - 0.298
     - -11.8
     - settled
   * - tt
     - 350
     - 3
     - 0.55
     - 80
     - 0.355
     - 0.312
     - -12.1
     - settled
   * - tt
     - 430
     - 0
     - 0.2
     - 50
     - 0.348
     - 0.308
     - -11.4
     - settled
   * - ss_cold
     - 170
     - 7
     - 0.9
     - 50
     - 0.203
     - 0.186
     - -8.3
     - settled
   * - ss_cold
     - 230
     - 3
     - 0.55
     - 50
     - 0.261
     - 0.231
     - -11.6
     - settled
   * - ss_cold
     - 290
     - 3
     - 0.55
     - 65
     - 0.292
     - 0.255
     - -12.6
     - settled
   * - ss_cold
     - 350
     - 3
     - 0.55
     - 80
     - 0.315
     - 0.271
     - -14.0
     - settled
   * - ss_cold
     - 430
     - 0
     - 0.2
     - 50
     - 0.314
     - 0.271
     - -13.6
     - settled
   * - ss_hot
     - 170
     - 7
     - 0.9
     - 50
     - 0.133
     - 0.148
     - 11.2
     - settled
   * - ss_hot
     - 230
     - 3
     - 0.55
     - 50
     - 0.215
     - 0.203
     - -5.5
     - settled
   * - ss_hot
     - 290
     - 3
     - 0.55
     - 65
     - 0.249
     - 0.230
     - -7.7
     - settled
   * - ss_hot
     - 350
     - 3
     - 0.55
     - 80
     - 0.273
     - 0.247
     - -9.4
     - settled
   * - ss_hot
     - 430
     - 0
     - 0.2
     - 50
     - 0.285
     - 0.257
     - -9.8
     - settled
   * - ff_cold
     - 170
     - 7
     - 0.9
     - 50
     - 0.331
     - 0.290
     - -12.5
     - settled
   * - ff_cold
     - 230
     - 3
     - 0.55
     - 50
     - 0.369
     - 0.322
     - -12.6
     - settled
   * - ff_cold
     - 290
     - 3
     - 0.55
     - 65
     - 0.401
     - 0.349
     - -13.0
     - settled
   * - ff_cold
     - 350
     - 3
     - 0.55
     - 80
     - 0.410
     - 0.356
     - -13.2
     - settled
   * - ff_cold
     - 430
     - 0
     - 0.2
     - 50
     - 0.388
     - 0.344
     - -11.2
     - settled

.. end: detector

7. Self-test
============

The self-test sequencer (logic/powqo_seq.sv) is synthesisable
SystemVerilog placed in the chip's logic beside the macro. It runs on the
32 MHz reference and drives band and test_en. The tester holds en high and
vtune at 0.55 V, writes the range of a good count (count_min, count_max)
and pulses start. For each code from 0 to 7 the sequencer drives band,
waits 32 reference cycles for the tank and divider to settle, and counts
the rising edges of div_out over 512 cycles (16 us). A count is then the
tank frequency in MHz. A code fails its range when the count is zero or
outside count_min to count_max, and its order when its count is not below
that of the code before it. done rises 4360 cycles (136 us) after start,
and the tester reads the verdict from done and fail.

The ports of the sequencer are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released through a synchroniser in
       each clock domain
   * - start
     - input
     - a rising edge starts a self-test while idle
   * - div_clk
     - input
     - div_out of the macro
   * - count_min[11:0], count_max[11:0]
     - input
     - range of a good count, static during a self-test
   * - band[2:0], test_en
     - output
     - drive the macro's band0 to band2 and test_en
   * - busy
     - output
     - high from start to the end of code 7
   * - done
     - output
     - high after a self-test, until the next start
   * - fail
     - output
     - a code failed
   * - fail_code[2:0]
     - output
     - first failing code
   * - fail_range, fail_order
     - output
     - why that code failed
   * - count[11:0]
     - output
     - count of the last window

The model gives 2.10 to 2.66 GHz at vtune 0.55 V over the codes and
corners, so a count range of 2000 to 2750 passes every good part with a
margin of about 4 % at each end. The counter on div_out is never cleared.
Its Gray code is sampled in the reference domain and each window's count is
the difference of two samples, so a static div_out reads zero and fails
its code.

The sequencer's RTL was also run against the whole macro with the
extracted core, through ngspice's d_cosim and Icarus, with a 250 MHz
reference, codes 0 and 7 only and a window of 80 ns. Each count must lie
within one of the tank frequency that the same run measured over the same
window.

.. generated: selftest-counts

The count of each code in the self-test run is listed below at every corner, with the count that its tank frequency predicts and the sequencer's final flags, as generated by tools/results_tables.py from the .ci/run of commit aa07368 on the whole macro with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 tank (GHz)
     - Code 0 count
     - Code 0 expected
     - Code 7 tank (GHz)
     - Code 7 count
     - Code 7 expected
     - Done
     - Fail
   * - tt
     - 2.5808
     - 13
     - 12.90
     - 2.1611
     - 11
     - 10.81
     - 1
     - 0
   * - ss_cold
     - 2.5256
     - 12
     - 12.63
     - 2.0919
     - 10
     - 10.46
     - 1
     - 0
   * - ss_hot
     - 2.5148
     - 12
     - 12.57
     - 2.0870
     - 10
     - 10.44
     - 1
     - 0
   * - ff_cold
     - 2.6518
     - 13
     - 13.26
     - 2.2435
     - 12
     - 11.22
     - 1
     - 0

.. end: selftest-counts

8. Drawn core
=============

The core, qvco_core without its inductors, is drawn by a script from the
kit's own PCells. The I oscillator sits on the left and Q is its mirror
image. In each oscillator the caps are at the top under two TopMetal2
spines, one per tank node, which run from the inductor ports on the top
edge down to the pair rows. The NMOS and PMOS pairs sit in common-centroid
rows. Text layers are hidden in the picture below and each row of devices
is named.

.. image:: plots/qvco_core_layout.png

The core's figures below come from the layout script's printout and the
extraction in the .ci/run of commit 2877a30.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Size
     - 219.2 x 354.7 um
   * - Tank node series resistance, inductor port to farthest cap
     - 0.286 ohm a side
   * - Wiring capacitance of a tank node (ip, in)
     - 165 and 182 fF
   * - Transistors after the fingers are joined
     - 159

The core's ports are listed below. The tank ports are on TopMetal2 at the
top edge and the others on Metal3 along the bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Direction
     - Function
   * - ip, in, qp, qn
     - inout
     - tank nodes, to the inductors and every tank load
   * - vtune
     - input
     - varactor control
   * - band0, band1, band2
     - input
     - bank code
   * - vtail
     - input
     - gate line of the PMOS tails, from bias
   * - vpg
     - input
     - bias of the PMOS pair and coupling gates, from bias
   * - en
     - input
     - enable
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

9. Verification
===============

Every row of section 4 is judged by ``signoff run`` on two configurations,
signoff/powqo.toml for the macro and signoff/qvco_core.toml for the core
alone, and only SIGNOFF PASS is signed off. Each figure names the run that
made it. The phase noise and the frequency table of the self-test come
from the Python model, whose parameters are fitted to block runs on the
extracted core at the same corner. The sequencer's own rows come from its
Icarus testbench around the model and from the kit's stock OpenROAD flow.
The supply current and self-test tables come from the whole macro with
the extracted core, and the detector table from its RF section. In the
.ci/run of commit aa07368 both configurations gave SIGNOFF PASS, with no
open item left in the sign-off's pending list. The supply current comes
from a study outside CI (studies/supply.toml), run on the same commit.
