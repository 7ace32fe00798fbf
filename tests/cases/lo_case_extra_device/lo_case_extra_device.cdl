* MN2 takes no parameter in params.toml
.SUBCKT lo_case_extra_device A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN1 Y A n1 VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN2 n1 A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
.ENDS
