* b_pair3k: rppd stage, a second pair with PMOS loads, output inverter cross-coupled with its twin
.SUBCKT b_pair3k INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, input pair and tail; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=3.62u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=3.62u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN2 op INN tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=20.4u l=0.2u ng=16
* stage 2: pair on op and on with six bias units; xn falls with op
MN4 xn op tail2 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN5 xp on tail2 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN6 tail2 VBN VSS VSS sg13_lv_nmos m=1 w=30.6u l=0.2u ng=24
* loads: diodes and an equal cross-coupled pair
MP4 xn xn VDD VDD sg13_lv_pmos m=1 w=2.2u l=0.13u ng=2
MP5 xp xp VDD VDD sg13_lv_pmos m=1 w=2.2u l=0.13u ng=2
MP6 xn xp VDD VDD sg13_lv_pmos m=1 w=2.2u l=0.13u ng=2
MP7 xp xn VDD VDD sg13_lv_pmos m=1 w=2.2u l=0.13u ng=2
* output inverter and its twin on xp
MP9 Y xn VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN9 Y xn VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
MP10 yd xp VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN10 yd xp VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
* keepers between Y and yd; yd carries a copy of the divider's clock load
MP11 Y yd VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN11 Y yd VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP12 yd Y VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN12 yd Y VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
Cload_yd yd VSS 7f
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_tail2 tail2 VSS 3.5f
Cw_xn xn VSS 3.5f
Cw_xp xp VSS 3.5f
Cw_yd yd VSS 3.5f
.ENDS
