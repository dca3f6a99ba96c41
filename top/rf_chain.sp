.subckt stage1_alone b_in c_out bias vdd vss

* input match
xlin b_in damp ind_q12 l=500p  ; shunt arm of the input match
xlpad b_in vss ind_q12 l=333p  ; tunes out the probe pad and the input's own susceptance at 60 ghz, so the tester's pad moves the input little
xrdin damp vss vss rppd w=5.5u l=1.07u  ; keeps s11 off the rim below the band
xcdin damp vss cap_cmim w=8.11u l=8.11u
xcin b_in in cap_cmim w=28.23u l=28.23u  ; dc block, large so that cap_wcs and cap_bcs barely move the match
xlb in base ind_q12 l=200p  ; retuned for the drawn core's base and collector wiring
xrbs base b vss rppd w=2.5u l=1.21u  ; damps the base below the band, bypassed at 60 ghz
xcbs base b cap_cmim w=5.41u l=5.41u

xcore b c bias vss stage1_core

* collector feed
xlc c feed ind_q12 l=600p
xrfeed vdd feed vss rsil w=10u l=3.01u  ; carries the whole stage current and damps the feed
xcbyp feed vss cap_cmim w=44.67u l=44.67u
xcout c c_out cap_cmim w=28.23u l=28.23u  ; dc block

* estimated wire loads, removed when drawn
cwire_in in vss 2f
cwire_feed feed vss 3f
.ends stage1_alone

.subckt stage2_alone b_in c_out bias vdd vss

* input
xrreturn b_in vss vss rppd w=1u l=15.30u  ; dc return for the interstage node, which both dc blocks would leave floating
xcin b_in in cap_cmim w=28.23u l=28.23u  ; dc block
xlb in base ind_q12 l=249p
xrbs base b vss rppd w=1u l=1.40u
xcbs base b cap_cmim w=5.22u l=5.22u

xcore b c bias vss stage2_core

* collector feed and output match
xlc c feed ind_q12 l=151p
xrfeed vdd feed vss rsil w=20u l=31.94u  ; carries the whole stage current and lowers the collector for the swing
xcbyp feed vss cap_cmim w=44.67u l=44.67u
xcout c out cap_cmim w=28.23u l=28.23u  ; dc block
xlo out c_out ind_q12 l=3p

* estimated wire loads, removed when drawn
cwire_in in vss 2f
cwire_feed feed vss 3f
.ends stage2_alone

.subckt rf_chain rf_in rf_out bias1 bias2 vdd vss
xstage1 rf_in mid bias1 vdd vss stage1_alone
xstage2 mid rf_out bias2 vdd vss stage2_alone
.ends rf_chain
