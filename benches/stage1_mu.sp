silgam stage 1 alone between 50 ohm with the drawn core, at codes 0 and 31
.include top/rf_chain.sp
.include cells/ind_q12.sp
.include cells/bias_dac.sp

.param b=0
vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg
vcode code_source 0 {vdd*b}
rcode code_source code 1k
xdac iref code code code code code bias1 bias2 bias3 vdd vss bias_dac

vport1 s1_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 s1_out 0 dc 0 ac 0 portnum 2 z0 50
xstage1 s1_in s1_out bias1 vdd vss stage1_alone

.control
set num_threads=1
foreach level 0 1
  alterparam b = $level
  reset
  sp lin 200 1e9 200e9
  wrdata stage1_code$level s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
