# lm_notch_1 generator call
CALL = {"order": {"N": "Y MN0:A n1 MN1:B VSS", "P": "Y MP0:A VDD MP1:A Y"}, "widen": 1}
