# lm_saff_1 generator call
# The placer's own orders stay undecided, so the sticks fix one: the D inverter beside MN4, the sense
# stage, the set inverter, the QN half of the latch, the reset inverter and the Q half. The routing
# needs far more conflicts than the default budget.
CALL = {
    "order": {
        "N": "VSS MN0:D d_bar"
             " | right MN4:d_bar foot MN6.0:CLK VSS MN6.1:CLK foot MN3:D left MN1:reset_bar set_bar"
             " | left MN5:VDD right MN2:set_bar reset_bar"
             " | VSS MN7:set_bar set"
             " | QN MN12:set VSS MN14:Q qn_down MN13:reset_bar QN"
             " | VSS MN8:reset_bar reset"
             " | Q MN9:reset VSS MN11:QN q_down MN10:set_bar Q",
        "P": "VDD MP0:D d_bar"
             " | reset_bar MP2:CLK VDD MP1:CLK set_bar"
             " | set_bar MP3:reset_bar VDD MP4:set_bar reset_bar"
             " | VDD MP5:set_bar set"
             " | QN MP12:set qn_up MP11:Q VDD MP10:reset_bar QN"
             " | VDD MP6:reset_bar reset"
             " | Q MP9:reset q_up MP8:QN VDD MP7:set_bar Q",
    },
    "widen": 0,
    "probe": 4000,
    "work": 4000,
    "polish": 50,
}

# Liberty register and outputs: Q and QN follow D on the rising CLK edge
LIBERTY = {"ff": {"clocked_on": "CLK", "next_state": "D"}, "functions": {"Q": "IQ", "QN": "IQN"}}
