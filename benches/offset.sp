offset of the zeroed detector pair and comparator, with drift over a 2 us hold
.option gear reltol=1e-4
.param tone=1 ref=0.0336 first=0.25 ratio=0.55

* zero is high for the first 12 clock cycles with the clock running, as in the chip
vdd vdd 0 {vdd}
vzero zeros 0 pwl(0 {vdd} 50n {vdd} 50.04n 0)
rzero zeros zero 1k
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)
rclk clks clk 50

* b fixed at 31.6 mV peak at the pin, a searched in dB
* one update after every other evaluation, so the pair settles for 6 ns as in the trim
* each step is 0.55 of the one before, nine steps
vgate gate 0 pwl(0 0 51n 0 51.1n {tone})
vupdate update 0 pulse(0 1 58.2n 20p 20p 0.2n 8n 9)
blevel 0 level i=v(update)*(v(high) > {vdd/2} ? -1 : 1)*{first}*pow({ratio}, (time-58.2n)/8n)/0.22n
clevel level 0 1
rlevel level 0 1e12
vbump bump 0 pwl(0 0 128.2n 0 128.3n 0.5)
bta ta 0 v=v(gate)*{ref}*pow(10, (v(level)+v(bump))/20)*sin(2*pi*60e9*time)
btb tb 0 v=v(gate)*{ref}*sin(2*pi*60e9*time)
rsa ta a_in 50
rsb tb b_in 50

xpair a_in b_in a_out b_out zero vdd 0 detector_pair
xcmp b_out a_out clk high vdd 0 comparator

.control
save v(level) v(high) v(a_out) v(b_out) v(b_in) i(vdd)
tran 2p 136n 0 2p
let diff = v(a_out) - v(b_out)
meas tran offset_db avg v(level) from=123n to=128n
meas tran diff_before avg diff from=127.5n to=127.95n
meas tran diff_after avg diff from=135.5n to=135.95n
meas tran b_peak max v(b_in) from=124n to=128n
let slope = (diff_before - diff_after)/0.5
print slope
set slope_value = "$&slope"
meas tran diff_start avg diff from=57.5n to=57.95n
let pair_db = diff_start/slope
print pair_db
meas tran supply_current avg i(vdd) from=58n to=128n

* hold without the tone, with the clock running
* 0.5 us is simulated and the droop scaled by four, because the leakage is constant over the hold
alterparam tone=0
reset
tran 200p 558n 0 500p
let hold_diff = v(a_out) - v(b_out)
meas tran hold_start find hold_diff at=55.9n
meas tran hold_end find hold_diff at=555.9n
let drift_db = 4 * abs(hold_end - hold_start) / abs($slope_value)
print drift_db
.endc
.end
