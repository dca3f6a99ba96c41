* output tap and reference divider that feed the detector pair

.subckt sense_taps rf_out ref_in tap ref_tap vss

* output tap, two cmim, so that its ratio is a cmim ratio
xtap_top rf_out tap cap_cmim w=2.53u l=2.53u
xtap_bottom tap vss cap_cmim w=4.19u l=4.19u
xtap_return tap vss vss rppd w=0.5u l=20u

* reference port: a capacitive divider of the same kind, and dc returns only
* the port is not terminated in 50 ohm (review d1 asks for it)
xref_top ref_in ref_tap cap_cmim w=4.15u l=4.15u
xref_bottom ref_tap vss cap_cmim w=2.53u l=2.53u
xref_return ref_in vss vss rppd w=0.5u l=20u
xref_tap_return ref_tap vss vss rppd w=0.5u l=20u

* estimated wire loads
cw_tap tap vss 3f
cw_ref ref_tap vss 3f

.ends sense_taps
