Sense amplifier offset from the operating point, one mismatch sample

* A rejected candidate of the step study of the offset bench (Budget guide,
* section Time steps of the benches). It is the offset bench without the read
* of a zero before each step. The lines stand at diff from the start, SE
* rises through 50% at 0.125 ns, and DOUT is read 1.0 ns later. signoff never
* runs it.
*
* The ends must read a zero at -100 mV and a one at +100 mV, each within 10% of
* a rail, or offset_mv is left unprinted. A step inside the range is split at
* half the supply, since a DOUT still between the rails there only says that
* diff lies at the offset.
*
* The mismatch sample is kept across alterparam and reset, so every step sees
* the same devices. DOUT carries 5 fF as in the read bench.

* Ask for the statistical models. signoff replaces this line with the corner's own
* models, and refuses the bench in a row without samples.
.lib cornerMOSlv.lib mos_tt_mismatch

* Difference BL minus BLB, which the search sets
.param diff=0
.param common={vdd-0.05}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Amplifier and its load
xsense bl blb d db se dout vdd vss sense_amp
cdout dout 0 5f

* Start each step from the operating point with SE low
vse se 0 pwl(0 0 0.1n 0 0.15n {vdd})
vbl bl 0 {common+diff/2}
vblb blb 0 {common-diff/2}
vd d 0 {vdd}
vdb db 0 {vdd}

.control
set noaskquit

* Read the low end
alterparam diff=-0.1
reset
tran 5p 1.2n 0 5p
meas tran dout_low find v(dout) at=1.125n
let supply = v(vdd)[0]
set low_level = "$&dout_low"
set supply = "$&supply"

* Read the high end
alterparam diff=0.1
reset
tran 5p 1.2n 0 5p
meas tran dout_high find v(dout) at=1.125n
set high_level = "$&dout_high"

* Bisect only between a clean zero and a clean one
let low_zero = $low_level lt 0.1*$supply
let high_one = $high_level gt 0.9*$supply
if low_zero and high_one
  set low = -0.1
  set high = 0.1
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam diff=$middle
    reset
    tran 5p 1.2n 0 5p
    meas tran dout_middle find v(dout) at=1.125n
    if dout_middle gt 0.5*$supply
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
