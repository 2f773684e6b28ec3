# ============================================================================
# pecan_hv_dffr_1.py        D flip-flop with asynchronous active-low reset
# ============================================================================

import hdl21 as h
from hdl21.prefix import µ

FLIPFLOP = {"Q": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}}


def pmos(width=2.00, fingers=1):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=width * µ, l=0.45 * µ,
                 nf=fingers)


def nmos(width=1.08):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=width * µ, l=0.45 * µ)


# The master node m1 is a single complex gate, so RESET_B lifts it through one
# PMOS of two fingers while a series NMOS opens each pull-down. The slave
# passes m2 through a transmission gate and holds it through a NAND of s1 and
# RESET_B, so reset raises s2 in either clock phase with no fight.
@h.module
class pecan_hv_dffr_1:
    CLK, D, RESET_B = h.Inputs(3)
    Q               = h.Output()
    VDD, VSS        = h.Ports(2)
    ckb, ck         = h.Signals(2)
    m1, m2, s1, s2  = h.Signals(4)
    a, b, e, f, k   = h.Signals(5)
    c1, c2, d1, d2  = h.Signals(4)

    # Clock phases
    mp_ckb = pmos()(d=ckb, g=CLK, s=VDD, b=VDD)
    mn_ckb = nmos()(d=ckb, g=CLK, s=VSS, b=VSS)
    mp_ck  = pmos()(d=ck, g=ckb, s=VDD, b=VDD)
    mn_ck  = nmos()(d=ck, g=ckb, s=VSS, b=VSS)

    # Master input, enabled while CLK is low
    mp_d      = pmos()(d=a, g=D, s=VDD, b=VDD)
    mp_in_ck  = pmos()(d=m1, g=ck, s=a, b=VDD)
    mn_in_rst = nmos()(d=c1, g=RESET_B, s=VSS, b=VSS)
    mn_d      = nmos()(d=c2, g=D, s=c1, b=VSS)
    mn_in_ckb = nmos()(d=m1, g=ckb, s=c2, b=VSS)

    # Master keeper, enabled while CLK is high. Keepers are half width to load
    # m1 and s1 less, but the reset NMOS stays full width: at half width its
    # VSS contact would lie under the ckb wire on track 3 and lose every row.
    mp_fb_m2  = pmos(1.00)(d=b, g=m2, s=VDD, b=VDD)
    mp_fb_ckb = pmos(1.00)(d=m1, g=ckb, s=b, b=VDD)
    mn_fb_ck  = nmos(0.54)(d=m1, g=ck, s=d1, b=VSS)
    mn_fb_m2  = nmos(0.54)(d=d1, g=m2, s=d2, b=VSS)
    mn_fb_rst = nmos()(d=d2, g=RESET_B, s=VSS, b=VSS)

    # Master reset and output. The reset PMOS has full-width fingers because
    # wires of m2, ck and RESET_B cross its columns and leave it only the top
    # contact row, which a narrower finger would not reach.
    mp_rst_m = pmos(4.00, fingers=2)(d=m1, g=RESET_B, s=VDD, b=VDD)
    mp_m2    = pmos()(d=m2, g=m1, s=VDD, b=VDD)
    mn_m2    = nmos()(d=m2, g=m1, s=VSS, b=VSS)

    # Slave transmission gate, open while CLK is high
    mp_tg = pmos()(d=s1, g=ckb, s=m2, b=VDD)
    mn_tg = nmos()(d=s1, g=ck, s=m2, b=VSS)

    # Slave keeper, enabled while CLK is low
    mp_fb_s2  = pmos(1.00)(d=e, g=s2, s=VDD, b=VDD)
    mp_fb_ck  = pmos(1.00)(d=s1, g=ck, s=e, b=VDD)
    mn_fb_s2  = nmos(0.54)(d=f, g=s2, s=VSS, b=VSS)
    mn_fb_ckb = nmos(0.54)(d=s1, g=ckb, s=f, b=VSS)

    # Slave NAND with reset
    mp_s1    = pmos()(d=s2, g=s1, s=VDD, b=VDD)
    mp_rst_s = pmos()(d=s2, g=RESET_B, s=VDD, b=VDD)
    mn_rst_s = nmos()(d=s2, g=RESET_B, s=k, b=VSS)
    mn_s1    = nmos()(d=k, g=s1, s=VSS, b=VSS)

    # Output
    mp_q = pmos()(d=Q, g=s2, s=VDD, b=VDD)
    mn_q = nmos()(d=Q, g=s2, s=VSS, b=VSS)
