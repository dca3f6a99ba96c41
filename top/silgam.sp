* silgam: gain chain, bias DAC, output tap, reference port and sense path

.subckt silgam rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss

xrf rf_in rf_out bias1 bias2 vdd vss rf_chain
xdac iref code4 code3 code2 code1 code0 bias1 bias2 vdd vss bias_dac

* output tap, purely capacitive so that its ratio is set by a cmim ratio
xtap_top rf_out tap cap_cmim w=3.6u l=3.6u
xtap_bottom tap vss cap_cmim w=4.6u l=4.6u

* reference port: a DC return only, so that the port voltage barely depends on rppd's spread
xref_return ref_in vss vss rppd w=0.5u l=4u

xdet tap ref_in a_out b_out zero vdd vss detector_pair
xcmp b_out a_out clk high vdd vss comparator

* estimated wire loads
cw_bias1 bias1 vss 15f
cw_bias2 bias2 vss 15f
cw_tap tap vss 3f
cw_ref ref_in vss 5f
cw_a a_out vss 5f
cw_b b_out vss 5f

.ends silgam
