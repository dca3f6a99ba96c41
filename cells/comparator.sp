.subckt comparator inp inn clk high vdd vss

* strongarm, pmos input, evaluates while clk is low
xmtail tail clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=0.88p ad=0.88p ps=11.5u pd=11.5u ; wide switch, the pair sets the current
xminp xp inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.4p ad=2.4p ps=26u pd=26u ; 10 um2 gives about 1 mv sigma for the pair
xminn xn inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.4p ad=2.4p ps=26u pd=26u
xmlp1 reset_side set_side xp vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.6p ad=0.6p ps=5.4u pd=5.4u ; long latch devices, their mismatch is only divided by the input gain
xmlp2 set_side reset_side xn vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.6p ad=0.6p ps=5.4u pd=5.4u
xmln1 reset_side set_side vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for matching
xmln2 set_side reset_side vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset while clk is high
xmr1 reset_side clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, reset has 2 ns
xmr2 set_side clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 xp clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 xn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* matched inverters, so that the latch state never loads the decision nodes unevenly
xmbp1 set_n set_side vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xmbn1 set_n set_side vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp2 reset_n reset_side vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn2 reset_n reset_side vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand sr latch, holds while both sides are reset low
xmq1 high set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum nand, drives the logic input
xmq2 high low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq3 high set_n q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq4 q1 low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq5 low reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq6 low high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq7 low reset_n q2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq8 q2 high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads, removed when drawn
cwire1 tail vss 2f
cwire2 reset_side vss 1f
cwire3 set_side vss 1f

.ends comparator
