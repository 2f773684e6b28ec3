# ============================================================================
# pecan_hv_nand2_1.py        two-input NAND, one finger
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Y": "!(A & B)"}


@h.module
class pecan_hv_nand2_1:
    A, B     = h.Inputs(2)
    Y        = h.Output()
    VDD, VSS = h.Ports(2)
    n1       = h.Signal()

    mpa = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)(
        d=Y, g=A, s=VDD, b=VDD)
    mpb = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)(
        d=Y, g=B, s=VDD, b=VDD)
    mna = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)(
        d=n1, g=A, s=VSS, b=VSS)
    mnb = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)(
        d=Y, g=B, s=n1, b=VSS)
