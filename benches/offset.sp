offset of the zeroed detector pair and comparator at the chip's tap and reference port, with drift over the hold
.include top/sense.sp
* reltol 2e-4 moved offset_db by 0.013 dB on a tt sample against 1e-4, at 20 % less time
.option reltol=2e-4
.param erf=0.1 eref=0.06 tone=1 first=0.3 ratio=0.5
.param cdet=5.42f rdet=1.66k

* zero is high for the first 12 clock cycles with the clock running, as in the chip
vdd vdd 0 {vdd}
vzero zeros 0 pwl(0 {vdd} 50n {vdd} 50.04n 0)
rzero zeros zero 1k
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)
rclk clks clk 50

* level search
* one update after every other evaluation, so the pair settles for 6 ns as in the trim
* each step is half the one before, seven steps
vgate gate 0 pwl(0 0 51n 0 51.1n {tone})
vupdate update 0 pulse(0 1 58.2n 20p 20p 0.2n 8n 7)
blevel 0 level i=v(update)*(v(high) > {vdd/2} ? -1 : 1)*{first}*pow({ratio}, (time-58.2n)/8n)/0.22n
clevel level 0 1
rlevel level 0 1e12

* chain output: 50 ohm source, 50 ohm load and pad
* erf and eref are set from the .ac below, so that ref_in carries 31.6 mv peak and level 0 is the design balance
brf rf_emf 0 v=v(gate)*{erf}*pow(10, v(level)/20)*sin(2*pi*60e9*time)
vrf_ac rf_emf rf_src dc 0 ac 1
rrf_source rf_src rf_out 50
rrf_load rf_out 0 50
crf_pad rf_out 0 20f

* reference port from the tester's 50 ohm, with its pad
bref ref_emf 0 v=v(gate)*{eref}*sin(2*pi*60e9*time)
vref_ac ref_emf ref_src dc 0 ac 1
rref_source ref_src ref_in 50
cref_pad ref_in 0 20f

xsense rf_out ref_in tap ref_tap 0 sense_taps
xpair tap ref_tap a_out b_out zero vdd 0 detector_pair
xcmp b_out a_out clk high vdd 0 comparator
cwire_a a_out 0 5f
cwire_b b_out 0 5f

* pin amplitudes, in phase and quadrature
brf_i rf_i 0 v=v(rf_out)*sin(2*pi*60e9*time)
brf_q rf_q 0 v=v(rf_out)*cos(2*pi*60e9*time)
bref_i ref_i 0 v=v(ref_in)*sin(2*pi*60e9*time)
bref_q ref_q 0 v=v(ref_in)*cos(2*pi*60e9*time)

* copy of the sense network for the design ratio
* each detector input is a fixed admittance, measured at a_in by .ac at 60 ghz, tt, zero high: 5.42 ff and 0.602 ms
vrf_copy rf_copy_src 0 dc 0 ac 1
rrf_copy_source rf_copy_src rf_copy 50
rrf_copy_load rf_copy 0 50
crf_copy_pad rf_copy 0 20f
vref_copy ref_copy_src 0 dc 0 ac 1
rref_copy_source ref_copy_src ref_copy 50
cref_copy_pad ref_copy 0 20f
xsense_copy rf_copy ref_copy tap_copy ref_tap_copy 0 sense_taps
cdet_a tap_copy 0 {cdet}
rdet_a tap_copy 0 {rdet}
cdet_b ref_tap_copy 0 {cdet}
rdet_b ref_tap_copy 0 {rdet}

.control
set num_threads=1

* pin levels of this sample's network
ac lin 1 60e9 60e9
let rf_gain = mag(v(rf_out))
let ref_gain = mag(v(ref_in))
set rf_gain_text = "$&rf_gain"
set ref_gain_text = "$&ref_gain"

* design ratio without the capacitor draws, which would otherwise move the target with each sample
alterparam cap_cmim mm_ok=0
reset
ac lin 1 60e9 60e9
let design_db = db(v(ref_tap_copy)/v(ref_copy)) - db(v(tap_copy)/v(rf_copy))
print design_db
set design_text = "$&design_db"
let eref_value = 0.0316/$ref_gain_text
let erf_value = 0.0316*exp(design_db*ln(10)/20)/$rf_gain_text
set eref_text = "$&eref_value"
set erf_text = "$&erf_value"
alterparam cap_cmim mm_ok=1
alterparam eref = $eref_text
alterparam erf = $erf_text
reset

* search
* the first step of the search gives the slope at the held nodes
save v(level) v(high) v(xpair.a_hold) v(xpair.b_hold) v(rf_i) v(rf_q) v(ref_i) v(ref_q) i(vdd)
tran 2p 112n 0 2p
let diff = v(xpair.a_hold) - v(xpair.b_hold)
meas tran level_db avg v(level) from=107n to=112n
meas tran rf_in_phase avg v(rf_i) from=107n to=112n
meas tran rf_quadrature avg v(rf_q) from=107n to=112n
meas tran ref_in_phase avg v(ref_i) from=107n to=112n
meas tran ref_quadrature avg v(ref_q) from=107n to=112n
let rf_peak = 2*sqrt(rf_in_phase^2 + rf_quadrature^2)
let ref_peak = 2*sqrt(ref_in_phase^2 + ref_quadrature^2)
let offset_db = db(rf_peak/ref_peak) - $design_text
print rf_peak ref_peak offset_db
meas tran diff_start avg diff from=57.5n to=57.95n
meas tran diff_first avg diff from=65.5n to=65.95n
meas tran level_first find v(level) at=65.9n
let slope = abs((diff_first - diff_start)/level_first)
print slope
set slope_value = "$&slope"
meas tran supply_current avg i(vdd) from=58n to=106n

* hold without the tone, with the clock running
* 0.5 us is simulated, because the difference steps once after the zero and then leaks slowly
* (a 2 us run at fast_hot settled within 0.5 us and then moved under 10 uv), so the step is taken
* whole and the rate over the last 0.25 us is extrapolated over the remaining 1.5 us
alterparam tone=0
reset
save v(xpair.a_hold) v(xpair.b_hold)
tran 200p 556n 0 500p
let hold_diff = v(xpair.a_hold) - v(xpair.b_hold)
meas tran hold_start avg hold_diff from=52n to=56n
meas tran hold_mid avg hold_diff from=302n to=306n
meas tran hold_end avg hold_diff from=552n to=556n
let drift_db = (abs(hold_end - hold_start) + 6*abs(hold_end - hold_mid))/$slope_value
print drift_db
.endc
.end
