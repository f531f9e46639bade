Timing of the read by the dummy column, first study

* Two data columns of 16 asymmetric cells, each with its precharge-equaliser,
* write driver and sense amplifier, beside the dummy column's wired cores and
* its periphery. One data column stores a one and the other a zero in rows 0
* and 15, and the rows between store the opposite value. Word lines 0 and 15
* rise in turn from precharged lines. For each read the bench prints the time
* from the word line at 50% to the threshold inverter's output TRIGGER at 50%,
* the sense amplifier's net input at that moment for each value, with the
* reference pair weighted by weight, and the one's data line's fall rate over
* the timing line's over their first 50 mV. The cells read through the same
* devices, so that rate ratio moves with the ratio of their currents, which it
* equals but for the fixed ratio of the two lines' capacitances. Then it prints
* the longest time and the least net of each value over both reads.
* DB carries one sense amplifier's reference half, not the sixteen of the tile,
* so it falls faster here than in the tile, which raises the one's net and
* lowers the zero's. SE stays low, so the amplifiers only load their lines.

* Reference pair over the bit-line pair, the amplifier's as drawn
.param weight=0.15
.csparam weight={weight}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Data column storing a one in the read rows
xone0 bl1 blb1 wl0 vdd vss bitcell_asym
xone1 bl1 blb1 vss vdd vss bitcell_asym
xone2 bl1 blb1 vss vdd vss bitcell_asym
xone3 bl1 blb1 vss vdd vss bitcell_asym
xone4 bl1 blb1 vss vdd vss bitcell_asym
xone5 bl1 blb1 vss vdd vss bitcell_asym
xone6 bl1 blb1 vss vdd vss bitcell_asym
xone7 bl1 blb1 vss vdd vss bitcell_asym
xone8 bl1 blb1 vss vdd vss bitcell_asym
xone9 bl1 blb1 vss vdd vss bitcell_asym
xone10 bl1 blb1 vss vdd vss bitcell_asym
xone11 bl1 blb1 vss vdd vss bitcell_asym
xone12 bl1 blb1 vss vdd vss bitcell_asym
xone13 bl1 blb1 vss vdd vss bitcell_asym
xone14 bl1 blb1 vss vdd vss bitcell_asym
xone15 bl1 blb1 wl15 vdd vss bitcell_asym
xprecharge1 bl1 blb1 pchb vdd precharge
xdriver1 bl1 blb1 vss vss vss vdd vss write_driver
xsense1 bl1 blb1 d db vss dout1 vdd vss sense_amp

* Data column storing a zero in the read rows
xzero0 bl0 blb0 wl0 vdd vss bitcell_asym
xzero1 bl0 blb0 vss vdd vss bitcell_asym
xzero2 bl0 blb0 vss vdd vss bitcell_asym
xzero3 bl0 blb0 vss vdd vss bitcell_asym
xzero4 bl0 blb0 vss vdd vss bitcell_asym
xzero5 bl0 blb0 vss vdd vss bitcell_asym
xzero6 bl0 blb0 vss vdd vss bitcell_asym
xzero7 bl0 blb0 vss vdd vss bitcell_asym
xzero8 bl0 blb0 vss vdd vss bitcell_asym
xzero9 bl0 blb0 vss vdd vss bitcell_asym
xzero10 bl0 blb0 vss vdd vss bitcell_asym
xzero11 bl0 blb0 vss vdd vss bitcell_asym
xzero12 bl0 blb0 vss vdd vss bitcell_asym
xzero13 bl0 blb0 vss vdd vss bitcell_asym
xzero14 bl0 blb0 vss vdd vss bitcell_asym
xzero15 bl0 blb0 wl15 vdd vss bitcell_asym
xprecharge0 bl0 blb0 pchb vdd precharge
xdriver0 bl0 blb0 vss vss vss vdd vss write_driver
xsense0 bl0 blb0 d db vss dout0 vdd vss sense_amp

* Dummy column: its wired cores on the same word lines, and its periphery
xcores db d timing_bl timing wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 vdd vss array_dummy
xperiphery db d timing_bl timing pchb trigger vdd vss dummy_column

* Precharge until 0.3 ns, word line 0 from 0.4 ns to 1.6 ns, precharge again
* from 1.7 ns to 3.2 ns, word line 15 from 3.3 ns to 4.5 ns
vpchb pchb 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.7n {vdd} 1.75n 0 3.2n 0 3.25n {vdd} 4.6n {vdd})
vwl0 wl0 0 pwl(0 0 0.4n 0 0.45n {vdd} 1.6n {vdd} 1.65n 0)
vwl15 wl15 0 pwl(0 0 3.3n 0 3.35n {vdd} 4.5n {vdd} 4.55n 0)

