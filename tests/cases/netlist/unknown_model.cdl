* lm_case_inv: a model the generator does not draw
.SUBCKT lm_case_inv A Y VDD VSS
MN0 Y A VSS VSS nch_case m=1 w=0.40u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
.ENDS
