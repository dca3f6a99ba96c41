* output tap and reference port that feed the detector pair

.subckt sense_taps rf_out ref_in tap ref_tap vss

* output tap
xtap_top rf_out tap cap_cmim w=3.46u l=3.46u  ; 19 ff, 14.0 db below rf_out with the bottom leg and detector a
xtap_bottom tap vss cap_cmim w=6.51u l=6.51u  ; 65 ff, so that detector a's input spread moves the ratio under 0.08 db at 1 sigma
xtap_return tap vss vss rppd w=0.5u l=20u  ; 10 kohm dc return, under 1 % of the tap admittance
xout_tune rf_out vss ind_q12 l=180p  ; resonates the pad, the tap and stage 3's output capacitance at 60 ghz, set for the least move of the balance with 20 ff more pad

* reference port
* detector b reads the port directly, because the termination already sets the reference
* level and a divider would bring back the spread of detector b's input capacitance
xref_term ref_in vss vss rppd w=10u l=1.87u  ; 55 ohm, which with the inductor and detector b losses makes 50 ohm
xref_tune ref_in vss ind_q12 l=200p  ; resonates the pad, detector b and wiring at 60 ghz, and returns the port to dc

* estimated wire loads
rw_ref ref_in ref_tap 0.5
cw_tap tap vss 3f
cw_ref ref_tap vss 3f

.ends sense_taps
