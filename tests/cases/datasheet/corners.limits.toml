# ============================================================================
# corners.limits.toml        three corners of a limits file, datasheet tests
# ============================================================================

# The corners of signoff/pecan.limits.toml with the fast corner, and no rows.

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 3.6
temp    = -40
