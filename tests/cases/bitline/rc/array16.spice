* One column cut into pieces, a case of the bit-line hand check
* BL[0] runs through two pieces, and BLB[0], whose name begins with BL, has pieces of its own.
.subckt array16 BL[0] BLB[0] WL[0] VDD VSS
X0 BL[0]__label0xt0 WL[0]__label3xt1 q__a_92_263t0 VSS__label5xt4 sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 qb__a_71_223t0 WL[0]__label3xt0 BLB[0]__label1xt0 VSS__label5xt5 sg13_lv_nmos ad=56.55f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
Rw0 BL[0] BL[0]__label0xn1 12.5
Rw1 BL[0]__label0xn1 BL[0]__label0xt0 13.6
Rw2 BLB[0] BLB[0]__label1xt0 26.3
Cw0 BL[0] VSS 1f
Cw1 BL[0]__label0xn1 VSS 0.5f
Cw2 BL[0]__label0xt0 WL[0]__label3xt1 0.25f
Cw3 BL[0]__label0xt0 BL[0]__label0xn1 4f
Cw4 BLB[0]__label1xt0 VSS 2f
Cw5 BLB[0]__label1xt0 BL[0]__label0xt0 0.125f
.ends array16
