# ============================================================================
# pecan_hv_buf_4.py        buffer, output stage of four fingers
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"X": "A"}


def pmos(width, fingers):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=width * µ, l=0.45 * µ,
                 nf=fingers)


def nmos(width, fingers):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=width * µ, l=0.45 * µ,
                 nf=fingers)


@h.module
class pecan_hv_buf_4:
    A        = h.Input()
    X        = h.Output()
    VDD, VSS = h.Ports(2)
    Ab       = h.Signal()

    # Input stage
    mp_in  = pmos(2.00, 1)(d=Ab, g=A, s=VDD, b=VDD)
    mn_in  = nmos(1.08, 1)(d=Ab, g=A, s=VSS, b=VSS)

    # Output stage
    mp_out = pmos(8.00, 4)(d=X, g=Ab, s=VDD, b=VDD)
    mn_out = nmos(4.32, 4)(d=X, g=Ab, s=VSS, b=VSS)
