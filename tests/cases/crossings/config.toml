# ==============================================================================
# config.toml : crossings configuration for the report tests
# ==============================================================================

include = "limits.toml"

[[corner]]
name    = "ss_hot_low"
process = "ss"
vdd     = 1.8
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name    = "crossing_output_voltage"
figure  = "regulation.vout_v"
unit    = "V"
stretch = true

[[spec]]
name    = "crossing_pg_rising_threshold"
figure  = "pgthresh.rise_v"
unit    = "V"
stretch = true

[[spec]]
name    = "crossing_pg_falling_threshold"
figure  = "pgthresh.fall_v"
unit    = "V"
stretch = true

[[spec]]
name    = "offset_pg_falling_threshold"
figure  = "pgthresh.fall_v"
unit    = "V"
samples = 30
corners = ["slow_cold"]
stretch = true

[[spec]]
name    = "offset_load_undershoot"
figure  = "loadstep.undershoot_mv"
unit    = "mV"
samples = 30
corners = ["slow_cold"]
stretch = true

[[spec]]
name    = "offset_release_lowest"
figure  = "loadstep.release_lowest_v"
min     = 1.11
unit    = "V"
samples = 30
corners = ["slow_cold"]
stretch = true
