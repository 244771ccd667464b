* ---------------------------------------------------------------------------
* mixer_load.spice  gate load of one passive mixer phase
* ---------------------------------------------------------------------------

.subckt mixer_load g sd vss

* switch gates, drawn as the mixer's two devices
XM1   sd  g  sd  vss  sg13_lv_nmos  w=8u  l=0.13u
XM2   sd  g  sd  vss  sg13_lv_nmos  w=8u  l=0.13u

* route from the macro edge to the mixer
Cw_g  g   vss  20f

.ends mixer_load
