=======================
POWQO design failures
=======================

Each entry is a failure met while designing, with its cause and the fix that
was made. Figures are from schematic simulations at the typical corner
unless an entry says otherwise.

1. Pair gates held off at start-up
==================================

The first bias block pulled vpg down with a 50 uA sink. At en the node had to
discharge about 4 pF of coupling capacitors from near vdd, so 50 ns after en
the PMOS pairs were still off and the core drew 0.5 mA without oscillating.
The replica now carries 150 uA, and vpg is held at vss while en is low, so the
replica pulls it up hard at en.

2. Band centred 12 % high
=========================

With the planned 0.43 pF fixed capacitor, code 3 at vtune 0.55 V ran at
2.73 GHz. The transistor and bank capacitance was below the tank budget. The
fixed capacitor was raised to 0.73 pF, which puts code 3 at 2.44 GHz and the
band at 2.18 to 2.80 GHz.

3. Buffer feedback resistor loading the tank
============================================

A single feedback resistor across the self-biased first inverter appears at
the gate divided by the stage gain, a few kohm, and added about 11 % to the
tank loss. The resistor was split in two with a small cap_cmim from the middle
to vss, which cuts the input conductance by 25 % (LO buffer) and 40 % (tap).
The bypass is kept small because it adds a pole to the bias loop.

4. Start-up noise slowing every run
===================================

A trrandom source with 5 ps steps across each tank forced the simulator to
steps of about 1.1 ps throughout the run, four times more than the circuit
needs. The noise steps were raised to 50 ps, which still spreads the noise
well beyond 2.8 GHz.

5. Differential measures failing
================================

ngspice 45 does not take a differential v(a,b) in a meas when statement. The
benches form each difference with let and measure the vector instead.

6. CML divider stuck at ss_hot
==============================

The first divide-by-2 sat at its balanced point at ss_hot. Its pairs ran at
70 uA/um (gm/ID about 5) and the tap clocks are close to sine waves, so the
loop gain in a clock phase stayed below one. The pairs were widened to gm/ID
11, the clock switches sized to pass the whole tail, and a 54 fF cap placed
on each tail node.

7. Dead tank counted as a good code
===================================

With a dead tank both taps rest at one level and both CML clocks sit equal.
With a 2:1 hold-to-sense clock pair the latch ring free-ran at an input
equivalent of 2.38 GHz at tt, inside any count window. At 4:1 it runs at
1.0 GHz at tt and 1.5 GHz at ff_cold and stays static at the ss corners.

8. Converter slow at ss_cold
============================

The cml2cmos output stayed above its inverter's trip near 3 GHz at ss_cold.
The first inverter was skewed (0.3 um NMOS, 1.2 um PMOS). The chain now
divides at 2.75 GHz at every corner but still fails at 3.0 GHz at ss_cold.

9. Peak detector reading zero
=============================

The first detector had DC-coupled NMOS followers. The tank common mode sits
near 0.45 V, one NMOS Vgs, so the followers and their replica were cut off
and the reading was 1 to 4 mV for a 0.26 to 0.32 V peak. The follower gates
are now AC-coupled and biased at 2/3 vdd. The followers conduct only near
each peak, at about eight times their average current, so they are eight
times wider than the replica to match its Vgs.

10. Wrong-mode start not forced
===============================

The mode bench first injected 1 mA in quadrature, Q leading. The I-leading
mode grew through the injection, and I already led by 84 to 86 deg at 12 ns,
so the run tested nothing. The injection is now 4 mA, twice the tail
current, and the bench gives no figure unless Q leads at 12 ns.

11. Benches reading during start-up at ss_hot
=============================================

At ss_hot the oscillator needs 42 ns (code 0) to 112 ns (code 7) to reach
90 % amplitude. The first tune and push holds (60 ns and 30 ns) and the irr
window (45 to 60 ns after a noise start) fell inside the start-up, so those
points gave no frequency or a 7-period record. The first hold of tune and
push is now 100 ns longer, and irr starts each sample by injection.

12. Slow start at ss_hot, code 7
================================

