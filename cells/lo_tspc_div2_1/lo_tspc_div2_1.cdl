* lo_tspc_div2_1: TSPC divide-by-2, Q toggles at each rising CLK edge; PRE_B low holds Q low
* D is taken from c, the unbuffered Q_N, so the load on Q_N stays out of the loop.
* Fingers of a series stack are separate stacks (suffix A and B) with their own middle nets.
.SUBCKT lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS
*.PININFO CLK:I PRE_B:I Q:O Q_N:O VDD:B VSS:B
* stage 1
MP1A p1a CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP2A a c p1a VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1B p1b CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP2B a c p1b VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 a PRE_B n1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN2 n1 c VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MP3 a PRE_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* stage 2
MP4 b CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN3A b a n2a VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN4A n2a CLK VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN3B b a n2b VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN4B n2b CLK VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* stage 3 and preset PMOS
MP5 c b VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=2
MP6 c PRE_B VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN5A c b n3a VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN6A n3a CLK VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN5B c b n3b VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MN6B n3b CLK VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
* output buffers: Q_N from c through cn, Q from cn through y, so neither output's load reaches c or the other
MP10 cn c VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN10 cn c VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MP8 Q_N cn VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MN8 Q_N cn VSS VSS sg13_lv_nmos m=1 w=1.04u l=0.13u ng=2
MP11 y cn VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN11 y cn VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MP7 Q y VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MN7 Q y VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
.ENDS
