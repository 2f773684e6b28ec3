# ============================================================================
# pecan_hv_nor2_1.py        two-input NOR, one finger
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Y": "!(A | B)"}

PMOS = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)
NMOS = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)


@h.module
class pecan_hv_nor2_1:
    A, B     = h.Inputs(2)
    Y        = h.Output()
    VDD, VSS = h.Ports(2)
    p1       = h.Signal()

    # Series pull-up, A at the rail
    mp_a = PMOS(d=p1, g=A, s=VDD, b=VDD)
    mp_b = PMOS(d=Y, g=B, s=p1, b=VDD)

    # Parallel pull-down
    mn_a = NMOS(d=Y, g=A, s=VSS, b=VSS)
    mn_b = NMOS(d=Y, g=B, s=VSS, b=VSS)
