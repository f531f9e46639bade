* Two rows of two columns, a case of the bit-line hand check
* BL[1] carries more wiring than BL[0], and each line has one access device per row.
.subckt array16 BL[0] BLB[0] BL[1] BLB[1] WL[0] WL[1] VDD VSS
X0 BL[0] WL[0] xrow0_column0_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 BL[0] WL[1] xrow1_column0_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 xrow0_column0_qb WL[0] BLB[0] VSS sg13_lv_nmos ad=56.55f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X3 xrow1_column0_qb WL[1] BLB[0] VSS sg13_lv_nmos ad=56.55f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X4 BL[1] WL[0] xrow0_column1_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X5 BL[1] WL[1] xrow1_column1_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X6 xrow0_column1_qb WL[0] BLB[1] VSS sg13_lv_nmos ad=56.55f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X7 xrow1_column1_qb WL[1] BLB[1] VSS sg13_lv_nmos ad=56.55f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X8 xrow0_column0_q xrow0_column0_qb VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
C0 BL[0] VSS 1f
C1 BL[0] VDD 0.5f
C2 WL[0] BL[0] 0.1f
C3 BL[1] VSS 2f
C4 VDD BL[1] 1f
C5 BL[1] BLB[1] 0.25f
C6 BLB[0] VSS 3f
C7 xrow0_column0_q VSS 0.2f
.ends array16
