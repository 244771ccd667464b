====================
POWQO plan review
====================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and who read only the requirements and the plan. They worked concrete
cases by hand from the kit's data, with no circuit simulation, and reported
the faults below. A second reading of the plan and the requirements gave the
cases C1 to C4. The first cut was then reviewed from its netlists, its
waveforms and runs outside CI, which gave R13 to R25, and the drawn core
from its netlists, layout and runs outside CI, which gave R26 and R27. The
plan beyond the specification was read once more, which gave R28 to R34,
and R34 is covered here. Runs of the whole macro and of its RF section
outside CI gave R35 and R36. The plan was corrected for each finding, and
no limit of the specification was eased. A finding marked open has no
passing run yet.

2. Findings
===========

The table gives each failing case with its severity, the fix and the run that
covers it. Benches are the decks in ``benches/`` run by ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactor's capacitance rises with vtune, so Kvco is negative and
       the top of code 0 lies at vtune 0.2 V, not 0.9 V. With the table the
       wrong way round, tune_high reads low and power is taken below the top
       frequency.
     - major
     - Code 0 at 0.2 V is the top and code 7 at 0.9 V the bottom. Power and
       LO swing are taken at code 0 and 0.2 V, start-up at code 7 and 0.9 V.
     - tune at both vtune ends of every code, top at codes 0 and 7
   * - R2
     - At ss_cold and 1.14 V a DC-coupled complementary stack needs about
       1.13 V of gate-source drop, which leaves the tail in its linear region.
       Start-up gain falls to about 1 and pushing grows.
     - critical
     - PMOS pair and coupling gates are AC-coupled through cap_cmim and
       biased from vpg, a replica that keeps 0.23 to 0.30 V across the tail over
       the four corners (top). The NMOS pair stays DC-coupled.
     - top prints the tail source-drain voltage, startup_time and pushing at
       every corner
   * - R3
     - DC-coupled buffers and taps switch near the top of the swing once the
       tank common mode falls. LO swing and the divider clock fail at ss_hot,
       and threshold mismatch turns into gain error.
     - critical
     - LO buffer and tap inputs are AC-coupled into a self-biased first
       inverter.
     - rows buffer_startup (top) and buffer_stability (loops), duty cycles
       printed by top
   * - R4
     - A parallel-coupled QVCO runs about m/(2Q) off its LC resonance, which
       a bare 1/(2 pi sqrt(LC)) misses by 1.5 to 2 %.
     - major
     - The model takes the coupled-tank equations. The tank span is widened
       to about 2.15 to 2.75 GHz at typical.
     - tune rows at every corner, and model_frequency (model) at four
       corners, worst 0.41 % at ff_cold, .ci/run of commit 59a88aa
   * - R5
     - Holding 0.15 V across a 1.8 mA tail needs several pF of tail gate. A
       50 uA reference slews it in 45 to 310 ns.
     - critical
     - The bias block drives the tail line from a 224 uA diode, and vpg is
       held at vss while off so that its replica pulls it up hard at en.
     - startup_time and buffer_startup (top) at every corner
   * - R6
     - A slow varactor bias drifts the frequency by up to 1.4 % under the
       benches.
     - major
     - Varactor bias resistors were 8 kohm in the first cut and are 1 kohm
       since R13, about 3 ns with the gate. Frequency points count only once
       two windows agree within 0.05 %.
     - tune and model drift checks
   * - R7
     - Per-instance length and width mismatch of the coupling-to-main ratio
       gives about (dm/m)/(2m) of phase error, which at m = 0.3 misses 26 dB.
     - critical
     - m = 0.5, and every main, coupling and varactor device is at least four
       instances.
     - image_rejection, 16 samples at every corner (irr)
   * - R8
     - The tank table counted off-switch capacitance at code 7.
     - minor
     - Code 7 is counted with every switch on. The fixed capacitor is set
       from the simulated band edges.
     - tune rows at ff_cold and ss_hot
   * - R9
     - A symmetric, noiseless start always picks the faster mode, so a stable
       Q-leading mode goes unseen.
     - critical
     - mode forces a Q-leading start and steps the bank while running. Starts
       from en in top are seeded with trrandom noise sized from .noise. irr
       starts each sample I-leading by injection and reads a signed phase, so
       a sample whose I-leading mode is unstable reads far below zero.
     - quadrature_order (mode), swapped-pair test of irr_post.py
   * - R10
     - With a dead tank the taps rest at their trip points and the CML
       divider may free-run inside a count window.
     - major
     - div runs a dead-tank case and prints its frequency and whether it
       lies in the band. seq_tb runs a dead code whose divider free-runs at
       the rate that div measured at each corner.
     - div dead-tank run, project row dead_tank, seq_tb dead-code cases at
       four corners, .ci/run of commit 5b203e6
   * - R11
     - Pushing omitted the varactors' amplitude term, and the bench stepped
       the ss corners below 1.14 V.
     - major
     - Pushing is taken at every code that reaches 2.44 GHz, with supply
       steps kept inside 1.14 to 1.26 V.
     - pushing (push) at every corner
   * - R12
     - A 100 kohm varactor resistor adds frequency noise that .noise at the
       bias point does not show.
     - major
     - Varactor resistors are 1 kohm. The model adds the Kvco term of vtune
       and of each varactor gate to its Leeson estimate.
     - phase_noise (pnoise) at four corners, .ci/run of commit 59a88aa, and
       the frequency-noise tests of ``tests/test_pnoise.py``
   * - R13
     - Start-up was held by bias settling, not by the core's gain. At en the
       tanks' common-mode step kicked the AC-coupled PMOS gate nodes from
       0.22 to 0.67 V, and the tail stayed in its linear region for 35 ns at
       tt and 45 ns at ss_cold. ss_hot took 112.5 ns.
     - critical
     - The vpg replica and its sink stay off for a start window of 11 to
       15 ns after en, so the gate nodes ride the step on their coupling
       capacitors and are then trimmed to vpg. Gate resistors 4 kohm,
       varactor resistors 1 kohm, replica 300 uA with its head resistor
       bypassed. startup_time is met at every corner. Open: at ss_cold the
       gate nodes settle by about 30 ns, not 20, and the small-signal gain
       at ss_hot and code 7 is 1.15 against the plan's 2 (``make
       startup-gain``), which would need about 1.7 times the current.
     - startup_time and tail_vsd_20ns_v (top) at four corners, .ci/run of commit cd43a8e
   * - R14
     - The push bench read 8 to 28 ns after each step, about half the
       static pushing.
     - critical
     - push reads the stepped frequency 40 ns after each supply step, five
       time constants of the slowest bias node once the detector bias was
       made fast, takes the base reading in place after the vtune search,
       and repeats either reading while the frequency or any of twelve bias
       nodes still moves. vtune is searched to within 1 MHz of 2.44 GHz, and
       a base more than 10 MHz off is searched again. At tt a reading 180 ns
       after each change gave the same figure within 0.1 MHz/V.
     - pushing (push) at four corners, .ci/run of commit cd43a8e (the deck
       of doc/failures.rst, entry 30)
   * - R15
     - The divider stopped at the top of code 0 at ss_cold, while the div
       bench divided a weaker sine there.
     - major
     - Tap second and output stages widened so the CML clocks swing rail to
       rail. div drives its taps from the inductor model at the whole
       macro's amplitude, common mode and common-mode ripple, taken from
       top at each corner, and prints the highest of 2.58, 3.0 and 3.2 GHz
       that it divides. Project rows divider_range and divider_ratio_top.
       At the crossed corner ss_hot_bcs the CML tails were starved through
       the clock crossings, so the CML loads and tail capacitors were
       raised (doc/failures.rst, entry 29).
     - divider_ratio, divider_range, dead_tank (div) and divider_ratio_top
       (top) at four corners, .ci/run of commit cd43a8e, and ``make
       crossed`` (README, section 4)
   * - R16
     - Image rejection had no margin at ss_hot, one sample misread as
       unlocked and one stopped at its operating point.
     - critical
     - irr starts from the operating point with en high and a 2 ns
       quadrature injection, and its post script fails a sample unless
       every LO cycle is rail to rail and the tanks' amplitude and frequency
       are steady. The LO buffer's first stage is 8 longer units, which
       halves its phase sigma.
     - image_rejection (irr, 16 samples) at four corners, .ci/run of commit cd43a8e, and ``make
       irr-seed SEED=7 CORNER=ss_hot``
   * - R17
     - Bench cost left no room for the rest of the work.
     - major
     - reltol 1e-3, one tune ladder of 16 ns holds read in two 5 ns
       halves, top's start-up noise switched off 30 ns after en (each noise
       step is a breakpoint that costs three time points), a push bench
       that pays one start-up and searches vtune from the top end of each
       code, shorter mode and det runs, fast bias nodes. The CPU of each
       bench is in the README.
     - CI wall time and bench CPU, .ci/run of commit cd43a8e
   * - R18
     - The counter clock was bounded below the fastest div_out.
     - minor
     - div_clk is constrained at 200 MHz in the sequencer's flow.
     - seq_flow setup and hold slack at slow and fast Liberty, .ci/run of
       commit 5b203e6
   * - R19
     - The detector reads 60 to 80 % low in the whole circuit.
     - major
     - Fixed. The held nodes started high and could fall only at the
       sink current, so both pins slewed together, and body effect cost
       the followers 7 %. The held nodes now start at vss, the followers
       and replica sit in wells tied to their sources, and det reads
       only once both pins and the amplitude hold (failure 44).
     - detector_error (det) at the four corners, stretch, .ci/run of
       commit 2877a30
   * - R20
     - With iref absent the buffers idle at their trip points and draw
       1.27 mW.
     - minor
     - No change. The datasheet states the supply current in each state
       of the enable pins, and that iref must come before en. The supply
       bench reads 2.01 mW at tt without iref, 0.52 to 3.82 mW over the
       corners, most of it in the LO buffers.
     - make supply (studies/supply.toml) on commit 2877a30, outside CI,
       datasheet section 5
   * - R21
     - Tank wiring resistance and inductance reach no row under a
       capacitance-only extraction.
     - critical
     - Each tank node runs on a 10 um TopMetal2 spine from its inductor
       port over its caps, 0.286 ohm a side to the farthest cap as the
       layout script prints it. The inductor model holds the leads from
       the core's edge (26 pH and 0.075 ohm a side), and the fixed cap was
       trimmed on the extracted core.
     - the layout script's estimate, and startup_time (top) and tune_low,
       tune_high (tune) on the extracted core at four corners, .ci/run of
       commit 2602403
   * - R22
     - The first CPU budget did not close.
     - major
     - Budget of 240 CPU minutes with everything built. The extracted
       core's fingers are joined into the schematic's units, since one
       transistor per finger would have made the core 1186 transistors.
     - CI wall time and bench CPU with the extracted core, .ci/run of
       commit 2602403, and with the model and pnoise benches and the model
       fault, .ci/run of commit 59a88aa. Met in the .ci/run of commit
       f766475 (39.0 minutes, 224 CPU minutes), missed in those of 2877a30
       (42.4 minutes, 270 CPU minutes) and c2bb71d (53.0 minutes, 305 CPU
       minutes), on a day when the machine ran about 1.5 times slower.
   * - R23
     - The first start-up fix aimed at vpg's sink, not at the gate nodes.
     - major
     - As R13. The gate nodes are released with the common mode already
       risen, and a 0.35 pF capacitor from the window signal takes their
       landing error off vpg.
     - startup_time and tail_vsd_20ns_v (top), .ci/run of commit cd43a8e
   * - R24
     - A counter clocked by div_out is never cleared by a static div_out.
     - major
     - The sequencer takes each window's count as the difference of two
       samples of a free-running Gray count in the reference domain, so a
       static div_out reads zero, and a zero count fails its code. The
       dead-tank run keeps div_out static or out of band.
     - seq_tb cases with a static dead code at codes 0 and 3, a free-running
       dead code, and a static dead code in a second self-test right after
       a good one, at four corners; dead_tank (div) at four corners;
       .ci/run of commit 5b203e6
   * - R25
     - An .op or .ac split cannot show the amplitude terms of the pushing.
     - major
     - Transient split with each block on its own supply, section 3.
     - ``make push-split``, section 3
   * - R26
     - The start-up margin at the hot corner is thin. At ss_hot and code 7
       the small-signal start-up gain was 1.15 on the schematic against the
       plan's 2, and the extraction slowed the start from 55.4 to 69.4 ns.
     - major
     - Not fixed yet. The model prints the start-up gain at every code and
       both vtune ends at every corner, on the extracted core: 1.10 at
       ss_hot and code 7, 1.33 at ss_cold, 1.37 at tt and 1.62 at ff_cold.
     - model bench log and startup_time (top) at ss_hot, .ci/run of commit
       59a88aa
   * - R27
     - ``make unit`` turned pytest's exit code 5 (no test collected) into a
       pass, so a moved test folder would pass CI.
     - major
     - Exit code 5 fails ``make unit``.
     - ``make unit`` in the .ci/run of commit 59a88aa
   * - R34
     - The work beyond the specification spends CI time that the budget
       does not have. A run of ``signoff run signoff/powqo.toml --release``
       on commit 53c6284, alone on a machine about 1.8 times slower than
       the fastest seen, took 382 CPU minutes and failed on selftest's
       20-minute time-out at ff_cold.
     - major
     - Every time-out at least three times the longest run. irr, det, core
       and selftest at longer steps where every corner's figures held, and
       selftest at trtol 7 with a sine reference. ``make signoff`` prints
       the CPU time of every run. The 160 CPU minute target is missed
       (213.4), since top, tune, push, model and mode keep 10 ps.
     - CPU and wall time of the whole .ci/run and of each bench, README
       section 5, .ci/run of commit fb67790
   * - R35
     - The datasheet gave iref as 50 uA typical with no limits, but a
       reference 10 % low fails startup_time and lo_swing at ss_hot and
       code 7.
     - minor
     - The reference is stated as 50 uA minimum and maximum.
     - none in CI
   * - R36
     - At ss_hot and code 7 the smallest tank (0.133 V) read 41 % high,
       and det, held at code 3, never read it.
     - minor
     - Followers of six replica-size fingers, 0.3 pF coupling, 18 uA
       replica sink (failure 46).
     - detector_error (det), five tanks, .ci/run of commit aa07368
   * - C1
     - Every row is judged on schematics, so extra layout capacitance or
       unequal I and Q routing would pass unseen.
     - critical
     - A configuration of kind analog for the drawn core, with the tank rows
       on its extracted netlist.
     - every row of signoff/powqo.toml on the extracted core, and DRC, LVS
       and core_quadrature (core) in signoff/qvco_core.toml, .ci/run of
       commit 2602403
   * - C2
     - Without a coupling lag the Q-leading mode stays stable until the lag
       exceeds arcsin(m), 30 deg at m = 0.5.
     - critical
     - Each coupling gate is fed through a poly resistor into its gate
       capacitance, a lag of about 55 deg at 2.44 GHz.
     - quadrature_order (mode), forced Q-leading start at codes 0 and 7
   * - C3
     - The tuning range was measured without the peak detectors that load
       the tanks, and the detectors' mismatch missed the image-rejection run.
     - major
     - tune, mode, irr and push run the whole RF section, detectors included,
       through the parent qvco_rf.
     - tune, mode, irr, push
   * - C4
     - No row checked that I leads Q by 90 deg within the 100 ns start-up.
     - major
     - top prints the I lead 100 ns after en, held by the project row
       startup_quadrature, and mode reads the forced-start phase by the same
       deadline.
     - top, mode

