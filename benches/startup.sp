silgam bias start-up from a supply and reference ramp
.include top/rf_chain.sp
.include top/sense.sp
.include top/silgam.sp
xchip rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss silgam

.param settled=1
vsupply vdd 0 pwl(0 {vdd*settled} 100n {vdd})
vground vss 0 0
iref iref 0 pwl(0 {50u*settled} 100n 50u)
rref_source iref 0 1meg
rs_in rf_in 0 50
rload rf_out 0 50
rs_ref ref_in 0 50
cpad_in rf_in 0 20f
cpad_out rf_out 0 20f
cpad_ref ref_in 0 20f
vclock clk 0 0
vzero zero_source 0 pwl(0 {vdd*settled} 100n {vdd})
rzero zero_source zero 1k
vcode4 code_source4 0 pwl(0 {vdd*settled} 100n {vdd})
rcode4 code_source4 code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* stage currents read as the drops across their collector feed resistors, first at the
* operating point with every source settled, then 1 us after the ramp from zero
.control
set num_threads=1
save v(vdd) v(xchip.xrf.xstage1.feed) v(xchip.xrf.xstage2.feed) v(xchip.xrf.xstage3.feed)
op
let drop1_op = v(vdd) - v(xchip.xrf.xstage1.feed)
let drop2_op = v(vdd) - v(xchip.xrf.xstage2.feed)
let drop3_op = v(vdd) - v(xchip.xrf.xstage3.feed)
set drop1_op_value = $&drop1_op
set drop2_op_value = $&drop2_op
set drop3_op_value = $&drop3_op
alterparam settled=0
reset
tran 0.2n 1u
let drop1 = v(vdd) - v(xchip.xrf.xstage1.feed)
let drop2 = v(vdd) - v(xchip.xrf.xstage2.feed)
let drop3 = v(vdd) - v(xchip.xrf.xstage3.feed)
meas tran drop1_end find drop1 at=1u
meas tran drop2_end find drop2 at=1u
meas tran drop3_end find drop3 at=1u
let error1 = 100 * abs(drop1_end / $drop1_op_value - 1)
let error2 = 100 * abs(drop2_end / $drop2_op_value - 1)
let error3 = 100 * abs(drop3_end / $drop3_op_value - 1)
let worst = (error1 + error2 + abs(error1 - error2)) / 2
let worst = (worst + error3 + abs(worst - error3)) / 2
echo "stage1_error_pct = $&error1"
echo "stage2_error_pct = $&error2"
echo "stage3_error_pct = $&error3"
echo "bias_error_pct = $&worst"
.endc
.end
