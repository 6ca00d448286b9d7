# ==============================================================================
# demo.toml : datasheet test case
# ==============================================================================

include = "signoff/demo.limits.toml"

[library]
cells     = ["talvo_bias", "talvo_pass"]
schematic = "ip/{cell}.spice"

[[cell]]
name   = "talvo_bias"
layout = "build/layout/talvo_bias.gds"

[[bench]]
name = "steps"
deck = "benches/steps.sp"

[[bench]]
name       = "logic"
command    = "make -s logic"
no_corners = "logic simulation"

[[spec]]
name    = "rejection"
figure  = "steps.psr_db"
min     = 30
unit    = "dB"
about   = "supply rejection"
stretch = true

[[spec]]
name   = "failures"
figure = "logic.failures"
max    = 0
about  = "testbench failures"
