# ============================================================================
# pecan_hv_tiehi.py        tie-high cell
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"L_HI": "1"}


# The PMOS gate is held low by a diode-connected NMOS rather than tied to
# VSS, so no gate of the cell meets a rail directly.
@h.module
class pecan_hv_tiehi:
    L_HI     = h.Output()
    VDD, VSS = h.Ports(2)
    low      = h.Signal()

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=L_HI, g=low, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=0.54 * µ, l=0.45 * µ)(
        d=low, g=low, s=VSS, b=VSS)
