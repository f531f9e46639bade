# PDR l is inf: a size must be a finite number of um

[bitcell_sym]
status = "provisional"
reason = "test case"

[bitcell_sym.PUL]
device = "sg13_lv_pmos"
w = 0.15
l = 0.13

[bitcell_sym.PUR]
device = "sg13_lv_pmos"
w = 0.15
l = 0.13

[bitcell_sym.PDL]
device = "sg13_lv_nmos"
w = 0.3
l = 0.13

[bitcell_sym.PDR]
device = "sg13_lv_nmos"
w = 0.3
l = inf

[bitcell_sym.PGL]
device = "sg13_lv_nmos"
w = 0.15
l = 0.13

[bitcell_sym.PGR]
device = "sg13_lv_nmos"
w = 0.15
l = 0.13
