# ==============================================================================
# demo.limits.toml : locked rows of the datasheet test case
# ==============================================================================

kind = "models"
kit  = "nokit"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 2.4
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.8
temp    = -40

[[spec]]
name   = "undershoot"
figure = "steps.undershoot_mv"
max    = 200
unit   = "mV"
about  = "load-step undershoot"

[[spec]]
name   = "margin"
figure = "steps.pm_deg"
min    = 45
unit   = "deg"
about  = "phase margin"

[[spec]]
name   = "output"
figure = "steps.vout_v"
min    = 1.164
max    = 1.236
unit   = "V"
about  = "output voltage"

[[spec]]
name   = "model_agreement"
figure = "model.undershoot_error_pct"
max    = 15
unit   = "%"
about  = "model undershoot against the transistors"
