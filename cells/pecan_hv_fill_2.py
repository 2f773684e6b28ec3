# ============================================================================
# pecan_hv_fill_2.py        filler, 2 sites, no device
# ============================================================================

import hdl21 as h

FUNCTION = {}


@h.module
class pecan_hv_fill_2:
    VDD, VSS = h.Ports(2)
