.subckt detector_pair a_in b_in a_out b_out zero vdd vss

* bias reference
xmref pref pref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror unit, long for matching
xrref pref vss vss rppd w=0.5u l=110u ; about 9 ua at tt
xmrep nbase pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=6.7u pd=6.7u ; two units, 18 ua
xqrep nbase nbase rep_e vss npn13G2 Nx=1 ; smallest emitter, its area draw moves both detectors alike
xrrep rep_e vss vss rppd w=2u l=55.5u ; 130 mv, so about 90 mv is left across each detector emitter resistor

* start-up helper
* the replica alone needs about 25 ns to charge both input capacitors, so a helper pulls nbase up
* until a sensing hbt conducts, about 0.1 v short of the bias; its collector sits on a pmos diode, so it never saturates
xqsense sense_c nbase sense_e vss npn13G2 Nx=1 ; smallest emitter
xrsense sense_e vss vss rppd w=0.5u l=47u ; 25 kohm bounds the sensor current near 6 ua
xmsdiode sense_c sense_c vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the mirror beside it
xmsmirror start sense_c vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls start to vdd once the sensor conducts
xmssink start vdd vss vss sg13_lv_nmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u ; about 1 ua, the trip current
xmhelp nbase start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few hundred ua while on

* common mode of both auto-zero nodes
xrcm1 vdd vcm vss rppd w=1u l=56.6u ; 15 kohm over 5 kohm, a quarter of vdd for the pmos inputs, stiff enough that vcm
xrcm2 vcm vss vss rppd w=1u l=18.9u ; recovers within the zero from the charge that the switches dump into it at power-up
xccm vcm vss cap_cmim w=18u l=18u ; 0.5 pf against kickback while zero is high

* detector a
xcina a_in a_base cap_cmim w=16.3u l=16.3u ; 400 ff, large against the base so its area draw barely moves the divider
xrba nbase a_base vss rppd w=0.5u l=7.6u ; 4 kohm, the input capacitor charges well within the zero
xqa a_col a_base a_emit vss npn13G2 Nx=1 ; one smallest emitter, its area draw moves the tap's bottom leg least
xrea a_emit vss vss rppd w=2u l=11u ; 1.45 kohm, gm times this resistor near 3, so the area draw moves the conversion gain less
xcea a_emit vss cap_cmim w=23u l=23u ; 0.8 pf grounds the emitter at 60 ghz and settles in 0.3 ns
xrca vdd a_col vss rppd w=2u l=63.5u ; about 5.7 times the emitter resistor, wide for matching
xccola a_col vss cap_cmim w=3.6u l=3.6u ; 20 ff takes the 60 ghz collector current
xrfa a_col a_filt vss rppd w=1u l=7.5u ; 2 kohm with the coupling path filters the residual tone
xc1a a_filt a_gate cap_cmim w=16.3u l=16.3u ; 400 ff against about 60 ff of preamplifier input

* detector b
xcinb b_in b_base cap_cmim w=16.3u l=16.3u ; as detector a
xrbb nbase b_base vss rppd w=0.5u l=7.6u
xqb b_col b_base b_emit vss npn13G2 Nx=1
xreb b_emit vss vss rppd w=2u l=11u
xceb b_emit vss cap_cmim w=23u l=23u
xrcb vdd b_col vss rppd w=2u l=63.5u
xccolb b_col vss cap_cmim w=3.6u l=3.6u
xrfb b_col b_filt vss rppd w=1u l=7.5u
xc1b b_filt b_gate cap_cmim w=16.3u l=16.3u

* preamplifier, two stages
* their offsets are stored on the output capacitors, and each stage crosses its outputs,
* so that more tone at a_in lowers a_out
xmtail1 tail1 pref vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.4p ad=2.4p ps=20u pd=20u ; six units, 54 ua
xmpa1 b_mid a_gate tail1 vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=1.2p ad=1.2p ps=11u pd=11u ; gm over id near 11, short for a light input load
xmpb1 a_mid b_gate tail1 vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=1.2p ad=1.2p ps=11u pd=11u
xrl1a a_mid vss vss rppd w=1u l=53u ; 14 kohm, gain about 4, output near the input common mode
xrl1b b_mid vss vss rppd w=1u l=53u
xmtail2 tail2 pref vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.2p ad=3.2p ps=27u pd=27u ; eight units, 72 ua for the output capacitors
xmpa2 b_amp a_mid tail2 vdd sg13_lv_pmos w=10u l=0.25u ng=2 as=1.5p ad=1.5p ps=13u pd=13u ; same density as the first stage
xmpb2 a_amp b_mid tail2 vdd sg13_lv_pmos w=10u l=0.25u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xrl2a a_amp vss vss rppd w=1u l=40u ; 10 kohm, gain about 4
xrl2b b_amp vss vss rppd w=1u l=40u
xc2a a_amp a_hold cap_cmim w=25.8u l=25.8u ; 1 pf, about twenty times the buffer input
xc2b b_amp b_hold cap_cmim w=25.8u l=25.8u

* buffer between the held nodes and the comparator
* the comparator kicks its inputs by several hundred millivolts each cycle, so it must never see the held nodes
xmtail3 tail3 pref vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.2p ad=3.2p ps=27u pd=27u ; eight units, 72 ua
xmpa3 b_out a_hold tail3 vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=2.4p ad=2.4p ps=22u pd=22u ; 4 um2, near 1 mv sigma
xmpb3 a_out b_hold tail3 vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=2.4p ad=2.4p ps=22u pd=22u
xrl3a a_out vss vss rppd w=1u l=33u ; 8.3 kohm, output at the comparator's input common mode
xrl3b b_out vss vss rppd w=1u l=33u

* auto-zero switches
* the output switches open about 1 ns after the gate switches, so that the gate switches' charge is stored too
xsga a_gate zero vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, and identical on both sides so the charge cancels
xsgb b_gate zero vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsoa a_hold zero_late vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsob b_hold zero_late vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* zero delayed on its falling edge
xmd1p zero_n zero vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u ; weak pull-up sets the delay
xmd1n zero_n zero vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd zero_n vss cap_cmim w=4u l=4u ; 24 ff
xmd2p zero_late zero_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmd2n zero_late zero_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads, removed when drawn
cwire1 a_hold vss 3f
cwire2 b_hold vss 3f
cwire3 a_gate vss 2f
cwire4 b_gate vss 2f
cwire5 a_mid vss 2f
cwire6 b_mid vss 2f
cwire7 a_amp vss 2f
cwire8 b_amp vss 2f
cwire9 nbase vss 3f
cwire10 tail1 vss 2f
cwire11 tail2 vss 2f
cwire12 tail3 vss 2f
cwire13 a_out vss 2f
cwire14 b_out vss 2f

.ends detector_pair
