* ---------------------------------------------------------------------------
* inductor.spice  lumped 3.0 nH differential tank inductor
* ---------------------------------------------------------------------------
* The kit has no inductor model, so this lumped model stands in for the
* drawn spiral. Series R sets Q = 10 at 2.44 GHz (omega L = 46.0 ohm).
* Extraction of the core is capacitance only, so the leads from the core's
* top edge to the spiral are held here. Each is 50 um of TopMetal2, 10 um
* wide, at the extraction deck's high-end sheet resistance.

.subckt inductor p n vss

* leads from the core's edge
L_lp     p    sp     26p
R_lp     sp   ap     0.075
L_ln     n    sn     26p
R_ln     sn   an     0.075

* series branch, split for symmetry
L_p      ap   mid    1.5n
R_p      mid  centre 2.3
R_n      centre mid_n 2.3
L_n      mid_n an    1.5n

* shunt capacitance of each port to substrate
C_p      ap   vss    25f
C_n      an   vss    25f

.ends inductor
