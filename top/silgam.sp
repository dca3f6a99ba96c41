* silgam: gain chain, bias DAC, output tap, reference port and sense path

.subckt silgam rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss

xrf rf_in rf_out bias1 bias2 bias3 vdd vss rf_chain
xdac iref code4 code3 code2 code1 code0 bias1 bias2 bias3 vdd vss bias_dac

xsense rf_out ref_in tap ref_tap vss sense_taps

xdet tap ref_tap a_out b_out zero vdd vss detector_pair
xcmp b_out a_out clk high vdd vss comparator

* estimated wire loads
cw_bias1 bias1 vss 15f
cw_bias2 bias2 vss 15f
cw_bias3 bias3 vss 15f
cw_a a_out vss 5f
cw_b b_out vss 5f

.ends silgam
