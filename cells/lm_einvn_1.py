# lm_einvn_1 generator call
CALL = {
    "order": {
        "N": "VSS MN1A:A n1a MN2A:te Z MN2B:te n1b MN1B:A VSS MN0:TE_B te",
        "P": "VDD MP1A:A p1a MP2A:TE_B Z MP2B:TE_B p1b MP1B:A VDD MP0:TE_B te",
    },
    "split": False,
    "work": 10,
}