At ss_hot, code 7 and vtune 0.9 V the first cut took 112 ns to reach 90 %
amplitude. Most of it was a hold, not a slow envelope. At en the PMOS pair
and coupling gate nodes were first pulled up to vpg through their bias
resistors and then kicked 0.35 to 0.45 V above it by the tanks' common-mode
step, which left the tail in its linear region for 20 to 40 ns while the
gates relaxed through 16 kohm. The fix is entry 14. The start now takes
55.9 ns at ss_hot and at most 32.5 ns elsewhere (top in the .ci/run of
commit 75df53e). The
small-signal start-up gain at ss_hot and code 7 is 1.15 (start-up gain
study), below the plan's 2, and stays open in the review table.


13. Divider stops at the top of code 0, ss_cold
===============================================

In the top bench at ss_cold, code 0 and vtune 0.2 V (2.69 GHz), div_out
stopped about 37 ns after en. The tap output inverter (0.6/1.2 um) drove
about 35 fF of CML clock gates and left the clocks a 0.6 V sine (0.29 to
0.92 V), which starved the sense side of the 4:1 clock pairs, so the CML
output swung about 0.23 V, below the 0.3 V that the converter needs. The
tap's second and output stages are now 0.6/1.2 and 1.5/3 um, and the clocks
swing rail to rail. The div bench now drives its taps from the inductor
model fed by a current, at the amplitude and common mode of the whole macro
at each corner, with a 10 ps step. With the old cells it divides 2.58 GHz
but fails 3.0 and 3.2 GHz at ss_cold. It did not fail at 2.69 GHz in steady
state, although it reproduces the taps' swing, because the whole circuit
failed while its bias was still settling, so the margin was thin rather
than negative. With the new taps the chain divides 3.2 GHz at tt, ss_hot and
ff_cold and 3.0 GHz at ss_cold, where the cml2cmos converter sets the limit.
Doubling the converter's current made it worse, because it loads the CML
output.


14. PMOS gate nodes kicked above vpg
====================================

The cause of entry 12. The bias block now holds the vpg replica and its sink
off for a start window of 11 to 15 ns after en, made from en by a 30 kohm
rppd, a 0.5 pF cap_cmim and three inverters and discharged as soon as en
falls. The gate nodes ride up with the common mode on their coupling
capacitors and are then trimmed to vpg. The gate resistors are 4 kohm, the
replica runs at 300 uA with its head resistor bypassed by 2 pF, and a
0.35 pF capacitor from the window signal takes the gates' landing error off
vpg as the window closes. At tt, 20 ns after en, vpg reads 0.228 V against
0.247 V at the bias point, and the tail keeps 0.34 V (first cut: vpg 0.499 V,
tail node 1.11 V). At ss_cold the gates are still 57 mV off at 20 ns and
settle by about 30 ns.

15. Bias currents at 60 % of design
===================================

The en switch of the NMOS reference and the detector mirror sat in the
sources of the iref mirrors with 0.1 V across it, which came straight off
their Vsg. At ss_hot the reference ran at 25 uA instead of 40, the tail at
1.25 mA instead of 1.79 and the vpg sink at 93 uA instead of 150. The switch
is now 40 um wide (5 mV). The tail reference was then trimmed from 224 to
196 uA to hold the power increase under 1 mW.

16. Current drawn while off
===========================

With en low the vpg replica drove current into vpg's hold switch, so the
macro drew 255 uA at tt against the 50 uA reference alone. A head switch on
the replica, driven by the start window, removes it.

17. Varactor gates kicked by the common mode
============================================

The varactor gate nodes rose to 0.24 V at en through their coupling
capacitors and relaxed through 8 kohm with a 16 to 40 ns time constant, so
the frequency drifted after each start. The resistors are now 1 kohm, a
3 ns time constant, still below the 10 kohm noise bound.

18. Tune point unsettled after the bank carry
=============================================

At ss_hot the two frequency windows after the carry between codes 3 and 4
differed by 0.0515 % after a 28 ns hold, so the point was refused. The holds
after that carry are 12 ns longer.

19. irr sample stopped at its operating point
=============================================

At ss_cold, mismatch sample 6 stopped at its transient operating point
(timestep too small). The operating point with en low is ill-conditioned
and gmin and source stepping failed for that draw at -40 C. A single
1 Gohm resistor on any node made it converge, so the fault is numerical,
not a circuit fault. irr now starts from the operating point with en high,
which every sample reaches, and a 1 mA quadrature injection for 2 ns picks
the mode. Sample 6 gives 40.8 dB.

20. irr sample misread as unlocked
==================================

