# ==============================================================================
# case.toml   small configuration for the datasheet tests
# ==============================================================================

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "recovery"
figure = "wrong_start.i_leads_q"
min    = 1
about  = "I leads Q after a wrong start"
