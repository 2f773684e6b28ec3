# ============================================================================
# pecan_hv_inv_2.py        inverter, two fingers
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Y": "!A"}


@h.module
class pecan_hv_inv_2:
    A        = h.Input()
    Y        = h.Output()
    VDD, VSS = h.Ports(2)

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2 * 2.00 * µ, l=0.45 * µ, nf=2)(
        d=Y, g=A, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=2 * 1.08 * µ, l=0.45 * µ, nf=2)(
        d=Y, g=A, s=VSS, b=VSS)
