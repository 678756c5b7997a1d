* lm_saff_1 before its repair: Q and QN driven only while CLK is high, then held by 0.30 um keepers
* (the schematic of commit 5e185c5, each M device written as an X call for ngspice)
.SUBCKT lm_saff_1 CLK D Q QN VDD VSS
XMN0 d_bar D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP0 d_bar D VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
XMP1 set_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP2 reset_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP3 set_bar reset_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP4 reset_bar set_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN1 set_bar reset_bar left VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
XMN2 reset_bar set_bar right VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
XMN3 left D foot VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
XMN4 right d_bar foot VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
XMN5 left VDD right VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMN6 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.20u l=0.13u ng=2
XMN7 set set_bar VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP5 set set_bar VDD VDD sg13_lv_pmos m=1 w=0.65u l=0.13u ng=1
XMN8 reset reset_bar VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP6 reset reset_bar VDD VDD sg13_lv_pmos m=1 w=0.65u l=0.13u ng=1
XMP7 Q set_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN9 Q reset VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
XMP8 q_up QN VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP9 Q reset q_up VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN10 Q set_bar q_down VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMN11 q_down QN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP10 QN reset_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN12 QN set VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
XMP11 qn_up Q VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP12 QN set qn_up VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN13 QN reset_bar qn_down VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMN14 qn_down Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
