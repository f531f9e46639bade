Write trip of the asymmetric bit cell

* One cell storing a one for the write through BL
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl_one bl_one 0 {vdd}
vblb_one blb_one 0 {vdd}
xone bl_one blb_one wl vdd vss bitcell_asym

* One cell storing a zero for the write through BLB
vbl_zero bl_zero 0 {vdd}
vblb_zero blb_zero 0 {vdd}
xzero bl_zero blb_zero wl vdd vss bitcell_asym

* Start each sweep from the stored state
.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

.control
set noaskquit
op

* Keep the supply in the plot of constants, which every later plot can read
setplot const
let supply = op1.v(vdd)
let half = supply/2

* Refuse a cell that didn't start in its state
let lost = (op1.v(xone.q) lt half) + (op1.v(xzero.qb) lt half)
if lost gt 0
  echo "writetrip: $&lost cells did not start in their state, so no trip is printed"
else

  * Sweep BL down and find where QB is pulled up
  * Each step of the sweep starts from the last solution, so the cell keeps its one until
  * the state vanishes, and QB then jumps to the supply.
  dc vbl_one $&supply 0 -1m
  let written = v(xone.qb) gt half
  let points = length(written)
  let flips = floor(mean(abs(written[1,points-1] - written[0,points-2]))*(points - 1) + 0.5)
  if flips eq 1
    meas dc trip when v(xone.qb)=$&half rise=1
    let trip_bl_mv = trip*1000
    print trip_bl_mv
  else
    echo "writetrip: QB crossed half the supply $&flips times down to BL at 0 V, so no trip is printed"
  end
  setplot const

  * Sweep BLB down and find where Q is pulled up
  dc vblb_zero $&supply 0 -1m
  let written = v(xzero.q) gt half
  let points = length(written)
  let flips = floor(mean(abs(written[1,points-1] - written[0,points-2]))*(points - 1) + 0.5)
  if flips eq 1
    meas dc trip when v(xzero.q)=$&half rise=1
    let trip_blb_mv = trip*1000
    print trip_blb_mv
  else
    echo "writetrip: Q crossed half the supply $&flips times down to BLB at 0 V, so no trip is printed"
  end
end
.endc
.end
