# ----------------------------------------------------------------------------
# results_tables_config.toml  configuration of the results-table test case
# ----------------------------------------------------------------------------

include = "tests/cases/results_tables_limits.toml"

[[spec]]
name    = "detector"
figure  = "det.error_pct"
max     = 15
unit    = "%"
stretch = true
