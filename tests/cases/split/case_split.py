# ============================================================================
# case_split.py        one split gate column, PMOS on A and NMOS on B
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Y": "!(A & B)"}


@h.module
class case_split:
    A, B     = h.Inputs(2)
    Y        = h.Output()
    VDD, VSS = h.Ports(2)

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)(
        d=Y, g=A, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)(
        d=Y, g=B, s=VSS, b=VSS)
