* topo_a_fast: topo_a with six units and 1.5 times the devices in each stage-2 amplifier
.SUBCKT topo_a_fast INP INN VBN Y VDD VSS
*.PININFO INP:I INN:I VBN:I Y:O VDD:B VSS:B
* stage 1: rppd loads, input pair and the whole tail of four units; op rises with INP
XR1 VDD on VSS rppd w=0.5u l=3.62u b=0 m=1
XR2 VDD op VSS rppd w=0.5u l=3.62u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=8u l=0.2u ng=8
MN2 op INN tail VSS sg13_lv_nmos m=1 w=8u l=0.2u ng=8
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=20.4u l=0.2u ng=16
* stage 2, s2p: mirror of the op side against the on side, six units of its own
MN71 s2p on tp VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN72 dp op tp VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP71 dp dp VDD VDD sg13_lv_pmos m=1 w=9u l=0.13u ng=6
MP72 s2p dp VDD VDD sg13_lv_pmos m=1 w=9u l=0.13u ng=6
MN73 tp VBN VSS VSS sg13_lv_nmos m=1 w=30.6u l=0.2u ng=24
* stage 2, s2n: the same the other way
MN81 s2n op tn VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN82 dn on tn VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP81 dn dn VDD VDD sg13_lv_pmos m=1 w=9u l=0.13u ng=6
MP82 s2n dn VDD VDD sg13_lv_pmos m=1 w=9u l=0.13u ng=6
MN83 tn VBN VSS VSS sg13_lv_nmos m=1 w=30.6u l=0.2u ng=24
* inverters with weak cross-coupling
MP9 yb s2p VDD VDD sg13_lv_pmos m=1 w=3.4u l=0.13u ng=2
MN9 yb s2p VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=2
MP10 ya s2n VDD VDD sg13_lv_pmos m=1 w=3.4u l=0.13u ng=2
MN10 ya s2n VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=2
MP11 yb ya VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN11 yb ya VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP12 ya yb VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN12 ya yb VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
* output inverter and its twin on ya
MP13 Y yb VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=2
MN13 Y yb VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=2
MP14 yd ya VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.13u ng=2
MN14 yd ya VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=2
* wiring
Cw_op op VSS 10f
Cw_on on VSS 10f
Cw_tail tail VSS 10f
Cw_dp dp VSS 3.5f
Cw_dn dn VSS 3.5f
Cw_tp tp VSS 3.5f
Cw_tn tn VSS 3.5f
Cw_s2p s2p VSS 3.5f
Cw_s2n s2n VSS 3.5f
Cw_yb yb VSS 3.5f
Cw_ya ya VSS 3.5f
.ENDS
