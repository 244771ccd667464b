# ----------------------------------------------------------------------------
# results_tables_limits.toml  limits of the results-table test case
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.14
temp    = 105

[[spec]]
name   = "swing"
figure = "top.lo_swing_pct"
min    = 90
unit   = "%"

[[spec]]
name   = "edge"
figure = "tune.f_low_ghz"
max    = 2.30
unit   = "GHz"

[[spec]]
name   = "lead"
figure = "mode.i_lead_deg"
min    = 85
max    = 95
unit   = "deg"

[[spec]]
name    = "rejection"
figure  = "irr.irr_db"
min     = 26
unit    = "dB"
samples = 3
corners = ["tt", "ss_hot"]
reason  = "every corner draws the same seeds"

[[spec]]
name    = "noise"
figure  = "pnoise.pn_1mhz_dbc"
max     = -112
unit    = "dBc/Hz"
stretch = true

[[spec]]
name    = "power"
figure  = "top.power_mw"
max     = 10.5
unit    = "mW"
corners = ["tt"]
reason  = "power is stated at typical"
