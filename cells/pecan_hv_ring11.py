# ============================================================================
# pecan_hv_ring11.py        ring oscillator of eleven inverters
# ============================================================================

from pathlib import Path

import hdl21 as h

from pecan import cell

STAGES   = 11
inverter = cell.load(Path(__file__).parent, "pecan_hv_inv_1").module

pecan_hv_ring11 = h.Module(name="pecan_hv_ring11")
pecan_hv_ring11.Y   = h.Output()
pecan_hv_ring11.VDD = h.Port()
pecan_hv_ring11.VSS = h.Port()

# Ring nodes, stage k from n<k> to n<k+1>
nodes = [pecan_hv_ring11.add(h.Signal(name=f"n{k}")) for k in range(1, STAGES + 1)]
for k in range(STAGES):
    pecan_hv_ring11.add(inverter(A=nodes[k], Y=nodes[(k + 1) % STAGES],
                                 VDD=pecan_hv_ring11.VDD, VSS=pecan_hv_ring11.VSS),
                        name=f"stage{k + 1}")

# Output inverter
pecan_hv_ring11.add(inverter(A=nodes[0], Y=pecan_hv_ring11.Y,
                             VDD=pecan_hv_ring11.VDD, VSS=pecan_hv_ring11.VSS), name="out")
