* lo_case_fixed_bad: a fixed device with no fingers
.SUBCKT lo_case_fixed_bad A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN1 Y A n1 VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN2 n1 A VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
.ENDS
