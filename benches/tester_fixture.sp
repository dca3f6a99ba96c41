* silgam at code 16 with zero held, both ports fed from one tone through series source impedances
.include top/rf_chain.sp
.include top/sense.sp
.include top/silgam.sp
xchip rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss silgam

vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg

* one tone split to both ports
* each source impedance, and the load at rf_out, is a resistor, an inductor and a capacitor
* in series, and the inductor and capacitor are made negligible where the impedance is real
vtone_in tone_in 0 dc 0 ac 1
rs_in tone_in source_in_l 50
ls_in source_in_l source_in_c 1e-15
cs_in source_in_c rf_in 1e-9
vtone_ref tone_ref 0 dc 0 ac 1
rs_ref tone_ref source_ref_l 50
ls_ref source_ref_l source_ref_c 1e-15
cs_ref source_ref_c ref_in 1e-9
rload rf_out load_l 50
lload load_l load_c 1e-15
cload load_c 0 1e-9

* probe pads
cpad_in rf_in 0 20f
cpad_out rf_out 0 20f
cpad_ref ref_in 0 20f

* code 16, zero held
vclock clk 0 0
vzero zero_source 0 {vdd}
rzero zero_source zero 1k
vcode4 code_source4 0 {vdd}
rcode4 code_source4 code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