ss_hot sample 9 read I at 2.124 GHz and Q at 2.340 GHz. The tanks were
locked at 2.33 GHz. The 8 ns injection had died while the bias was still in
its start-up hold, the 35 to 50 ns window fell in the regrowth, and the LO
outputs were partial pulses from which the post script dropped I cycles.
Beside the start of entry 19, irr_post.py now fails a sample unless every
whole cycle of every LO output crosses 0.95 vdd and 0.05 vdd, each tank's
amplitude stays within 2 % of its mean over the window, and the two halves
of the window agree in frequency within 500 ppm.

21. LO buffer skew twice its share
==================================

A mismatch split, one stage at a time, showed the self-biased first stage
contributing 0.57 to 0.68 deg of phase sigma, through threshold mismatch
rather than per-instance length error, because its gate swing is small and
its phase follows its own gm and gds. Sixteen units of the same size did not
help, a longer stage did. The first stage is now 8 units of 0.96/1.92 um at
L = 0.2 um, followed by two inverting stages of 8 units. The sigma of one
buffer is 0.50 to 0.58 deg at tt.

22. LO output short of the rail at ss_hot
=========================================

In a second draw of 16 samples at ss_hot (seed 7), sample 7's lo_qn peaked
at 1.08 to 1.10 V, 95 % of the supply, with a 42 % duty cycle. The second
stage was too slow into the output stage. It was widened from 3.2/7.6 um to
4.8/11.2 um, and the draw passes in full.

23. Pushing above the limit at tt
=================================

On the first form of the start-up fix (entry 14 before entries 15 and 27),
the static push bench read 44.7 MHz/V at tt (code 3, vtune 0.44 V), 33.1 at
ss_cold and 37.6 at ss_hot. The first push bench had read 8 to 28 ns after
each step and reported about half of the static figure. The split by block
supply (design review, section 3) puts most of it in the bias and core
together, of opposite sign at the two codes that reach 2.44 GHz, and -9 to
-22 MHz/V in the buffer and tap inputs. At ss_cold the swing is limited by
voltage (the PMOS drain crest comes within 85 mV of the tail node and the
NMOS trough falls to 0.29 V), so the amplitude follows the supply and the
varactors turn it into frequency. With the bias currents restored
(entry 15) and the detector bias of entry 27, the same bench reads 28.8,
36.8, 21.3 and 27.7 MHz/V at tt, ss_cold, ss_hot and ff_cold (.ci/run of
commit 75df53e), within the
limit but above the 25 MHz/V target at tt and ss_cold. Which of the two
changes moved it was not separated, and no change aimed at pushing alone
has been made.

24. Crossing times rounded in the split
=======================================

ngspice prints a meas when result with seven digits, 0.1 ps near 0.6 us and
1 ps beyond 1 us, which quantised a 4.5 ns span into 54 and 540 kHz steps
and the split into steps of up to 9 MHz/V. The benches now measure spans
with trig and targ, about 0.3 kHz resolution.

25. Redirection inside let
==========================

A clamp written with < and > inside let redirected the output of the
control script to a file named after its operand. The decks use lt, gt, le
and ge.

26. vtune search short of 2.44 GHz at ff_cold
=============================================

Near vtune 0.9 V Kvco falls to about -20 MHz/V, and the secant search with
0.05 V steps ran out of steps at code 4. The search now steps at least
0.1 V until it brackets 2.44 GHz and then interpolates inside the bracket,
with eight steps at most.

27. Push bench waiting on the detector
======================================

The slowest bias node of the RF section was the detector's follower gate
bias, 100 kohm into 150 fF behind a 59 and 118 kohm divider, about 35 ns at
ss_cold, so a static reading needed 180 ns and the push bench cost 29 CPU
minutes at tt. The gate resistors are now 20 kohm (1 % of the tank loss)
and the divider 15 and 30 kohm, and the bench reads 40 ns after each change
unless any of twelve bias nodes still moves.

28. Forced phase misread at ss_cold
===================================

After the LO buffer change of entry 21 the mode bench gave no figure at
ss_cold. At 12 ns, while the injection still forces the Q-leading mode, the
code 7 run read a phase of 312.5 deg, because a Q buffer that is still
starting missed a crossing, and the check that the run was really forced
failed. The forced phase is now read at the tank nodes, and the figure
after the start and after the bank step still at the buffer outputs. The
forced phase reads -89.9 deg at ss_cold and ss_hot.

