silgam each stage alone between 50 ohm and each bare core, at codes 0 and 31
.include top/rf_chain.sp

.param b=0 drive_b=1 drive_c=0

* a 1 tohm shunt on every node gives the dac's diode nodes a dc path, because the operating
* point otherwise started from a singular matrix with typical devices at 85 c and 1.32 v
.options rshunt=1e12
vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg
vcode code_source 0 {vdd*b}
rcode code_source code 1k
xdac iref code code code code code bias1 bias2 bias3 vdd vss bias_dac

* stages with their embedding
vport1 s1_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 s1_out 0 dc 0 ac 0 portnum 2 z0 50
xstage1 s1_in s1_out bias1 vdd vss stage1_alone
vport3 s2_in 0 dc 0 ac 0 portnum 3 z0 50
vport4 s2_out 0 dc 0 ac 0 portnum 4 z0 50
xstage2 s2_in s2_out bias2 vdd vss stage2_alone
vport5 s3_in 0 dc 0 ac 0 portnum 5 z0 50
vport6 s3_out 0 dc 0 ac 0 portnum 6 z0 50
xstage3 s3_in s3_out bias3 vdd vss stage3_alone

* bare cores at the same bias, fed through ideal bias tees from the stages' own collector
* voltages; ac drives at base or collector, with the other side shorted, give their
* y-parameters, because six more sp ports made the analysis some forty times slower
iref_core iref_core 0 50u
rref_core iref_core 0 1meg
xdac_core iref_core code code code code code core_bias1 core_bias2 core_bias3 vdd vss bias_dac
ecopy1 core_feed1 0 xstage1.c 0 1
lfeed1 core_feed1 core_c1 1
cblock_c1 core_c1 core_out1 1
cblock_b1 core_in1 core_b1 1
vdrive_b1 core_in1 0 dc 0 ac {drive_b}
vdrive_c1 core_out1 0 dc 0 ac {drive_c}
xcore1 core_b1 core_c1 core_bias1 vss stage1_core
ecopy2 core_feed2 0 xstage2.c 0 1
lfeed2 core_feed2 core_c2 1
cblock_c2 core_c2 core_out2 1
cblock_b2 core_in2 core_b2 1
vdrive_b2 core_in2 0 dc 0 ac {drive_b}
vdrive_c2 core_out2 0 dc 0 ac {drive_c}
xcore2 core_b2 core_c2 core_bias2 vss stage2_core

.control
set num_threads=1
foreach level 0 1
  alterparam b = $level
  reset
  sp lin 200 1e9 200e9
  wrdata stage1_code$level s_1_1 s_2_1 s_1_2 s_2_2
  wrdata stage2_code$level s_3_3 s_4_3 s_3_4 s_4_4
  wrdata stage3_code$level s_5_5 s_6_5 s_5_6 s_6_6
  foreach side b c
    alterparam drive_b = 0
    alterparam drive_c = 0
    alterparam drive_{$side} = 1
    reset
    ac lin 200 1e9 200e9
    let base1 = -i(vdrive_b1)
    let collector1 = -i(vdrive_c1)
    let base2 = -i(vdrive_b2)
    let collector2 = -i(vdrive_c2)
    wrdata core1_drive_{$side}_code$level base1 collector1
    wrdata core2_drive_{$side}_code$level base2 collector2
  end
end
.endc
.end
