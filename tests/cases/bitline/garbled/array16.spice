* A capacitor without a value, a case of the bit-line hand check
.subckt array16 BL[0] BLB[0] BL[1] BLB[1] WL[0] WL[1] VDD VSS
X0 BL[0] WL[0] xrow0_column0_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
C0 BL[0] VSS many
.ends array16
