* b_pload3: PMOS-loaded input pair, inverter pair with keepers, output inverter
.SUBCKT b_pload3 INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: input pair and tail; op rises with INP
MN1 on INP tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=12
MN2 op INN tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=12
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=20.4u l=0.2u ng=16
* loads: diodes set the common mode near the inverter trip, the cross-coupled pair adds gain
MP1 on on VDD VDD sg13_lv_pmos m=1 w=4u l=0.13u ng=4
MP2 op op VDD VDD sg13_lv_pmos m=1 w=4u l=0.13u ng=4
MP3 on op VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MP4 op on VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
* inverter pair with keepers
MP5 yb op VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MN5 yb op VSS VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=2
MP6 ya on VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MN6 ya on VSS VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=2
MP7 yb ya VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN7 yb ya VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP8 ya yb VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN8 ya yb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* output inverter and its twin on ya
MP9 Y yb VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN9 Y yb VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
MP10 yd ya VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN10 yd ya VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_yb yb VSS 3.5f
Cw_ya ya VSS 3.5f
Cw_yd yd VSS 3.5f
.ENDS
