# lm_mux2_1 generator call
CALL = {
    "order": {
        "N": "sb MN0:S VSS MN3:A1 n1 MN4:S mid MN2:sb n0 MN1:A0 VSS MN5:mid X",
        "P": "sb MP0:S VDD MP3:A1 p1 MP4:sb mid MP2:S p0 MP1:A0 VDD MP5:mid X",
    },
    "split": False,
    "work": 40,
    "spread": 60,
}
