# ============================================================================
# pecan_hv_div2.py        flip-flop divide-by-2
# ============================================================================

from pathlib import Path

import hdl21 as h

from pecan import cell

here      = Path(__file__).parent
flipflop  = cell.load(here, "pecan_hv_dffr_1").module
inverter  = cell.load(here, "pecan_hv_inv_1").module


@h.module
class pecan_hv_div2:
    CLK, RESET_B = h.Inputs(2)
    Q            = h.Output()
    VDD, VSS     = h.Ports(2)
    D            = h.Signal()

    register = flipflop(CLK=CLK, D=D, RESET_B=RESET_B, Q=Q, VDD=VDD, VSS=VSS)
    feedback = inverter(A=Q, Y=D, VDD=VDD, VSS=VSS)
