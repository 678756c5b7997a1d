# lm_mux2_1 generator call
CALL = {
    "order": {
        "N": "X MN5:mid VSS MN1:A0 n0 MN2:sb mid MN4:S n1 MN3:A1 VSS MN0:S sb",
        "P": "X MP5:mid VDD MP1:A0 p0 MP2:S mid MP4:sb p1 MP3:A1 VDD MP0:S sb",
    },
    "nets": ["sb", "A1", "S", "mid", "A0", "X"],
    "widen": 0,
}
