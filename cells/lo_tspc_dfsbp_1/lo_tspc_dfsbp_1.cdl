* lo_tspc_dfsbp_1: TSPC D flip-flop, rising edge, active-low preset (Q low while PRE_B is low)
.SUBCKT lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS
*.PININFO CLK:I D:I PRE_B:I Q:O Q_N:O VDD:B VSS:B
* stage 1
MP1 p1 CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP2 a D p1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 a PRE_B n1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN2 n1 D VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MP3 a PRE_B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
* stage 2
MP4 b CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN3 b a n2 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN4 n2 CLK VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* stage 3 and preset PMOS
MP5 c b VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP6 c PRE_B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN5 c b n3 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN6 n3 CLK VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* output buffers
MP7 Q c VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN7 Q c VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* Q_N from c through its own stage
MP10 cn c VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN10 cn c VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MP8 Q_N cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN8 Q_N cn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
