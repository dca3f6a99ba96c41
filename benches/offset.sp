offset of the zeroed detector pair and comparator at the chip's tap and reference port, with drift over the hold
.include top/sense.sp
* reltol 2e-4 moved offset_db by 0.013 dB on a tt sample against 1e-4, at 20 % less time, and
* 3e-4 moved it by at most 0.009 dB against 2e-4 over two samples at each corner, at a third less
.option reltol=3e-4
.param erf=0.1 eref=0.06 tone=1 first=0.3 ratio=0.5
.param cdet=5.42f rdet=1.66k

* start of this run on the chip's time axis, for a run that restarts from an earlier one
.param shift=0

* zero is high for the first 12 clock cycles with the clock running, as in the chip
vdd vdd 0 {vdd}
vzero zeros 0 pwl(0 {vdd} {50n-shift} {vdd} {50.04n-shift} 0)
rzero zeros zero 1k
vclk clks 0 pulse(0 {vdd} {2n-shift+4n*floor(shift/4n)} 40p 40p 1.96n 4n)
rclk clks clk 50

* level search
* one update after every other evaluation, so the pair settles for 6 ns as in the trim
* each step is half the one before, seven steps
vgate gate 0 pwl(0 0 {51n-shift} 0 {51.1n-shift} {tone})
vupdate update 0 pulse(0 1 {58.2n-shift} 20p 20p 0.2n 8n 7)
blevel 0 level i=v(update)*(v(high) > {vdd/2} ? -1 : 1)*{first}*pow({ratio}, (time+{shift}-58.2n)/8n)/0.22n
clevel level 0 1
rlevel level 0 1e12

* chain output: 50 ohm source, 50 ohm load and pad
* erf and eref are set from the .ac below, so that ref_in carries 31.6 mv peak and level 0 is the design balance
brf rf_emf 0 v=v(gate)*{erf}*pow(10, v(level)/20)*sin(2*pi*60e9*(time+{shift}))
vrf_ac rf_emf rf_src dc 0 ac 1
rrf_source rf_src rf_out 50
rrf_load rf_out 0 50
crf_pad rf_out 0 20f

* reference port from the tester's 50 ohm, with its pad
bref ref_emf 0 v=v(gate)*{eref}*sin(2*pi*60e9*(time+{shift}))
vref_ac ref_emf ref_src dc 0 ac 1
rref_source ref_src ref_in 50
cref_pad ref_in 0 20f

xsense rf_out ref_in tap ref_tap 0 sense_taps
xpair tap ref_tap a_out b_out zero vdd 0 detector_pair
xcmp b_out a_out clk high vdd 0 comparator
cwire_a a_out 0 5f
cwire_b b_out 0 5f

* pin amplitudes, in phase and quadrature
brf_i rf_i 0 v=v(rf_out)*sin(2*pi*60e9*(time+{shift}))
brf_q rf_q 0 v=v(rf_out)*cos(2*pi*60e9*(time+{shift}))
bref_i ref_i 0 v=v(ref_in)*sin(2*pi*60e9*(time+{shift}))
bref_q ref_q 0 v=v(ref_in)*cos(2*pi*60e9*(time+{shift}))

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

* start state of each run, held through its operating point
* the control block writes the values in the order of held_nodes
.param state1=0 state2=0 state3=0 state4=0 state5=0 state6=0 state7=0 state8=0 state9=0 state10=0
+ state11=0 state12=0 state13=0 state14=0 state15=0 state16=0 state17=0 state18=0 state19=0
+ state20=0 state21=0 state22=0 state23=0 state24=0 state25=0 state26=0 state27=0 state28=0
+ state29=0 state30=0 state31=0 state32=0 state33=0 state34=0 state35=0 state36=0 state37=0
+ state38=0 state39=0 state40=0 state41=0 state42=0 state43=0 state44=0 state45=0 state46=0
+ state47=0 state48=0 state49=0 state50=0 state51=0 state52=0 state53=0
.ic v(zero)={state1} v(clk)={state2} v(level)={state3} v(high)={state4} v(tap)={state5}
+ v(xpair.pref)={state6} v(xpair.nbase)={state7} v(xpair.rep_e)={state8} v(xpair.sense_c)={state9}
+ v(xpair.sense_e)={state10} v(xpair.start)={state11} v(xpair.vcm)={state12}
+ v(xpair.a_base)={state13} v(xpair.a_col)={state14} v(xpair.a_emit)={state15}
+ v(xpair.a_filt)={state16} v(xpair.a_gate)={state17} v(xpair.b_base)={state18}
+ v(xpair.b_col)={state19} v(xpair.b_emit)={state20} v(xpair.b_filt)={state21}
+ v(xpair.b_gate)={state22} v(xpair.tail1)={state23} v(xpair.a_mid)={state24}
+ v(xpair.b_mid)={state25} v(xpair.tail2)={state26} v(xpair.a_amp)={state27}
+ v(xpair.b_amp)={state28} v(xpair.a_hold)={state29} v(xpair.b_hold)={state30}
+ v(xpair.tail3)={state31} v(xpair.zero_late)={state32} v(xpair.zero_n)={state33}
+ v(xpair.xqrep.t)={state34} v(xpair.xqrep.s1)={state35} v(xpair.xqsense.t)={state36}
+ v(xpair.xqsense.s1)={state37} v(xpair.xqa.t)={state38} v(xpair.xqa.s1)={state39}
+ v(xpair.xqb.t)={state40} v(xpair.xqb.s1)={state41} v(a_out)={state42} v(b_out)={state43}
+ v(xcmp.tail)={state44} v(xcmp.xp)={state45} v(xcmp.xn)={state46} v(xcmp.reset_side)={state47}
+ v(xcmp.set_side)={state48} v(xcmp.set_n)={state49} v(xcmp.reset_n)={state50} v(xcmp.low)={state51}
+ v(xcmp.q1)={state52} v(xcmp.q2)={state53}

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

