# ============================================================================
# pecan_hv_buf_1.py        buffer, two inverter stages
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"X": "A"}


@h.module
class pecan_hv_buf_1:
    A        = h.Input()
    X        = h.Output()
    VDD, VSS = h.Ports(2)
    Ab       = h.Signal()

    # Input stage
    mp_in  = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=Ab, g=A, s=VDD, b=VDD)
    mn_in  = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=0.54 * µ, l=0.45 * µ)(
        d=Ab, g=A, s=VSS, b=VSS)

    # Output stage
    mp_out = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)(
        d=X, g=Ab, s=VDD, b=VDD)
    mn_out = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)(
        d=X, g=Ab, s=VSS, b=VSS)
