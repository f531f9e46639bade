Write through the registered write driver

* One column of 16 asymmetric cells with its precharge-equaliser, write driver
* and the sense amplifier's bit-line input pair as load. Row 0 is written with
* a zero over a one, then with a one over the zero. DIN is set up before each
* rising CLK edge and changed 0.1 ns after it, so only a registered value can
* write. The bench prints each write's time from the word line at 50% until
* the node that the driven bit line pulls down passes half the supply, and
* flips, the number of the two writes that turned the cell over.

.option klu

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Column
xprecharge bl blb pchb vdd precharge
xdriver bl blb din clk wen vdd vss write_driver
xload vdd bl vdd blb vss vss sample_matched_pair
xcell0 bl blb wl0 vdd vss bitcell_asym
xcell1 bl blb vss vdd vss bitcell_asym
xcell2 bl blb vss vdd vss bitcell_asym
xcell3 bl blb vss vdd vss bitcell_asym
xcell4 bl blb vss vdd vss bitcell_asym
xcell5 bl blb vss vdd vss bitcell_asym
xcell6 bl blb vss vdd vss bitcell_asym
xcell7 bl blb vss vdd vss bitcell_asym
xcell8 bl blb vss vdd vss bitcell_asym
xcell9 bl blb vss vdd vss bitcell_asym
xcell10 bl blb vss vdd vss bitcell_asym
xcell11 bl blb vss vdd vss bitcell_asym
xcell12 bl blb vss vdd vss bitcell_asym
xcell13 bl blb vss vdd vss bitcell_asym
xcell14 bl blb vss vdd vss bitcell_asym
xcell15 bl blb vss vdd vss bitcell_asym

* Two cycles of 3 ns: CLK rises at 1 ns and 4 ns, the word line and WEN follow.
* An edge at 0.3 ns loads a one first, so that the register turns over at each
* write's edge at every corner, whatever state it powered up in.
vclk clk 0 pwl(0 0 0.3n 0 0.35n {vdd} 0.6n {vdd} 0.65n 0 1n 0 1.05n {vdd} 2.7n {vdd} 2.75n 0 4n 0 4.05n {vdd} 5.7n {vdd} 5.75n 0)
vpchb pchb 0 pwl(0 0 0.9n 0 0.95n {vdd} 2.8n {vdd} 2.85n 0 3.9n 0 3.95n {vdd} 5.8n {vdd} 5.85n 0)
vwen wen 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.6n {vdd} 2.65n 0 4.1n 0 4.15n {vdd} 5.6n {vdd} 5.65n 0)
vwl0 wl0 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.6n {vdd} 2.65n 0 4.1n 0 4.15n {vdd} 5.6n {vdd} 5.65n 0)

* DIN: a one for the loading edge, a zero before the first write's edge, a one
* 0.1 ns after it, a zero 0.1 ns after the second
vdin din 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0 1.125n 0 1.15n {vdd} 4.125n {vdd} 4.15n 0)

* Row 0 holds a one, and the other rows alternate
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

.control
set noaskquit
* Run at the largest step that held every figure to 1% (Budget guide,
* section Time steps of the benches)
tran 20p 6.5n 0 20p

* Levels from the supply
let supply = v(vdd)[0]
let half = supply/2

* Count the writes that turned the cell over, each read once the word line is down.
* A write counts only if the cell held the other value before it.
meas tran q_before find v(xcell0.q) at=0.95n
meas tran q_after_zero find v(xcell0.q) at=3.8n
meas tran q_after_one find v(xcell0.q) at=6.45n
let flips = (q_before gt half)*(q_after_zero lt half) + (q_after_zero lt half)*(q_after_one gt half)
print flips

* Time each write from the word line at 50% until the driven node passes half the supply
if flips eq 2
  meas tran wl_first when v(wl0)=$&half rise=1
  meas tran q_fall when v(xcell0.q)=$&half fall=1
  meas tran wl_second when v(wl0)=$&half rise=2
  meas tran qb_fall when v(xcell0.qb)=$&half fall=1
  let write0_ns = (q_fall - wl_first)*1e9
  let write1_ns = (qb_fall - wl_second)*1e9
  print write0_ns write1_ns
else
  echo "write: $&flips of 2 writes turned the cell over, so no write time is printed"
end
.endc

.end
