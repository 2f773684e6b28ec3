# ============================================================================
# pecan_hv_inv_4.py        inverter, four fingers
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"Y": "!A"}


@h.module
class pecan_hv_inv_4:
    A        = h.Input()
    Y        = h.Output()
    VDD, VSS = h.Ports(2)

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=4 * 2.00 * µ, l=0.45 * µ, nf=4)(
        d=Y, g=A, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=4 * 1.08 * µ, l=0.45 * µ, nf=4)(
        d=Y, g=A, s=VSS, b=VSS)
