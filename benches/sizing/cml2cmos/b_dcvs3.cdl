* b_dcvs3: rppd stage of wider swing, a DCVS latch gated by op and on, output inverter
.SUBCKT b_dcvs3 INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, input pair and tail; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=5.5u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=5.5u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN2 op INN tail VSS sg13_lv_nmos m=1 w=10u l=0.2u ng=10
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=20.4u l=0.2u ng=16
* DCVS: pull-downs on op and on, cross-coupled PMOS; a falls with op
MN4 a op VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN5 b on VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MP4 a b VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MP5 b a VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
* output inverter and its twin on b
MP9 Y a VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN9 Y a VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
MP10 yd b VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN10 yd b VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=2
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_a a VSS 3.5f
Cw_b b VSS 3.5f
Cw_yd yd VSS 3.5f
.ENDS
