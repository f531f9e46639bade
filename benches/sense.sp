Sense amplifier read of both values

* The sense amplifier reads a zero, a one and a zero from bit-line ramps.
* The lines fall at the array's ss_slow rates, the array read bench's delay to
* 100 mV on the bare array slowed by the tile's bit-line load over the bare
* array's, 38.4 fF over 16.1 fF. The zero line falls 100 mV in 195.1 ps and
* the one line in 249.0 ps. ss_slow is the slowest corner of that bench, so
* every corner runs at these rates. DB falls at the zero line's rate in every
* read, on the assumption that the dummy column is sized to match a data line.
* The lines start to fall 400 ps before SE's 50% crossing in every read, so
* that the zero read's net differential at SE, the smaller of the two, is at
* least six times the upper 97.5% bound of the larger offset sigma, the least
* that the tile's timing line may give the amplifier (Sense amplifier guide,
* section Upper bound of the offset). They fall for 0.5 ns and then hold until
* SE falls.
* SE stays low 1.5 ns between reads, the CLK-low phase of the cycle budget at
* ss_slow, so that the latch resets before each timed read as it does in the
* tile.
* DOUT carries 5 fF, an estimate of the DOUT wire down the tile and the input
* of the output register.
*
* The bench prints for each value the decision, DOUT read as 0 or 1 0.1 ns
* before SE falls, the delay from SE at 50% to DOUT at 50%, and the net
* differential at SE's 50% crossing in favour of the right decision, with the
* reference pair weighted by weight. The first read sets DOUT to zero, so DOUT
* changes in the second and third reads, which are the ones timed.

* Reference pair over the bit-line pair
.param weight=0.15
.csparam weight={weight}

* Falling rates of the lines in V/s, and their fall over 0.5 ns
.param zero_rate={0.1/195.1p}
.param one_rate={0.1/249.0p}
.param zero_drop={zero_rate*0.5n}
.param one_drop={one_rate*0.5n}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Amplifier and its load
xsense bl blb d db se dout vdd vss sense_amp
cdout dout 0 5f

* The lines start to fall at 0.1345, 2.6345 and 5.1345 ns. SE crosses 50%
* 400 ps later, stays high for 1.0 ns and then low for 1.5 ns, and the lines
* return to VDD after SE has fallen.
vse se 0 pwl(0 0 0.5095n 0 0.5595n {vdd} 1.5095n {vdd} 1.5595n 0 3.0095n 0 3.0595n {vdd} 4.0095n {vdd} 4.0595n 0 5.5095n 0 5.5595n {vdd} 6.5095n {vdd} 6.5595n 0)
vbl bl 0 pwl(0 {vdd} 0.1345n {vdd} 0.6345n {vdd-zero_drop} 1.601n {vdd-zero_drop} 1.701n {vdd} 5.1345n {vdd} 5.6345n {vdd-zero_drop} 6.601n {vdd-zero_drop} 6.701n {vdd})
vblb blb 0 pwl(0 {vdd} 2.6345n {vdd} 3.1345n {vdd-one_drop} 4.101n {vdd-one_drop} 4.201n {vdd})
vd d 0 {vdd}
vdb db 0 pwl(0 {vdd} 0.1345n {vdd} 0.6345n {vdd-zero_drop} 1.601n {vdd-zero_drop} 1.701n {vdd} 2.6345n {vdd} 3.1345n {vdd-zero_drop} 4.101n {vdd-zero_drop} 4.201n {vdd} 5.1345n {vdd} 5.6345n {vdd-zero_drop} 6.601n {vdd-zero_drop} 6.701n {vdd})

.control
set noaskquit
* Run at the largest step that held every figure to 1% (Budget guide,
* section Time steps of the benches)
tran 20p 6.8n 0 20p

* Levels from the supply
let supply = v(vdd)[0]
let half = supply/2

* Find SE of the one read and the second zero read
meas tran se_one when v(se)=$&half rise=2
meas tran se_one_end when v(se)=$&half fall=2
meas tran se_zero when v(se)=$&half rise=3
meas tran se_zero_end when v(se)=$&half fall=3
let one_decided = se_one_end - 0.1e-9
let zero_decided = se_zero_end - 0.1e-9

* Read each decision 0.1 ns before SE falls
meas tran dout_one find v(dout) at=$&one_decided
meas tran dout_zero find v(dout) at=$&zero_decided
let decision1 = dout_one gt half
let decision0 = dout_zero gt half
print decision0 decision1

* Weigh the lines at SE's 50% crossing
meas tran bl_one find v(bl) at=$&se_one
meas tran blb_one find v(blb) at=$&se_one
meas tran d_one find v(d) at=$&se_one
meas tran db_one find v(db) at=$&se_one
meas tran bl_zero find v(bl) at=$&se_zero
meas tran blb_zero find v(blb) at=$&se_zero
meas tran d_zero find v(d) at=$&se_zero
meas tran db_zero find v(db) at=$&se_zero
let net1_mv = ((bl_one + weight*d_one) - (blb_one + weight*db_one))*1000
let net0_mv = ((blb_zero + weight*db_zero) - (bl_zero + weight*d_zero))*1000
print net0_mv net1_mv

* Time the one read, where DOUT must rise from the first read's zero
meas tran dout_before_one find v(dout) at=$&se_one
if dout_before_one lt half and dout_one gt half
  meas tran dout_rise when v(dout)=$&half rise=1 from=$&se_one to=$&one_decided
  let delay1_ns = (dout_rise - se_one)*1e9
  print delay1_ns
else
  echo "sense: DOUT did not rise in the one read, so no delay1_ns is printed"
end

* Time the second zero read, where DOUT must fall from the one
meas tran dout_before_zero find v(dout) at=$&se_zero
if dout_before_zero gt half and dout_zero lt half
  meas tran dout_fall when v(dout)=$&half fall=1 from=$&se_zero to=$&zero_decided
  let delay0_ns = (dout_fall - se_zero)*1e9
  print delay0_ns
else
  echo "sense: DOUT did not fall in the second zero read, so no delay0_ns is printed"
end
.endc

.end
