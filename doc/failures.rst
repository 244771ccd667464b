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
