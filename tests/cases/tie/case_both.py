# ============================================================================
# case_both.py        one constant-one and one constant-zero output
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"HI": "1", "LO": "0"}


@h.module
class case_both:
    HI, LO   = h.Outputs(2)
    VDD, VSS = h.Ports(2)

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=HI, g=LO, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=0.54 * µ, l=0.45 * µ)(
        d=LO, g=HI, s=VSS, b=VSS)
