# ============================================================================
# pecan_hv_tap_1.py        end cap and well tap
# ============================================================================

import hdl21 as h

FUNCTION = {}


@h.module
class pecan_hv_tap_1:
    VDD, VSS = h.Ports(2)
