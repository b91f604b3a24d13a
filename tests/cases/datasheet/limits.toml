# ==============================================================================
# limits.toml   small locked limits for the datasheet tests
# ==============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 105

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40

[[spec]]
name    = "centre"
figure  = "function.f_mhz"
min     = 2400
max     = 2480
unit    = "MHz"
corners = ["tt"]
reason  = "nominal code at the typical corner only"
about   = "nominal code, mid tuning"

[[spec]]
name   = "rejection"
figure = "iq.imrr_db"
min    = 30
unit   = "dB"
about  = "worst of three band points"

[[spec]]
name   = "pushing"
figure = "tuning.pushing_mhz_per_v"
max    = 30
unit   = "MHz/V"
about  = "df/dVDD at mid-band"

[[spec]]
name    = "rejection_mismatch"
figure  = "iq_mismatch.imrr_db"
min     = 30
unit    = "dB"
samples = 3
about   = "fixed-seed mismatch at the typical corner"

[[spec]]
name    = "drift_mismatch"
figure  = "iq_mismatch.drift_mhz"
max     = 20
unit    = "MHz"
samples = 3
about   = "frequency drift of the mismatch samples"

[[spec]]
name   = "spur"
figure = "model.spur_dbc"
max    = -40
unit   = "dBc"
about  = "supply spur, from the model"

[[spec]]
name    = "phase_noise"
figure  = "model.pn_dbc_hz"
max     = -110
unit    = "dBc/Hz"
stretch = true
about   = "Leeson estimate at 1 MHz"