* Stored data: a one and a zero in the read rows, the opposite between them
.ic v(xone0.q)={vdd} v(xone0.qb)=0 v(xzero0.q)=0 v(xzero0.qb)={vdd}
.ic v(xone1.q)=0 v(xone1.qb)={vdd} v(xzero1.q)={vdd} v(xzero1.qb)=0
.ic v(xone2.q)=0 v(xone2.qb)={vdd} v(xzero2.q)={vdd} v(xzero2.qb)=0
.ic v(xone3.q)=0 v(xone3.qb)={vdd} v(xzero3.q)={vdd} v(xzero3.qb)=0
.ic v(xone4.q)=0 v(xone4.qb)={vdd} v(xzero4.q)={vdd} v(xzero4.qb)=0
.ic v(xone5.q)=0 v(xone5.qb)={vdd} v(xzero5.q)={vdd} v(xzero5.qb)=0
.ic v(xone6.q)=0 v(xone6.qb)={vdd} v(xzero6.q)={vdd} v(xzero6.qb)=0
.ic v(xone7.q)=0 v(xone7.qb)={vdd} v(xzero7.q)={vdd} v(xzero7.qb)=0
.ic v(xone8.q)=0 v(xone8.qb)={vdd} v(xzero8.q)={vdd} v(xzero8.qb)=0
.ic v(xone9.q)=0 v(xone9.qb)={vdd} v(xzero9.q)={vdd} v(xzero9.qb)=0
.ic v(xone10.q)=0 v(xone10.qb)={vdd} v(xzero10.q)={vdd} v(xzero10.qb)=0
.ic v(xone11.q)=0 v(xone11.qb)={vdd} v(xzero11.q)={vdd} v(xzero11.qb)=0
.ic v(xone12.q)=0 v(xone12.qb)={vdd} v(xzero12.q)={vdd} v(xzero12.qb)=0
.ic v(xone13.q)=0 v(xone13.qb)={vdd} v(xzero13.q)={vdd} v(xzero13.qb)=0
.ic v(xone14.q)=0 v(xone14.qb)={vdd} v(xzero14.q)={vdd} v(xzero14.qb)=0
.ic v(xone15.q)={vdd} v(xone15.qb)=0 v(xzero15.q)=0 v(xzero15.qb)={vdd}

.control
set noaskquit
tran 10p 4.6n 0 10p

* Levels from the supply
let supply = v(vdd)[0]
let half = supply/2

* Read of row 0
meas tran wl_row0 when v(wl0)=half rise=1
meas tran trigger_row0 when v(trigger)=half rise=1
let delay_row0_ns = (trigger_row0 - wl_row0)*1e9
print delay_row0_ns
meas tran bl1_row0 find v(bl1) at=$&trigger_row0
meas tran blb1_row0 find v(blb1) at=$&trigger_row0
meas tran bl0_row0 find v(bl0) at=$&trigger_row0
meas tran blb0_row0 find v(blb0) at=$&trigger_row0
meas tran d_row0 find v(d) at=$&trigger_row0
meas tran db_row0 find v(db) at=$&trigger_row0
let net1_row0_mv = ((bl1_row0 + weight*d_row0) - (blb1_row0 + weight*db_row0))*1000
let net0_row0_mv = ((blb0_row0 + weight*db_row0) - (bl0_row0 + weight*d_row0))*1000
print net1_row0_mv net0_row0_mv
meas tran start_data_row0 find v(blb1) at=$&wl_row0
meas tran start_timing_row0 find v(timing) at=$&wl_row0
let level_data_row0 = start_data_row0 - 0.05
let level_timing_row0 = start_timing_row0 - 0.05
meas tran fall_data_row0 when v(blb1)=level_data_row0 fall=1 td=0.3n
meas tran fall_timing_row0 when v(timing)=level_timing_row0 fall=1 td=0.3n
let rate_ratio_row0 = (fall_timing_row0 - wl_row0)/(fall_data_row0 - wl_row0)
print rate_ratio_row0

* Read of row 15
meas tran wl_row15 when v(wl15)=half rise=1
meas tran trigger_row15 when v(trigger)=half rise=2
let delay_row15_ns = (trigger_row15 - wl_row15)*1e9
print delay_row15_ns
meas tran bl1_row15 find v(bl1) at=$&trigger_row15
meas tran blb1_row15 find v(blb1) at=$&trigger_row15
meas tran bl0_row15 find v(bl0) at=$&trigger_row15
meas tran blb0_row15 find v(blb0) at=$&trigger_row15
meas tran d_row15 find v(d) at=$&trigger_row15
meas tran db_row15 find v(db) at=$&trigger_row15
let net1_row15_mv = ((bl1_row15 + weight*d_row15) - (blb1_row15 + weight*db_row15))*1000
let net0_row15_mv = ((blb0_row15 + weight*db_row15) - (bl0_row15 + weight*d_row15))*1000
print net1_row15_mv net0_row15_mv
meas tran start_data_row15 find v(blb1) at=$&wl_row15
meas tran start_timing_row15 find v(timing) at=$&wl_row15
let level_data_row15 = start_data_row15 - 0.05
let level_timing_row15 = start_timing_row15 - 0.05
meas tran fall_data_row15 when v(blb1)=level_data_row15 fall=1 td=3.2n
meas tran fall_timing_row15 when v(timing)=level_timing_row15 fall=1 td=3.2n
let rate_ratio_row15 = (fall_timing_row15 - wl_row15)/(fall_data_row15 - wl_row15)
print rate_ratio_row15

* Longest time and least nets over both reads
let delay_ns = delay_row0_ns
if delay_row15_ns gt delay_ns
  let delay_ns = delay_row15_ns
end
let net0_mv = net0_row0_mv
if net0_row15_mv lt net0_mv
  let net0_mv = net0_row15_mv
end
let net1_mv = net1_row0_mv
if net1_row15_mv lt net1_mv
  let net1_mv = net1_row15_mv
end
print delay_ns net0_mv net1_mv
.endc

.end
