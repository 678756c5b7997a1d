* lm_latch_core: cross-coupled inverter pair
.SUBCKT lm_latch_core q qb VDD VSS
*.PININFO q:B qb:B VDD:B VSS:B
MN1 q qb VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP1 q qb VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN2 qb q VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 qb q VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
