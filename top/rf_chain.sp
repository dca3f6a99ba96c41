.include emitter_return.sp

.subckt stage1_alone b_in c_out bias vdd vss

* input match
xlin b_in damp ind_q12 l=500p  ; shunt arm of the input match
xlpad b_in vss ind_q12 l=210p  ; tunes out the probe pad and the input's own susceptance at 60 ghz, set for the least move of the balance with 20 ff more pad
xrdin damp vss vss rppd w=5.5u l=1.07u  ; keeps s11 off the rim below the band
xcdin damp vss cap_cmim w=8.11u l=8.11u
xcin b_in in cap_cmim w=28.23u l=28.23u  ; dc block, large so that cap_wcs and cap_bcs barely move the match
xlb in base ind_q12 l=200p  ; retuned for the drawn core's base and collector wiring
xrbi base mid vss rppd w=10.2u l=0.5u  ; in-band damping, 20 ohm with its corner near 85 ghz, where cap_wcs and res_wcs move its loss little
xcbi base mid cap_cmim w=7.9u l=7.9u
xrbs mid b vss rppd w=1u l=0.5u  ; damps the base below the band, bypassed in band
xcbs mid b cap_cmim w=6.26u l=6.26u

xcore b c bias ret stage1_core
xreturn ret vss emitter_return1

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
xrbs base b vss rppd w=1u l=1.40u  ; damps the base below the band
xcbs base b cap_cmim w=5.8u l=5.8u  ; leaves little in-band loss in xrbs, so the cap corner moves the damping little
xcshunt base shunt cap_cmim w=20u l=20u  ; dc block
xlshunt shunt sink ind_q12 l=700p  ; with xrshunt (80 ohm), in-band damping whose conductance falls with frequency and follows no cap corner
xrshunt sink vss vss rppd w=2.5u l=0.5u

xcore b c bias ret stage2_core
xreturn ret vss emitter_return2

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

.subckt stage3_alone b_in c_out bias vdd vss

* input match
xlin b_in vss ind_q12 l=142p  ; shunt arm of the input match, and the dc return of the interstage node
xcin b_in in cap_cmim w=20.42u l=20.42u  ; dc block and series arm of the input match
xlb in base ind_q12 l=141p
xrbs base b vss rppd w=2u l=1.41u  ; damps the base below the band
xcbs base b cap_cmim w=5.27u l=5.27u  ; bypasses xrbs from about 17 ghz up, small so that the fast corner with cap_wcs keeps some damping in band

xcore b c bias ret stage3_core
xreturn ret vss emitter_return3

* collector feed and output match
xlc c feed ind_q12 l=195p
xrfeed vdd feed vss rsil w=10u l=33.03u  ; 24 ohm holds the collector near 1.15 v at 1.32 v and -20 c, so peak v_ce at 0 dbm stays under 1.55 v
xcbyp feed vss cap_cmim w=44.67u l=44.67u
xcout c out cap_cmim w=12.95u l=12.95u  ; dc block and series arm of the output match
xlo out c_out ind_q12 l=61p

* estimated wire loads, removed when drawn
cwire_in in vss 2f
cwire_feed feed vss 3f
.ends stage3_alone

.subckt rf_chain rf_in rf_out bias1 bias2 bias3 vdd vss
xstage1 rf_in mid1 bias1 vdd vss stage1_alone
xstage2 mid1 mid2 bias2 vdd vss stage2_alone
xstage3 mid2 rf_out bias3 vdd vss stage3_alone
.ends rf_chain