3. Pushing split
================

The split was taken before the circuit was changed for pushing, with
``make push-split`` (benches/push_split.sp through studies/push_split.toml).
Each block takes its supply from its own source, and the sources are
stepped by 60 mV into the supply range one at a time, then all together.
Each frequency is read 170 ns after the step, five time constants of the
slowest bias node of that circuit, and the bias nodes are shown still. The
figures below are static pushing in MHz/V, from the schematic. The first-cut
columns were recomputed from the runs' waveforms, because the deck then
stored crossing times with seven digits. The columns marked fix are the
first form of the start-up fix, before the bias currents were restored, so
they are not the circuit that CI signs off.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Block
     - First cut, ss_cold, code 3, 0.200 V, 2.4354 GHz
     - First cut, ss_cold, code 2, 0.463 V, 2.4395 GHz
     - Fix, ss_cold, code 3, 0.218 V, 2.4433 GHz
     - Fix, ss_cold, code 2, 0.474 V, 2.4399 GHz
     - Fix, tt, code 4, 0.225 V, 2.4408 GHz
   * - bias
     - +90.8
     - -48.6
     - +17.2
     - -155.0
     - +116.4
   * - core (tails, pairs, bank)
     - -197.4
     - +12.0
     - -192.3
     - +55.0
     - -94.0
   * - LO buffers
     - -10.9
     - -11.1
     - -12.5
     - -13.9
     - -1.9
   * - taps
     - -7.0
     - -7.8
     - -6.6
     - -8.0
     - -6.9
   * - detectors
     - +0.2
     - +0.1
     - +0.1
     - +0.1
     - +0.1
   * - divider input stages
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - +0.05
   * - sum of the blocks
     - -124.3
     - -55.4
     - -194.2
     - -121.7
     - +13.8
   * - whole
     - -37.1
     - +8.1
     - -33.0
     - +16.3
     - -11.0
   * - bias and core, whole less the others
     - -19.4
     - +26.9
     - -14.0
     - +38.1
     - -2.3

Bias and core do not add, because a step on one side of the tail mirror
alone moves the tail current by tens of percent, so their joint term in the
last row is the one to read. Against the plan's budget, the buffer, tap and
detector inputs give -9 to -22 MHz/V (budget 5), always negative, and the
bias and core term, which holds the tail, the common mode and the
varactors' amplitude term (budget 10 and 10), gives -19 to +38 MHz/V and
changes sign between the codes. At ss_cold the swing is limited by voltage,
so the amplitude follows the supply and the varactors turn it into
frequency. The tt point at code 3 and the first cut at tt were not split.
