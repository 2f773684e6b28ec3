# ============================================================================
# case_low.py        constant-zero output, named apart from a tie
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Z": "0"}


@h.module
class case_low:
    Z        = h.Output()
    VDD, VSS = h.Ports(2)
    high     = h.Signal()

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=high, g=high, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=0.54 * µ, l=0.45 * µ)(
        d=Z, g=high, s=VSS, b=VSS)