29. Divider stops at ss_hot with fast passives
==============================================

At the crossed corner ss_hot_bcs (ss transistors, bcs resistors and
capacitors, 1.14 V, 105 C) the divider stopped in the whole circuit at code
0, 2.88 GHz. The CML stage's differential swing was 0.18 V peak to peak,
the converter's o1 node swung 0.44 to 0.79 V, and its output gave 0.87 V
pulses of 30 % duty, which the first CMOS stage stopped following 38 ns
after en.

The div bench divided 3.0 GHz there for two reasons of its own. It picked
the tank by temperature and supply alone, so this corner got ss_hot's
0.520 V amplitude where top measured 0.631 V. And it held the tank's
common mode at a clean 0.48 V, while in the macro the pair's current pulses
move it by 45 mV peak to peak at twice the frequency. That ripple brought
the taps' duty cycles from 54 to 51 % and shortened the overlap of the CML
clocks, and the CML's differential swing fell from 0.23 to 0.16 V peak to
peak (bench at 2.88 GHz with 0.631 V, without and with the ripple). The
ncml bias (0.458 V, settled 10 ns after en in top) and the supply were the
same in both. The bench now takes every corner's tank, common-mode ripple
included, from a top run at code 0 (crossed corners through their params
in studies/crossed.toml), and reads the ratio from 25 ns, since the taps'
bias and the chain's delay settle for about 25 ns after its drive starts
at full swing. With the old CML stage it gave f_max 2.58 GHz at ss_hot_bcs,
as 3.0 GHz did not divide. The locked corners' amplitudes it used were 5 to
10 % low as well (ss_hot 0.520 V against 0.576 V in top).

The cause in the circuit: at ss and 105 C each CML tail averaged about 150
of its 280 uA, because the clock crossings, through the narrow sense side of
the 4:1 clock pair, pulled the tail node down to 0.09 V, and with the loads
at bcs (1.34 kohm at 105 C) the swing was too small for the converter.
Wider tails with the same current did not help, and wider clock pairs
loaded the taps and were worse. The loads are now four units of
l = 1.38 um (1.70 kohm, 1.56 kohm at bcs and 105 C) and the tail
capacitors 0.22 pF instead of 54 fF, which hold the tail node through the
crossings. More current was not used, since it costs power and speeds up
the dead-tank ring, and the 4:1 clock pairs were kept. A tail that tracks
the load resistor would hold the swing against their 10 % only, not against
the starved tail.

After the change top divides at ss_hot_bcs, with div_ratio_worst 15.9998
and 8.11 mW (signoff sim studies/crossed.toml div top --corner ss_hot_bcs
--samples 0), and at tt and ss_cold with 15.9994 and 15.9999, 9.75 and
8.05 mW, and t90 29.3 and 32.5 ns. div gives f_max 3.2,
3.0, 3.0 and 3.2 GHz at tt, ss_cold, ss_hot and ff_cold, 3.2 at ss_cold_hv,
ff_hot_lv and ff_cold_wcs and 3.0 at ss_hot_bcs, ratio 16.0000 within
0.0002, and dead_in_band 0 everywhere. The dead tank's ring now reads at
most 1.29 GHz in a count window (ff_hot_lv), against 1.66 GHz with the old
loads in the old bench, and at ss_hot_bcs it runs at 0.98 GHz where it was
static. Not done: a converter whose o1 level is tied to its inverter's
trip, so that its duty no longer rests on the CML swing; at ss_hot and
3.2 GHz its output still falls to 27 % pulses.

30. Push bench over its CPU budget
==================================

The push bench simulated 520 ns at tt and 620 ns at ff_cold, about twice
its budget, and most of it went to the vtune search. The search started a
lower code at its bottom end, where Kvco is a tenth of its value near
0.2 V, and took five to eight readings of 25 ns. A code is now searched
from its top end, whose frequency phase 1 has read or is interpolated from
the codes read, with a first step at -300 MHz/V and then secant steps held
inside the bracket by false position with the Illinois halving. Phase 1
places its readings by the 65 MHz code spacing, and a lower code is read
first at its bottom end only when that end is guessed to lie above
2.44 GHz. A search reading waits 8 ns, counts 10 periods, keeps the 1 MHz
drift check and is carried forward by 1.5 times its drift. The base is
read in place after the search and must drift less than 10 kHz, while the
stepped reading still waits 40 ns and keeps the 50 kHz limit.

