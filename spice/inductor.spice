* ---------------------------------------------------------------------------
* inductor.spice  lumped 3.0 nH differential tank inductor
* ---------------------------------------------------------------------------
* The kit has no inductor model, so this lumped model stands in for the
* drawn spiral. Series R sets Q = 10 at 2.44 GHz (omega L = 46.0 ohm).

.subckt inductor p n vss

* series branch, split for symmetry
L_p      p    mid    1.5n
R_p      mid  centre 2.3
R_n      centre mid_n 2.3
L_n      mid_n n     1.5n

* shunt capacitance of each port to substrate
C_p      p    vss    25f
C_n      n    vss    25f

.ends inductor
