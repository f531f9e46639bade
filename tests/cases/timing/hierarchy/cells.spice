* Two cores of two devices each, with one inner net
.subckt core BL WL VDD VSS
XA BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB Q BL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends core
.subckt array16 BL[0] BL[1] WL[0] VDD VSS
Xrow0_column0 BL[0] WL[0] VDD VSS core
Xrow0_column1 BL[1] WL[0] VDD VSS core
.ends array16
