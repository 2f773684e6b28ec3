# ============================================================================
# pecan_hv_tielo.py        tie-low cell
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"L_LO": "0"}


# The NMOS gate is held high by a diode-connected PMOS rather than tied to
# VDD, so no gate of the cell meets a rail directly.
@h.module
class pecan_hv_tielo:
    L_LO     = h.Output()
    VDD, VSS = h.Ports(2)
    high     = h.Signal()

    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=1.00 * µ, l=0.45 * µ)(
        d=high, g=high, s=VDD, b=VDD)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=0.54 * µ, l=0.45 * µ)(
        d=L_LO, g=high, s=VSS, b=VSS)
