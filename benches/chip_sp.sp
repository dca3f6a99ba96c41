* silgam between 50 ohm ports, zero held, code set by b0 to b4
.include top/rf_chain.sp
.include top/sense.sp
.include top/silgam.sp
xchip rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss silgam

.param b0=0 b1=0 b2=0 b3=0 b4=0
vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
rs_ref ref_in 0 50

* a 1 tohm shunt on every node gives the held auto-zero nodes and the dac's diode nodes a dc path,
* because the operating point otherwise starts from a singular matrix at slow devices and 85 c
.options rshunt=1e12

* probe pads
cpad_in rf_in 0 20f
cpad_out rf_out 0 20f
cpad_ref ref_in 0 20f
vclock clk 0 0
vzero zero_source 0 {vdd}
rzero zero_source zero 1k

* code pins through the logic's source resistance
vcode0 code_source0 0 {vdd*b0}
vcode1 code_source1 0 {vdd*b1}
vcode2 code_source2 0 {vdd*b2}
vcode3 code_source3 0 {vdd*b3}
vcode4 code_source4 0 {vdd*b4}
rcode0 code_source0 code0 1k
rcode1 code_source1 code1 1k
rcode2 code_source2 code2 1k
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k
