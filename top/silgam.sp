* silgam: gain chain, bias DAC, output tap, reference port and sense path

.subckt silgam rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss

xrf rf_in rf_out bias1 bias2 vdd vss rf_chain
xdac iref code4 code3 code2 code1 code0 bias1 bias2 vdd vss bias_dac

* output tap, two cmim, so that its ratio is a cmim ratio
xtap_top rf_out tap cap_cmim w=2.53u l=2.53u
xtap_bottom tap vss cap_cmim w=4.19u l=4.19u
xtap_return tap vss vss rppd w=0.5u l=20u

* reference port: a capacitive divider of the same kind, and DC returns only. The port is not
* terminated in 50 ohm, so its voltage is set by the tester's 50 ohm and a capacitance, and
* does not move with the resistor spread.
xref_top ref_in ref_tap cap_cmim w=4.15u l=4.15u
xref_bottom ref_tap vss cap_cmim w=2.53u l=2.53u
xref_return ref_in vss vss rppd w=0.5u l=20u
xref_tap_return ref_tap vss vss rppd w=0.5u l=20u

xdet tap ref_tap a_out b_out zero vdd vss detector_pair
xcmp b_out a_out clk high vdd vss comparator

* estimated wire loads
cw_bias1 bias1 vss 15f
cw_bias2 bias2 vss 15f
cw_tap tap vss 3f
cw_ref ref_tap vss 3f
cw_a a_out vss 5f
cw_b b_out vss 5f

.ends silgam
