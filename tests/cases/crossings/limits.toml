# ==============================================================================
# limits.toml : sign-off rows for the crossings report tests
# ==============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.8
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name    = "output_voltage"
figure  = "regulation.vout_v"
min     = 1.164
max     = 1.236
unit    = "V"
at      = {vdd = [1.8, 3.0]}
samples = 30

[[spec]]
name   = "phase_margin_0ma"
figure = "stability.pm_0ma_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "phase_margin_5ma"
figure = "stability.pm_5ma_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "phase_margin_range_0ma"
figure = "stability.pm_0ma_deg"
min    = 45
unit   = "deg"
at     = {cout_cells = [27, 136]}

[[spec]]
name   = "phase_margin_range_5ma"
figure = "stability.pm_5ma_deg"
min    = 45
unit   = "deg"
at     = {cout_cells = [27, 136]}

[[spec]]
name   = "bias_startup"
figure = "startup.current_ratio"
min    = 0.9

[[spec]]
name   = "bgood_on_ramp"
figure = "startup.bgood_ratio"
min    = 0.9

[[spec]]
name    = "pg_rising_threshold"
figure  = "pgthresh.rise_v"
min     = 1.13
max     = 1.15
unit    = "V"
samples = 30

[[spec]]
name    = "pg_falling_threshold"
figure  = "pgthresh.fall_v"
min     = 1.09
max     = 1.11
unit    = "V"
samples = 30

[[spec]]
name   = "pg_delay"
figure = "pgthresh.delay_us"
max    = 0.2
unit   = "us"

[[spec]]
name   = "load_undershoot"
figure = "loadstep.undershoot_mv"
max    = 200
unit   = "mV"
at     = {vdd = 1.8}

[[spec]]
name    = "load_undershoot_stretch"
figure  = "loadstep.undershoot_mv"
max     = 120
unit    = "mV"
at      = {vdd = 1.8}
stretch = true

[[spec]]
name   = "release_to_zero_peak"
figure = "loadstep.release_to_zero_peak_v"
max    = 1.29
unit   = "V"
at     = {vdd = 1.8}

[[spec]]
name   = "release_lowest"
figure = "loadstep.release_lowest_v"
min    = 1.11
unit   = "V"
at     = {vdd = 1.8}

[[spec]]
name    = "function_typical"
figure  = "top.vout_v"
min     = 1.164
max     = 1.236
unit    = "V"
corners = ["typical"]
reason  = "held at the typical corner alone"

[[spec]]
name   = "function"
figure = "top.vout_v"
min    = 1.164
max    = 1.236
unit   = "V"

[[spec]]
name   = "top_ready"
figure = "top.ready_v"
min    = 0.6
unit   = "V"
