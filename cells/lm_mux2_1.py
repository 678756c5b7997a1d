# lm_mux2_1 generator call
CALL = {
    "order": {"N": "MN5 MN1 MN2 MN4 MN3 MN0", "P": "MP5 MP1 MP2 MP4 MP3 MP0"},
    "nets": ["sb", "A1", "S", "mid", "A0", "X"],
    "widen": 0,
}
