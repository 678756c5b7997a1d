# lm_saff_1 generator call
# The placer's own orders stay undecided, so the sticks fix one: the D inverter, the sense stage with
# the foot in its middle under the four CLK-gated PMOS, the bridge and the cross-coupled devices, the
# NAND latch as one island whose gate columns match in both rows, and the two output inverters. The
# routing needs far more conflicts than the default budget.
CALL = {
    "order": {
        "N": "VSS MN0:D d_bar"
             " | right MN4:d_bar foot MN6.0:CLK VSS MN6.1:CLK foot MN3:D left MN1:reset_bar set_bar"
             " | reset_bar MN2:set_bar right MN5:VDD left"
             " | q_latch MN7:set_bar q_stack MN8:qn_latch VSS MN10:q_latch qn_stack MN9:reset_bar qn_latch"
             " | Q MN11:qn_latch VSS MN12:q_latch QN",
        "P": "VDD MP0:D d_bar"
             " | right MP6:CLK reset_bar MP2:CLK VDD MP1:CLK set_bar MP5:CLK left"
             " | reset_bar MP4:set_bar VDD MP3:reset_bar set_bar"
             " | VDD MP7:set_bar q_latch MP8:qn_latch VDD MP10:q_latch qn_latch MP9:reset_bar VDD"
             " | Q MP11:qn_latch VDD MP12:q_latch QN",
    },
    "widen": 0,
    "probe": 4000,
    "work": 4000,
    "polish": 50,
}

# Liberty register and outputs: Q and QN follow D on the rising CLK edge
LIBERTY = {"ff": {"clocked_on": "CLK", "next_state": "D"}, "functions": {"Q": "IQ", "QN": "IQN"}}
