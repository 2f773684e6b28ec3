# ============================================================================
# pecan_hv_tiehi.py        tie-high case with its gate on VSS
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"L_HI": "1"}


@h.module
class pecan_hv_tiehi:
    L_HI     = h.Output()
    VDD, VSS = h.Ports(2)

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=L_HI, g=VSS, s=VDD, b=VDD)