The first form of the change accepted the base at the stepped reading's
50 kHz limit. At ff_cold that let a base 14 to 24 ns after a vtune step
drift by 41 kHz, worth about 1 MHz/V of the figure, so the base now has
its own limit.

The figure also depends on where the search lands. At ff_cold, code 4
meets 2.44 GHz on the knee of its tuning curve, where its pushing rises by
about 1 MHz/V for each MHz of base frequency. The earlier bench, with a
3 MHz aim, landed 1.5 MHz low and read 27.7 MHz/V, and a copy of the
present deck held at the same vtune (0.4906 V) read 27.6 MHz/V. The aim is
now 1 MHz. Code 2 at ss_cold shows the same trend. The table gives the runs of
the present deck outside CI (``signoff sim signoff/powqo.toml push`` at each
corner, commit 742def9) beside those of the .ci/run of commit 75df53e, all
from the schematic. The .ci/run of commit d4bf1ca read the same figures
within 0.05 MHz/V. Commit cd43a8e estimates the top end of a code not read
from the highest code that reaches, at the mean spacing, instead of
interpolating between the codes read. The estimate only orders readings,
and its .ci/run read every figure as before except ff_cold code 4, whose
search landed 0.2 MHz/V lower (29.5) within the same 1 MHz aim.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Corner
     - Simulated ns
     - Readings
     - Pushing per code (MHz/V), earlier bench in brackets
   * - tt
     - 255 (520)
     - 11 (15)
     - code 4 -18.7 (-18.9), code 3 28.9 (28.8)
   * - ss_cold
     - 302 (470)
     - 15 (13)
     - code 3 -36.7 (-36.8), code 2 5.7 (5.0)
   * - ss_hot
     - 195 (270)
     - 9 (7)
     - code 2 21.1 (21.3)
   * - ff_cold
     - 319 (620)
     - 16 (19)
     - code 5 0.8 (1.5), code 4 29.7 (27.7)

Run by itself on one thread, the bench took 368 CPU seconds at tt and 563
at ff_cold, against 853 and 1045 for the earlier bench on the same machine.

31. top and tune over their CPU budget
======================================

top spent about 60 % more time points than its simulated time needed,
because every 50 ps step of its trrandom start-up noise is a breakpoint
and each breakpoint cost about three extra points (30 ns of the macro took
4805 points with the noise and 3014 without, at tt). The noise is now set
to zero 30 ns after en, which moved t90 by 0.5 ns at ss_hot and by less than
0.1 ns at tt. tune held each code for 28 ns to read two 10 ns windows. It
now holds 16 ns and compares the two 5 ns halves of the last 10 ns, which
read every point within 0.02 % of the 28 ns holds at the four corners,
with the largest drift between halves 0.026 % (ss_cold) against the
0.05 % check. In the .ci/run of commit d4bf1ca top took 8.2 minutes at tt
and tune 8.8, against 11.9 and 16.8 in the .ci/run of commit 75df53e, and
5.0 and 5.5 in the .ci/run of commit cd43a8e, while the machine ran faster.

32. First drawing of the core: DRC and LVS errors
=================================================

The first GDS from ``layout/qvco_core.py`` failed DRC on five rules and
LVS on the bank nodes. Each cause was in the script.

.. list-table::
   :header-rows: 1

   * - Finding
     - Cause
     - Fix
   * - Cnt.g, 140 gate contacts partly off poly
     - The gate bar ended at the last finger's edge, so the contact above
       that finger stood 15 nm beyond it.
     - The bar runs 0.15 um past the last finger's centre.
   * - V2.a and V2.b, overlapping Via2 cuts
     - Rows were centred without snapping, so device origins fell off the
       5 nm grid, and the tie strips' stubs sat on the first device's
       source stub.
     - Origins snapped to the grid, tie strips 1.5 um longer than the row
       with their stubs beyond it.
   * - M4.c1, Via3 without Metal4 end cap
     - A bus ended 0.5 um past the centre of its last track, inside a
       2 um wide track's cuts.
     - A bus runs 0.1 um past the edge of its last track.
   * - Pin.f_M3, pin larger than its strap
     - The port rectangles were 1 um wide on 0.6 um straps.
     - Port rectangles lie inside their straps.
   * - LVS, bank nodes sp2 and sn2 without their caps
     - The sp2 bus lay exactly on the edge of its plates, so no Via4 was
       drawn to it.
     - The bus moved 4 um under the plates.

