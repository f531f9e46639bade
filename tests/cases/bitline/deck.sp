Read of a small array, a case of the bit-line hand check

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Array
xarray bl0 blb0 bl1 blb1 wl0 wl1 vdd vss array16

* Precharge through kit PMOS, off during each read
vpchb pchb 0 pwl(0n 0 0.05n 0 0.075n {vdd})
xpbl0 bl0 pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpblb0 blb0 pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpbl1 bl1 pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpblb1 blb1 pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Word lines
vwl0 wl0 0 pulse(0 {vdd} 0.1n 0.05n 0.05n 0.45n 10n)
vwl1 wl1 0 0

.control
set noaskquit
tran 5p 0.7n
meas tran wl_row0 when v(wl0)=0.6 rise=1
meas tran fall_zero_row0_column0 when v(bl0)=1.1 fall=1 td=0.1n
meas tran fall_zero_row0_column1 when v(bl1)=1.1 fall=1 td=0.1n
.endc
.end
