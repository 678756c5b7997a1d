# lm_einvn_1 generator call
CALL = {
    "order": {
        "N": "te MN0:TE_B VSS MN1A:A n1a MN2A:te Z MN2B:te n1b MN1B:A VSS",
        "P": "te MP0:TE_B VDD MP1A:A p1a MP2A:TE_B Z MP2B:TE_B p1b MP1B:A VDD",
    },
    "split": False,
    "pin_length": 3,
    "probe": 100,
    "work": 500,
    "polish": 100,
}

# Liberty function of each output; Z is driven while TE_B is low
LIBERTY = {"functions": {"Z": "!A"}, "three_state": {"Z": "TE_B"}}