33. Drawn core: wiring capacitance ten times the estimate
=========================================================

The schematic carried 20 fF of wiring on each tank node. Magic's
extraction of the first drawing, which was not committed, gave 191 fF on ip
and 212 fF on in, most of it the TopMetal2
spines running the full height of the core and the 2.5 um tank tracks of
the pair rows, and the varactor gate node carried 136 fF, mostly to the
vtune well under its tracks. At tt the band fell from 2.170 to 2.766 GHz
(schematic, .ci/run of commit cd43a8e) to 2.108 to 2.595 GHz (extracted,
signoff sim of the tune bench), and since the parasitics on the gate and
bank nodes compress the tuning range, trimming the fixed cap alone
could not give both edges 2 % margin. The spines now narrow to 3 um below
the caps, where they carry only the pairs' current, the tank tracks are
1.2 um and the varactor gate tracks 0.8 um (164 and 182 fF on the tank
nodes and 120 fF on the gate node, extraction of commit 2602403), and the
fixed cap went from 22 to 20 um a side (0.73 to 0.61 pF). With the wires
from the core's edge to the inductor added to its model (50 um of
TopMetal2 a side, 26 pH and 0.075 ohm each), the extracted core tunes
2.162 to 2.710 GHz at tt, and the worst edges are 2.246 GHz at ff_cold
(2.4 % margin) and 2.638 GHz at ss_hot (2.2 % margin), in the .ci/run of
commit 2602403.

34. Drawn core: one transistor per finger
=========================================

Magic extracts every finger of a multi-finger transistor as its own
instance, which gave the drawn core 1186 transistors against 170 in its
schematic, 640 of them varactor fingers, and would have made every bench
several times slower. A first fix joined every group of fingers on the same
four nets into one instance. Image rejection on the extracted core then
fell to 29.4 dB at ss_cold, with the phase-error sigma about 1.5 times the
schematic's at every corner (1.77 against 1.19 deg at ss_cold, signoff run
of the whole configuration outside CI), because the kit's models give each
instance a length error of fixed sigma that does not shrink with its area,
and one instance per pair half no longer averaged it over four units.
``tools/merge_fingers.py`` now splits each group into as many instances as
the schematic has on those nets (159 transistors), and keeps every
capacitor. In the .ci/run of commit 2602403 the extracted sigma is back to
0.56 to 1.04 deg over the four corners (0.60 to 1.19 on the schematic, .ci/run
of commit cd43a8e) and the worst sample at ss_cold reads 33.0 dB. Both
configurations simulate that netlist through their ``extracted`` key, which
signoff matches against the schematic and Magic's capacitance.

35. Core bench ending at the noise cut
======================================

The first core bench set its start-up noise to zero at 31 ns and resumed
without deleting the stop condition. The condition still held at the next
time point, so the run stopped again and ended at 31 ns, before the tanks
had settled. The condition is now deleted before every resume, as in top.

36. Quadrature reading rounded by meas
======================================

meas keeps seven significant digits of its result, so a crossing time near
100 ns is kept to 0.1 ps, which is 0.08 deg at 2.17 GHz. At tt and code 7
top read 89.94 deg at 100 ns (schematic, .ci/run of commit cd43a8e), where
full-precision crossings of the same
waveform give 89.97 deg, and single cycles at the LO outputs spread from
89.97 to 90.07 deg at 10 ps steps. The core bench measures each Q crossing
as a delay from its I crossing (trig and targ) and averages 16 tank cycles.
Averaged over 90 to 110 ns after en at code 7, I is ahead of Q by 90.011 deg
at the tanks of its circuit and by 90.013 deg in the whole macro (schematic,
signoff sim of top and core). top and mode still read the phase from
absolute crossing times, so their figures carry up to 0.08 deg of this
rounding.

37. Benches lost the core's inner nodes on its extraction
=========================================================

The first run of every bench on the extracted core gave no figure for the
rows of top and push at any corner, because they probe the tail node as
``xdut.xrf.xcore.xi.t`` and Magic's flat netlist names it ``xi_t``.
``tools/merge_fingers.py`` now gives each inner net its schematic path back
(``xi.t``), which ngspice accepts as a node name, so the same probe reads
the schematic and the extraction.

38. Core bench start too slow at ss_hot
=======================================

