# ============================================================================
# pecan_hv_xor2_1.py        two-input XOR, inverters and split-gate mux
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FUNCTION = {"X": "A ^ B"}

PMOS = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=2.00 * µ, l=0.45 * µ)
NMOS = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)


# Inverters feed a split-gate mux, so every path to X passes at most an
# inverter and one two-high stack, where NOR2 and AOI21 put a two-high PMOS
# stack in the first stage as well, and the row needs no diffusion break.
@h.module
class pecan_hv_xor2_1:
    A, B           = h.Inputs(2)
    X              = h.Output()
    VDD, VSS       = h.Ports(2)
    Ab, Bb         = h.Signals(2)
    p1, p2, n1, n2 = h.Signals(4)

    # Input inverters
    mpa_inv = PMOS(d=Ab, g=A, s=VDD, b=VDD)
    mna_inv = NMOS(d=Ab, g=A, s=VSS, b=VSS)
    mpb_inv = PMOS(d=Bb, g=B, s=VDD, b=VDD)
    mnb_inv = NMOS(d=Bb, g=B, s=VSS, b=VSS)

    # Inverter of B, enabled while A is high
    mp1_b = PMOS(d=p1, g=B, s=VDD, b=VDD)
    mp1_a = PMOS(d=X, g=Ab, s=p1, b=VDD)
    mn1_a = NMOS(d=X, g=A, s=n1, b=VSS)
    mn1_b = NMOS(d=n1, g=B, s=VSS, b=VSS)

    # Inverter of Bb, enabled while A is low, with Bb next to X because it is late
    mp2_b = PMOS(d=X, g=Bb, s=p2, b=VDD)
    mp2_a = PMOS(d=p2, g=A, s=VDD, b=VDD)
    mn2_a = NMOS(d=X, g=Ab, s=n2, b=VSS)
    mn2_b = NMOS(d=n2, g=Bb, s=VSS, b=VSS)
