# PGL carries a multiplier m, which the reader does not know.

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
l = 0.13

[bitcell_sym.PGL]
device = "sg13_lv_nmos"
w = 0.15
l = 0.13
m = 2

[bitcell_sym.PGR]
device = "sg13_lv_nmos"
w = 0.15
l = 0.13
