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

12. Slow start at ss_hot, code 7 (open)
=======================================

At ss_hot, code 7 and vtune 0.9 V the differential tank amplitude is only
0.53 V peak to peak and the start takes 112 ns against the 100 ns limit. The
likely cause, not yet simulated on its own, is a start-up gain well below
the planned 2, because bank switch and varactor loss rise at 105 C while the
pairs lose transconductance. More tail current or wider pairs, with bank
switches sized for a Q above 20 at ss_hot, are left to the corner work, and
startup_time stays in signoff/pending.

13. Divider stops at the top of code 0, ss_cold (open)
======================================================

In the top bench at ss_cold, code 0 and vtune 0.2 V, div_out does not toggle
eight times in the window, while the same chain divides at 2.58 GHz in the
div bench at every corner, and divided a 0.25 V sine at 2.75 GHz there. The
tank runs at 2.69 GHz at that point, so the cause lies in the taps' drive
under the real tank waveform and is not found yet. The sequencer will step
code 0 at this corner, so it must be found before the self-test is built.
No row holds it yet.
