# ============================================================================
# pecan_hv_fill_1.py        filler, 1 site, no device
# ============================================================================

import hdl21 as h

FUNCTION = {}


@h.module
class pecan_hv_fill_1:
    VDD, VSS = h.Ports(2)
