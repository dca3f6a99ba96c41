silgam bias dac output currents over the 32 codes, dac alone

vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg

* code pins through the logic's source resistance, from a count swept in dc; each bit ramps
* between codes, so every point starts close to the last one
vcount count 0 0
bcode0 code_source0 0 v = {vdd} * pwl(v(count),
+ 0,0, 0.2,0, 0.8,1, 1.2,1, 1.8,0, 2.2,0, 2.8,1, 3.2,1, 3.8,0, 4.2,0, 4.8,1, 5.2,1,
+ 5.8,0, 6.2,0, 6.8,1, 7.2,1, 7.8,0, 8.2,0, 8.8,1, 9.2,1, 9.8,0, 10.2,0, 10.8,1, 11.2,1,
+ 11.8,0, 12.2,0, 12.8,1, 13.2,1, 13.8,0, 14.2,0, 14.8,1, 15.2,1, 15.8,0, 16.2,0, 16.8,1, 17.2,1,
+ 17.8,0, 18.2,0, 18.8,1, 19.2,1, 19.8,0, 20.2,0, 20.8,1, 21.2,1, 21.8,0, 22.2,0, 22.8,1, 23.2,1,
+ 23.8,0, 24.2,0, 24.8,1, 25.2,1, 25.8,0, 26.2,0, 26.8,1, 27.2,1, 27.8,0, 28.2,0, 28.8,1, 29.2,1,
+ 29.8,0, 30.2,0, 30.8,1, 31,1)
bcode1 code_source1 0 v = {vdd} * pwl(v(count),
+ 0,0, 1.2,0, 1.8,1, 3.2,1, 3.8,0, 5.2,0, 5.8,1, 7.2,1, 7.8,0, 9.2,0, 9.8,1, 11.2,1,
+ 11.8,0, 13.2,0, 13.8,1, 15.2,1, 15.8,0, 17.2,0, 17.8,1, 19.2,1, 19.8,0, 21.2,0, 21.8,1, 23.2,1,
+ 23.8,0, 25.2,0, 25.8,1, 27.2,1, 27.8,0, 29.2,0, 29.8,1, 31,1)
bcode2 code_source2 0 v = {vdd} * pwl(v(count),
+ 0,0, 3.2,0, 3.8,1, 7.2,1, 7.8,0, 11.2,0, 11.8,1, 15.2,1, 15.8,0, 19.2,0, 19.8,1, 23.2,1,
+ 23.8,0, 27.2,0, 27.8,1, 31,1)
bcode3 code_source3 0 v = {vdd} * pwl(v(count),
+ 0,0, 7.2,0, 7.8,1, 15.2,1, 15.8,0, 23.2,0, 23.8,1, 31,1)
bcode4 code_source4 0 v = {vdd} * pwl(v(count),
+ 0,0, 15.2,0, 15.8,1, 31,1)
rcode0 code_source0 code0 1k
rcode1 code_source1 code1 1k
rcode2 code_source2 code2 1k
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k

xdac iref code4 code3 code2 code1 code0 out1 out2 out3 vdd vss bias_dac

* loads copy the stage mirrors, so each output sits at its own headroom; they are kept
* cool because self-heating only slows the operating point here
vsense1 out1 load1 0
xload1a load1 load1 tail1 vss npn13G2 Nx=1 selft=0
xload1b load1 load1 tail1 vss npn13G2 Nx=1 selft=0
xload1c load1 load1 tail1 vss npn13G2 Nx=1 selft=0
xdegen1 tail1 vss vss rsil w=2u l=70u
vsense2 out2 load2 0
xload2a load2 load2 tail2 vss npn13G2 Nx=1 selft=0
xload2b load2 load2 tail2 vss npn13G2 Nx=1 selft=0
xdegen2 tail2 vss vss rsil w=2u l=11.03u
vsense3 out3 load3 0
xload3a load3 load3 tail3 vss npn13G2 Nx=1 selft=0
xload3b load3 load3 tail3 vss npn13G2 Nx=1 selft=0
xdegen3 tail3 vss vss rsil w=2u l=11.03u

* a shunt on every node shortens the gmin stepping that the drawn netlist needs at some codes
.options rshunt=1e12

.control
set num_threads=1
dc vcount 0 31 0.1
set least = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
 let point = $code * 10
 set index = "$&point"
 let now1 = i(vsense1)[$index] * 1e6
 if $code > 0
  let step1 = now1 - $last1
  if step1 < $least
   set least = "$&step1"
  end
 end
 set last1 = "$&now1"
end
let out1 = i(vsense1) * 1e6
let out2 = i(vsense2) * 1e6
let out3 = i(vsense3) * 1e6
let spread2 = vecmax(out2) - vecmin(out2)
let spread3 = vecmax(out3) - vecmin(out3)
let low1 = out1[0]
let low2 = out2[0]
let low3 = out3[0]
let high1 = out1[310]
let high2 = out2[310]
let high3 = out3[310]
echo "# code 0: out1 $&low1 ua, out2 $&low2 ua, out3 $&low3 ua"
echo "# code 31: out1 $&high1 ua, out2 $&high2 ua, out3 $&high3 ua"
echo "# out2 and out3 move $&spread2 and $&spread3 ua over the codes"
echo "step_min_ua = $least"
.endc
.end