To save time, the core bench once set its start-up noise to zero 10 ns
after en instead of 30 ns. On the extracted core at ss_hot and code 7 the
tanks had then not settled 100 ns after en, the end of the run, and the
row got no figure there (signoff run of the configuration outside CI). The
noise again stops 30 ns after en and the run may go on to 120 ns after en.
At ss_hot and code 7 it now settles 95 ns after en (.ci/run of commit
2602403).

39. Model bank taken bit by bit
===============================

The first model added the three bank bits, each measured alone against
code 0. At tt the admittance runs on the extracted core gave 77.4, 151.0
and 313.8 fF for the bits but 532.3 fF for code 7, 10 fF below their sum,
so the model ran 0.3 % low at code 7 against the transistors while code 0
agreed within 0.17 %. The bank capacitance of every code is now taken from
its own admittance run, and the errors at the 16 points of the tune ladder
lie between -0.15 and -0.23 % (model bench block runs and the tune bench
at tt, extracted core, before the model bench was first run in CI).

40. Model amplitude from the commutating limit
==============================================

The first model took the tank amplitude as (4/pi) I_tail over the running
transconductance, as for a stage that commutates its whole tail current.
With start-up gains of only 1.4 to 1.7 the pairs never commutate fully, so
this put the amplitude 25 to 45 % high. At vtune 0.2 V, where the varactor's
large-signal capacitance rises fastest with swing, the model then ran 0.5 to
0.8 % low against 0.2 to 0.5 % at 0.9 V (block runs of the model bench and
the tune bench at tt on the extracted core, outside CI). The running
transconductance now falls as g/sqrt(1 + (pi g A/(4 I))^2), which meets both
the small-signal and the commutating limits, and the vtune dependence of the
error is gone.

41. Model comparison points read before vtune settled
=====================================================

The first transistor run of the model bench stepped vtune between every
point with 12 ns holds. vtune comes through 1 kohm into the varactors' wells
and settles with a time constant of about 3 ns and a slow tail, so five of
the nine points at tt still moved 0.08 to 1.1 % between their two 5 ns
windows (the points deck run alone at tt and ss_hot, outside CI). The points
now follow codes 0, 3, 7 at 0.2 V, 7, 3, 0 at 0.55 V and 0, 3, 7 at 0.9 V,
so vtune moves twice and gets 22 ns each time. At ss_hot code 7, where the
start-up gain is lowest, the tail node still moved 4 mV over 5 ns after 20
ns, so bit 2 rising now gets 30 ns, and the code steps from 0 to 3 get 20
ns. The run is 240 ns, and every point settles at the four corners in the
.ci/run of commit 59a88aa.

42. Sequencer testbench reset without an edge
=============================================

The first run of the sequencer in Icarus declared rst_n with an initial
value of 0. The asynchronous reset of every flip-flop waits for a falling
edge, which a declaration never makes, so band stayed unknown, the divider
model of the testbench took a zero half period from it and Icarus looped at
time zero for six minutes. The testbench now holds rst_n high in its
declaration and drives it low at time zero, every divider half period is
taken only from a known band, and the reset test counts unknown output bits
(seq_tb, failures 0 and unknown_outputs 0 at commit 5b203e6).

43. Co-simulated sequencer lost after a stopped run
===================================================

The first selftest deck started the macro with trrandom noise that a stop at
30 ns switched off, as the top bench does. After the resume, d_cosim passed
no further event from Icarus, so the sequencer never stepped its code. A
.noise or an operating point before the transient in the same ngspice run
also lost Icarus (ngspice 45, found while the bench was written, outside
CI). The bench now sizes the noise in a separate ngspice run with .noise
alone, and starts the macro from seeded Gaussian samples every 50 ps over
the first 30 ns, written as PWL sources, so the transient runs through
without a stop. Leaving trrandom on for the whole run instead cost 772 CPU
seconds at tt against 465 s.

44. Detector reading low and never settled
==========================================

