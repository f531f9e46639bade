Butterfly of the asymmetric bit cell

* Cell in hold, word line raised for the read sweeps
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd vss bitcell_asym

* Force Q to QB plus the sweep, for the QB-side transfer curve
eq_of_qb q_follow 0 xcell.qb 0 1
vsweep_q q_sweep q_follow 0
rforce_q q_sweep xcell.q 1e-3

* Force QB to Q less the sweep, for the Q-side transfer curve
eqb_of_q qb_follow 0 xcell.q 0 1
vsweep_qb qb_follow qb_sweep 0
rforce_qb qb_sweep xcell.qb 1e15

.control
set noaskquit
op

* Keep the sweep limits in the plot of constants, which every later plot can read
setplot const
let supply = op1.v(vdd)
let low = -1.1*supply
let high = 1.1*supply
let level = 0

foreach condition hold read

  * Set the word line, low for hold and high for read
  let wordline = level*supply
  alter vwl dc = $&wordline

  * Sweep the QB-side curve with Q forced
  alter rforce_q = 1e-3
  alter rforce_qb = 1e15
  dc vsweep_q $&low $&high 2m
  set qb_side = $curplot

  * Sweep the Q-side curve with QB forced
  alter rforce_q = 1e15
  alter rforce_qb = 1e-3
  dc vsweep_qb $&low $&high 2m
  set q_side = $curplot

  * Compare the curves along each diagonal
  * Both sweeps step the same offset c = Q - QB, so the points of equal index lie on one
  * diagonal, and half the difference of Q + QB between the curves is the side of the square.
  setplot $qb_side
  let q_on_qb_side = v(xcell.q)
  let qb_on_qb_side = v(xcell.qb)
  let q_on_q_side = {$q_side}.v(xcell.q)
  let qb_on_q_side = {$q_side}.v(xcell.qb)
  let side = (q_on_qb_side + qb_on_qb_side - q_on_q_side - qb_on_q_side)/2

  * Keep only the diagonals whose ends lie within the rails
  * Past each stable point the curves run on outside the rails, and a cell that keeps one
  * state only has no crossing there to close its lobe.
  let inside = (q_on_qb_side ge 0)*(q_on_qb_side le supply)*(qb_on_qb_side ge 0)*(qb_on_qb_side le supply)
  let inside = inside*(q_on_q_side ge 0)*(q_on_q_side le supply)*(qb_on_q_side ge 0)*(qb_on_q_side le supply)
  let gap = abs(side)*inside
  wrdata {$condition}_curves.txt q_on_qb_side qb_on_qb_side q_on_q_side qb_on_q_side side

  * Count where the curves cross
  * Round the count, since a mean times a length is not always a whole number in floating point.
  let points = length(side)
  let above = side gt 0
  let turns = abs(above[1,points-1] - above[0,points-2])
  let crossings = floor(mean(turns)*(points - 1) + 0.5)
  let {$condition}_crossings = crossings
  print {$condition}_crossings

  * Take the largest square between the stable and metastable points
  if crossings eq 3
    meas dc first when side=0 cross=1
    meas dc middle when side=0 cross=2
    meas dc last when side=0 cross=3
    meas dc gap0 max gap from=$&first to=$&middle
    meas dc gap1 max gap from=$&middle to=$&last
    let {$condition}_snm0_mv = gap0*1000
    let {$condition}_snm1_mv = gap1*1000
    foreach order 1 2 3
      meas dc q_at find q_on_qb_side when side=0 cross=$order
      meas dc qb_at find qb_on_qb_side when side=0 cross=$order
      let {$condition}_cross{$order}_q_mv = q_at*1000
      let {$condition}_cross{$order}_qb_mv = qb_at*1000
      print {$condition}_cross{$order}_q_mv {$condition}_cross{$order}_qb_mv
    end
    print {$condition}_snm0_mv {$condition}_snm1_mv
  end

  * Give a lost state a square of zero
  if crossings eq 1
    meas dc only when side=0 cross=1
    meas dc q_at find q_on_qb_side when side=0 cross=1
    meas dc qb_at find qb_on_qb_side when side=0 cross=1
    let {$condition}_cross1_q_mv = q_at*1000
    let {$condition}_cross1_qb_mv = qb_at*1000
    print {$condition}_cross1_q_mv {$condition}_cross1_qb_mv
    if only lt 0
      meas dc gap0 max gap from=$&only to=$&high
      let {$condition}_snm0_mv = gap0*1000
      let {$condition}_snm1_mv = 0
      echo "butterfly: $condition keeps only the zero state"
    else
      meas dc gap1 max gap from=$&low to=$&only
      let {$condition}_snm0_mv = 0
      let {$condition}_snm1_mv = gap1*1000
      echo "butterfly: $condition keeps only the one state"
    end
    print {$condition}_snm0_mv {$condition}_snm1_mv
  end

  if crossings ne 1
    if crossings ne 3
      echo "butterfly: $condition curves cross $&crossings times, so no square is printed"
    end
  end

  setplot const
  let level = level + 1
end
.endc
.end
