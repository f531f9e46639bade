* Cell whose pull-downs name no kit model, so ngspice fails
.subckt bitcell_asym BL BLB WL VDD VSS
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPDL Q QB VSS VSS sg13_lv_nfet w=0.15u l=0.13u ng=1
XPDR QB Q VSS VSS sg13_lv_nfet w=0.18u l=0.13u ng=1
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
.ends bitcell_asym