The detector read 57 to 75 % low on the extracted core, although it read
within 7 % when driven alone. With en low its gate bias sat at vdd, so both
held nodes and the 2 pF pins started near 0.85 V, and after en they could
fall only at the 10 uA sink current, about 4 mV/ns. det_out and det_ref
slewed down together for more than 100 ns, and the det bench took their
steady difference for a settled reading. The bias divider is now switched
at its top, so vbias and both held nodes sit at vss while en is low and
settle from below through the followers. The followers' wells were on
vss, and their source, one amplitude above the replica's, raised their
threshold by body effect and cost 7 % of the reading at tt. The followers
and the replica now sit in isolated p-wells tied to their sources. The
sinks now carry 20 uA, so the pins settle within the bench's windows, and
the followers are 6 times the replica's width, set by runs at the corners:
8 times read 2 to 4 % high at tt and 4 to 16 % high at ss_hot, and 3 times
read 20 % low at tt. The bench now gives a figure only when det_out,
det_ref and the tank amplitude each hold over two 10 ns windows, and reads
-3.6 % at tt, -3.5 % at ss_cold, +11.9 % at ss_hot and -7.7 % at ff_cold
(.ci/run of commit 2877a30).

45. Self-test counts one short when it shares top's start
=========================================================

To save a start of the whole macro, top's run at code 0 and vtune 0.2 V
was extended into the self-test, with the sequencer through d_cosim taking
over band and test_en and the same measurements read up to 112 ns. Top's
figures came out as before, but in three of the four windows at tt and
ss_cold the sequencer's count was one below the div_out edges that the run
shows inside the window (12 against 13 at ss_cold and code 0, 10 against 11
at tt and code 7), so the selftest row failed. The clock edges, the band
step and the count register's updates fell exactly where they fall in the
selftest bench's own run, which counts every edge, so a div_out edge was
lost inside Icarus. Moving every read of the circuit after the transient
did not change the counts, and the cause was not found. top stays a plain
deck that carries no co-simulation, since five locked rows and two of the
project's read it, and the self-test keeps its own start from the operating
point (trial runs outside CI on the circuits of commit 53c6284).

Trial runs in folders whose path held a capital letter lost Icarus
altogether ("mismatched XSPICE/co-simulator input counts: 4/0"), because
ngspice takes the .model line in lower case, path included, and Icarus then
found no file to load. A clone in such a folder would have failed the
selftest row in the same way. selftest.py now names the image relative to
the run folder, where ngspice runs, and a run in a folder named in capitals
loaded Icarus.

46. Detector reading high at the smallest tank
==============================================

At ss_hot, code 7 and vtune 0.9 V, the smallest tank of the macro (0.133 V
peak), the detector read 0.187 V, 41 % high, on the RF section with the
extracted core. The det bench held code 3 and raised the amplitude from
50 uA of reference upwards, so its smallest tank was 0.215 V and it read
+11.9 % at worst. The det bench now reads the smallest tank first, from en,
and then the largest (code 0, vtune 0.2 V) as well, and on the old detector
it read +40.9 % there.

The replica was one 1 um device a side against followers of one 6 um finger
each. The narrow replica's threshold, raised by the narrow-width effect,
added about 30 mV to the reading, which the sixfold width ratio had balanced
against the followers' deficit at code 3, but which dominated a smaller
tank. Driven alone by a sine at ss_hot, the followers made of six 1 um
fingers took the error at 0.133 V from +41 % to +17 %. What remains is the
followers' deficit, which grows with the amplitude because the followers
conduct over a narrower angle at a higher peak current, so the error runs
from high at the smallest tank to low at the largest. The coupling caps
were doubled to 0.3 pF, so the gates see 97 % of the tank instead of 94 %,
and the replica's sink was set to 18 uA, 5.4 times the followers' average
current density, which brings the two ends to about +11 % and -14 %.

Lower sinks (10 and 5 uA) and followers twice as wide, each with the ratio
set again, gave a worst of 12.0 to 15.9 % against 12.8 % over each corner's
range of tanks, driven alone by sines, and the lower sinks settle the pins
more slowly, so the followers keep their 20 uA sink and their 6 um. The
doubled coupling caps slowed the gate bias, whose charge after each step of
the tank's common mode returns through the gate resistors and the bias
divider, and the pins moved about 1.7 times as far over the bench's
windows, 2.8 mV over the last 10 ns of the final tank at ss_hot against the
bench's 2 mV. A bias divider of half the resistance (54 uA) took that only
to 2.3 mV, for 0.06 mW more at tt, so the divider keeps its 27 uA and the
bench gives the final tank 80 ns in place of 60. Runs outside CI on the
circuits of commits 47dd5e0 to aa07368: the RF section with the extracted
core, and the detector alone from its schematic, driven by sines.
