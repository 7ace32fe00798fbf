* today: lo_cml2cmos_1 as committed, with the wiring its first layout extracted
.SUBCKT today INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, input pair and tail; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=3.62u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=3.62u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=10
MN2 op INN tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=10
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=15.3u l=0.2u ng=12
* hysteresis pair on its own tail
MN4 on op ltail VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN5 op on ltail VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN6 ltail VBN VSS VSS sg13_lv_nmos m=1 w=5.1u l=0.2u ng=4
* stage 2: two mirrors of opposite sense, s2p high with op, s2n with on
MP71 m7 m7 VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
MP72 s2p m7 VDD VDD sg13_lv_pmos m=1 w=6.4u l=0.13u ng=8
MN71 m7 op VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
MN72 s2p on VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=4
MP81 m8 m8 VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
MP82 s2n m8 VDD VDD sg13_lv_pmos m=1 w=6.4u l=0.13u ng=8
MN81 m8 on VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
MN82 s2n op VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=4
* inverters, with a weak cross-coupled pair that aligns the two paths
MP9 yb s2p VDD VDD sg13_lv_pmos m=1 w=3.8u l=0.13u ng=4
MN9 yb s2p VSS VSS sg13_lv_nmos m=1 w=3.4u l=0.13u ng=4
MP10 ya s2n VDD VDD sg13_lv_pmos m=1 w=3.8u l=0.13u ng=4
MN10 ya s2n VSS VSS sg13_lv_nmos m=1 w=3.4u l=0.13u ng=4
MP11 yb ya VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN11 yb ya VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP12 ya yb VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN12 ya yb VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
* output inverter, and its twin on ya that keeps both paths equally loaded
MP13 Y yb VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=2
MN13 Y yb VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=2
MP14 yd ya VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=2
MN14 yd ya VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=2
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_ltail ltail VSS 2.5f
Cw_m7 m7 VSS 3.3f
Cw_m8 m8 VSS 3.3f
Cw_s2p s2p VSS 4f
Cw_s2n s2n VSS 4f
Cw_yb yb VSS 4.3f
Cw_ya ya VSS 4.3f
.ENDS
