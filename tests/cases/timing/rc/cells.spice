* Flat RC netlist with VSS pieces on both sides of the large limit
.subckt array16 BL[0] WL[0] VDD VSS
X0 BL[0] WL[0] q VSS__a sg13_lv_nmos w=0.15u l=0.13u
Rw0 VSS VSS__a 9999.9
Rw1 VSS__a VSS__b 10000
Rw2 VSS__b VSS 3.5e+07
Rw3 VSS__b VSS__c 2e+07
Rw4 BL[0] BL[0]__a 25
Rw5 VSS VDD 1e12
Cw0 BL[0] VSS 1.5e-15
Cw1 q VSS__a 2e-17
.ends array16
