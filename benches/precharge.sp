Precharge of one column after a full-swing write

* One column of 16 asymmetric cells with its precharge-equaliser, write driver
* and the sense amplifier's bit-line input pair as load. The write driver pulls
* BL to VSS while row 0 is written to a zero, then PCHB falls and the bench
* times the precharge from PCHB at 50% until both lines are within 5% of the
* supply and within 10 mV of each other.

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

* Controls: precharge off, a write of a zero into row 0, precharge on at 2.3 ns
vpchb pchb 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.3n {vdd} 2.35n 0)
vclk clk 0 pwl(0 0 0.6n 0 0.65n {vdd} 2.2n {vdd} 2.25n 0)
vdin din 0 0
vwen wen 0 pwl(0 0 0.7n 0 0.75n {vdd} 2.1n {vdd} 2.15n 0)
vwl0 wl0 0 pwl(0 0 0.7n 0 0.75n {vdd} 2.0n {vdd} 2.05n 0)

* Row 0 holds a one, which the write turns over, and the other rows alternate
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
tran 10p 4.3n 0 10p

* Levels from the supply
let supply = v(vdd)[0]
let half = supply/2

* Refuse a write that left BL above 5% of the supply before precharge
meas tran bl_written find v(bl) at=2.29n
meas tran pchb_fall when v(pchb)=$&half fall=1
if bl_written gt 0.05*supply
  echo "precharge: BL stood at $&bl_written V before precharge, not a full-swing write, so no time is printed"
else

  * Take the least margin of the three settling conditions
  * A continuous margin, unlike a 0/1 flag, places the settling time between
  * time points, so the figure does not move with the time step.
  let bl_margin = v(bl) - 0.95*supply
  let blb_margin = v(blb) - 0.95*supply
  let match_margin = 0.01 - abs(v(bl) - v(blb))
  let line_margin = (bl_margin + blb_margin - abs(bl_margin - blb_margin))/2
  let margin = (line_margin + match_margin - abs(line_margin - match_margin))/2

  * Find the last time the margin turns positive, once it ends positive
  meas tran final find margin at=4.29n
  if final lt 0
    echo "precharge: the lines were not within 5% of the supply and 10 mV of each other by the end of the run"
  else
    meas tran settled_at when margin=0 rise=last
    let precharge_ns = (settled_at - pchb_fall)*1e9
    print precharge_ns
  end
end
.endc

.end
