Sense amplifier offset, one mismatch sample

* Bisect diff, BL less BLB, from -100 mV to +100 mV in 7 steps after the two
* ends, and print offset_mv, where DOUT turns from zero to one after a zero
* (Sense amplifier guide, section Offset).
*
* The read of a zero before each step is kept on purpose. The state that SE's
* low phase leaves in the amplifier sets the decision, and a deck that started
* each step from the operating point moved the sigma by 12%. The largest step
* of 10 ps held the two-stage cell's sigma to 1% of a 1 ps run at tt and at ff
* (Budget guide, section Time steps of the benches).
*
* The ends must read a zero at -100 mV and a one at +100 mV, each within 10% of
* the swing from a rail, or offset_mv is left unprinted. A step inside the
* range is split halfway between the rails, since a DOUT still between them
* there only says that diff lies at the offset. The rails are read at the
* read's time, where droop and bounce may have moved them.
*
* The mismatch sample is kept across alterparam and reset, so every step sees
* the same devices. DOUT carries 5 fF as in the read bench.

* Ask for the statistical models. signoff replaces this line with the corner's own
* models, and refuses the bench in a row without samples.
.lib cornerMOSlv.lib mos_tt_mismatch

* Difference BL minus BLB, which the search sets
.param diff=0
.param common={vdd-0.05}

* Droop and bounce while the latch decides, off unless a row sets droop_on
.param droop_on=0

* Supplies, which step by the corner's droop and bounce as SE rises for the step's read
vdd vdd 0 pwl(0 {vdd} 2.1n {vdd} 2.15n {vdd-droop_on*droop})
vss vss 0 pwl(0 0 2.1n 0 2.15n {droop_on*bounce})

* Amplifier and its load
xsense bl blb d db se dout vdd vss sense_amp
cdout dout 0 5f

* A read of a zero with BL 100 mV below BLB at VDD sets DOUT first, so that
* every step starts from the same state of the DOUT latch, which powers up
* between the rails.
* SE falls through 50% at 0.625 ns and stays low 1.5 ns, so that the latch
* resets as in the tile, and the step's own read follows with SE at 50% at
* 2.125 ns.
vse se 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0 2.1n 0 2.15n {vdd})
vbl bl 0 pwl(0 {vdd-0.1} 0.7n {vdd-0.1} 0.8n {common+diff/2})
vblb blb 0 pwl(0 {vdd} 0.7n {vdd} 0.8n {common-diff/2})
vd d 0 {vdd}
vdb db 0 {vdd}

.control
set noaskquit

* Read the low end
alterparam diff=-0.1
reset
tran 10p 3.2n 0 10p
meas tran dout_low find v(dout) at=3.125n
set low_level = "$&dout_low"

* Take the rails as they stand at the read, which droop moves
meas tran rail_high find v(vdd) at=3.125n
meas tran rail_low find v(vss) at=3.125n
let swing = rail_high - rail_low
let split = (rail_high + rail_low)/2
set rail_high = "$&rail_high"
set rail_low = "$&rail_low"
set swing = "$&swing"
set split = "$&split"

* Read the high end
alterparam diff=0.1
reset
tran 10p 3.2n 0 10p
meas tran dout_high find v(dout) at=3.125n
set high_level = "$&dout_high"

* Bisect only between a clean zero and a clean one
let low_zero = $low_level lt $rail_low + 0.1*$swing
let high_one = $high_level gt $rail_high - 0.1*$swing
if low_zero and high_one
  set low = -0.1
  set high = 0.1
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam diff=$middle
    reset
    tran 10p 3.2n 0 10p
    meas tran dout_middle find v(dout) at=3.125n
    if dout_middle gt $split
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = ($low + $high)/2*1000
  print offset_mv
else
  echo "offset: the ends read $low_level V at -100 mV and $high_level V at +100 mV, not a zero and a one, so no offset_mv is printed"
end
.endc

.end
