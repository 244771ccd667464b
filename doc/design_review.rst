====================
POWQO plan review
====================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and who read only the requirements and the plan. They worked concrete
cases by hand from the kit's data, with no circuit simulation, and reported
the faults below. A second reading of the plan and the requirements gave the
cases C1 to C4. The plan was corrected for each finding, and no limit of the
specification was eased. A finding marked open has no passing run yet.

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
     - tune rows at every corner, model_frequency (model not built yet)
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
     - Varactor bias resistors are 8 kohm, 16 ns with the gate. Frequency
       points count only once two 20 ns windows agree within 0.05 %.
     - tune drift check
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
       lies in the band.
     - div dead-tank run, project row dead_tank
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
     - Varactor resistors are 8 kohm. The model will add the Kvco term.
     - phase_noise (pnoise, not built yet)
   * - C1
     - Every row is judged on schematics, so extra layout capacitance or
       unequal I and Q routing would pass unseen.
     - critical
     - A configuration of kind analog for the drawn core, with the tank rows
       on its extracted netlist.
     - not built yet, listed in signoff/pending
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