* operating point as the start of the zero
* the hbt thermal nodes and the tap lag their dc values during the zero, so they are held as well
set held_nodes = ( zero clk level high tap xpair.pref xpair.nbase xpair.rep_e xpair.sense_c
+ xpair.sense_e xpair.start xpair.vcm xpair.a_base xpair.a_col xpair.a_emit xpair.a_filt
+ xpair.a_gate xpair.b_base xpair.b_col xpair.b_emit xpair.b_filt xpair.b_gate xpair.tail1
+ xpair.a_mid xpair.b_mid xpair.tail2 xpair.a_amp xpair.b_amp xpair.a_hold xpair.b_hold xpair.tail3
+ xpair.zero_late xpair.zero_n xpair.xqrep.t xpair.xqrep.s1 xpair.xqsense.t xpair.xqsense.s1
+ xpair.xqa.t xpair.xqa.s1 xpair.xqb.t xpair.xqb.s1 a_out b_out xcmp.tail xcmp.xp xcmp.xn
+ xcmp.reset_side xcmp.set_side xcmp.set_n xcmp.reset_n xcmp.low xcmp.q1 xcmp.q2 )
op
let index = 1
let copied = 0
foreach node $held_nodes
  unlet value
  let value = v($node)
  let copied = copied + length(value)
  alterparam state$&index = $&value
  let index = index + 1
end
if copied < index - 1
  echo error: a held node is missing from the circuit
  quit
end
reset

* zero, up to 1 ns before its end
* the tone is off, so a coarse step is enough. The restart must fall while the clock is low,
* because the shifted clock source starts low
save $held_nodes
tran 100p 49n 0 100p
let index = 1
foreach node $held_nodes
  let value = v($node)[length(v($node)) - 1]
  alterparam state$&index = $&value
  let index = index + 1
end
alterparam shift = 49n
reset

* end of the zero and the search, times from the restart at 49 ns
* the first step of the search gives the slope at the held nodes
save v(level) v(high) v(xpair.a_hold) v(xpair.b_hold) v(rf_i) v(rf_q) v(ref_i) v(ref_q) i(vdd)
tran 2p 63n 0 2p
let diff = v(xpair.a_hold) - v(xpair.b_hold)
meas tran level_db avg v(level) from=58n to=63n
meas tran rf_in_phase avg v(rf_i) from=58n to=63n
meas tran rf_quadrature avg v(rf_q) from=58n to=63n
meas tran ref_in_phase avg v(ref_i) from=58n to=63n
meas tran ref_quadrature avg v(ref_q) from=58n to=63n
let rf_peak = 2*sqrt(rf_in_phase^2 + rf_quadrature^2)
let ref_peak = 2*sqrt(ref_in_phase^2 + ref_quadrature^2)
let offset_db = db(rf_peak/ref_peak) - $design_text
print rf_peak ref_peak offset_db
meas tran diff_start avg diff from=8.5n to=8.95n
meas tran diff_first avg diff from=16.5n to=16.95n
meas tran level_first find v(level) at=16.9n
let slope = abs((diff_first - diff_start)/level_first)
print slope
set slope_value = "$&slope"
meas tran supply_current avg i(vdd) from=9n to=57n

* hold without the tone, with the clock running, from the same restart
* 0.5 us is simulated, because the difference steps once after the zero and then leaks slowly
* (a 2 us run at fast_hot settled within 0.5 us and then moved under 10 uv), so the step is taken
* whole and the rate over the last 0.25 us is extrapolated over the remaining 1.5 us
alterparam tone=0
reset
save v(xpair.a_hold) v(xpair.b_hold)
tran 200p 507n 0 500p
let hold_diff = v(xpair.a_hold) - v(xpair.b_hold)
meas tran hold_start avg hold_diff from=3n to=7n
meas tran hold_mid avg hold_diff from=253n to=257n
meas tran hold_end avg hold_diff from=503n to=507n
let drift_db = (abs(hold_end - hold_start) + 6*abs(hold_end - hold_mid))/$slope_value
print drift_db
.endc
.end
