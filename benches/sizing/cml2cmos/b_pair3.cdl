* b_pair3: rppd stage, a second pair with latching PMOS loads, output inverter
.SUBCKT b_pair3 INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, input pair and tail; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=3.62u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=3.62u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN2 op INN tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=20.4u l=0.2u ng=16
* stage 2: pair on op and on; xn falls with op
MN4 xn op tail2 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN5 xp on tail2 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN6 tail2 VBN VSS VSS sg13_lv_nmos m=1 w=10.2u l=0.2u ng=8
* loads: diodes and a wider cross-coupled pair, so the stage latches
MP4 xn xn VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MP5 xp xp VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MP6 xn xp VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MP7 xp xn VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
* output inverter and its twin on xp
MP9 Y xn VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN9 Y xn VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
MP10 yd xp VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN10 yd xp VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_tail2 tail2 VSS 3.5f
Cw_xn xn VSS 3.5f
Cw_xp xp VSS 3.5f
Cw_yd yd VSS 3.5f
.ENDS
