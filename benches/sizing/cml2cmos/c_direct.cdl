* c_direct: as c_ota6 without ya/yb: a weak latch on s2p/s2n and Y straight from s2n
.SUBCKT c_direct INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, pair and tail; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=3.66u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=3.66u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=12
MN2 op INN tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=12
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=25.5u l=0.2u ng=20
* mirror-loaded amplifiers, one for each sense
MN71 s2p on t7 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN72 d7 op t7 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP71 d7 d7 VDD VDD sg13_lv_pmos m=1 w=4.5u l=0.13u ng=4
MP72 s2p d7 VDD VDD sg13_lv_pmos m=1 w=4.5u l=0.13u ng=4
MN73 t7 VBN VSS VSS sg13_lv_nmos m=1 w=30.6u l=0.2u ng=24
MN81 s2n op t8 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN82 d8 on t8 VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP81 d8 d8 VDD VDD sg13_lv_pmos m=1 w=4.5u l=0.13u ng=4
MP82 s2n d8 VDD VDD sg13_lv_pmos m=1 w=4.5u l=0.13u ng=4
MN83 t8 VBN VSS VSS sg13_lv_nmos m=1 w=30.6u l=0.2u ng=24
* weak latch on the amplifier outputs
MP51 s2p s2n VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN51 s2p s2n VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP52 s2n s2p VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN52 s2n s2p VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* output inverter on s2n and its twin on s2p
MP13 Y s2n VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN13 Y s2n VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MP14 yd s2p VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN14 yd s2p VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_d7 d7 VSS 3.5f
Cw_t7 t7 VSS 3.5f
Cw_s2p s2p VSS 3.5f
Cw_d8 d8 VSS 3.5f
Cw_t8 t8 VSS 3.5f
Cw_s2n s2n VSS 3.5f
.ENDS
