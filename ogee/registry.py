from ogee.divider import Divider
from ogee.flip_flop import FlipFlop
from ogee.gate import Gate
from ogee.latch_select import Serialiser

# Each cell of a configuration and the kind that characterises it. A kind
# gives plan, operating_copies, collect, write and state_pins.
CELLS = {
    "dff_tgms_x1": FlipFlop("dff_tgms_x1"),
    "dff_tspc_x1": FlipFlop("dff_tspc_x1", dont_use=True),
    "div2": Divider("div2", dont_use=True),
    # At slow_1p08V_125C, A and B take 3 ns to settle into 100 fF through the
    # two-stage path, and START, through its small holder, longer still.
    "prbs_xor": Gate("prbs_xor", ("A", "B", "START"), "Y", "(A^B)|START",
                     slow=(("A", 4e-9), ("B", 4e-9), ("START", 7e-9))),
    "mux2_ser": Serialiser("mux2_ser"),
}
