N-curves of the asymmetric bit cell

* Cell in hold, word line raised for the read sweeps
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd vss bitcell_asym

* Sweep Q for the zero state and QB for the one state
vforce_q q_sweep 0 0
rforce_q q_sweep xcell.q 1e-3
vforce_qb qb_sweep 0 0
rforce_qb qb_sweep xcell.qb 1e15

.control
set noaskquit
op

* Keep the sweep limits in the plot of constants, which every later plot can read
setplot const
let supply = op1.v(vdd)
let low = -0.1*supply
let high = 1.1*supply
let level = 0

foreach condition hold read

  * Set the word line, low for hold and high for read
  let wordline = level*supply
  alter vwl dc = $&wordline

  foreach state 0 1

    * Force the node that is low in this state
    if $state eq 0
      alter rforce_q = 1e-3
      alter rforce_qb = 1e15
      dc vforce_q $&low $&high 1m
      let node = v(q_sweep)
    else
      alter rforce_q = 1e15
      alter rforce_qb = 1e-3
      dc vforce_qb $&low $&high 1m
      let node = v(qb_sweep)
    end

    * Take the current that the source drives into the cell
    if $state eq 0
      let current = -i(vforce_q)
    else
      let current = -i(vforce_qb)
    end
    wrdata {$condition}_ncurve{$state}.txt node current

    * Count the zero crossings
    * Round the count, since a mean times a length is not always a whole number in floating point.
    let points = length(current)
    let above = current gt 0
    let turns = abs(above[1,points-1] - above[0,points-2])
    let crossings = floor(mean(turns)*(points - 1) + 0.5)
    let {$condition}_ncurve{$state}_crossings = crossings
    print {$condition}_ncurve{$state}_crossings

    * Print the crossings and the voltage margin from the stable to the metastable point
    if crossings eq 3
      foreach order 1 2 3
        meas dc at when current=0 cross=$order
        let {$condition}_ncurve{$state}_cross{$order}_mv = at*1000
        print {$condition}_ncurve{$state}_cross{$order}_mv
      end
      let {$condition}_svnm{$state}_mv = {$condition}_ncurve{$state}_cross2_mv - {$condition}_ncurve{$state}_cross1_mv
      print {$condition}_svnm{$state}_mv
    end

    * Give a lost state no margin, and a lone state the rest of the sweep
    * A cell with one crossing can't be flipped out of the state that it keeps by any node
    * voltage within the sweep, so that state's margin runs from the crossing to the end.
    if crossings eq 1
      meas dc at when current=0 cross=1
      let {$condition}_ncurve{$state}_cross1_mv = at*1000
      print {$condition}_ncurve{$state}_cross1_mv
      if at lt supply/2
        let {$condition}_svnm{$state}_mv = (high - at)*1000
        echo "ncurve: $condition keeps only the state in which this node is low"
      else
        let {$condition}_svnm{$state}_mv = 0
        echo "ncurve: $condition loses the state in which this node is low"
      end
      print {$condition}_svnm{$state}_mv
    end

    if crossings ne 1
      if crossings ne 3
        echo "ncurve: $condition state $state crosses zero $&crossings times, so no margin is printed"
      end
    end
    setplot const
  end

  let level = level + 1
end
.endc
.end
