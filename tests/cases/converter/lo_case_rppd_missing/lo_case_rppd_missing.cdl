* lo_case_rppd_missing: only one of the two rppd loads that params.toml lists
.SUBCKT lo_case_rppd_missing INP INN VBN VDD VSS
XR1 VDD on VDD rppd w=0.5u l=3.62u b=0 m=1
MN1 on INP tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=15
MN2 op INN tail VSS sg13_lv_nmos m=1 w=12u l=0.2u ng=15
MN3 tail VBN VSS VSS sg13_lv_nmos m=1 w=15.3u l=0.2u ng=18
.ENDS
