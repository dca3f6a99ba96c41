silgam bias dac output currents over the 32 codes, dac alone

vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg

* code pins through the logic's source resistance, bits taken from one swept count
vcount count 0 0
bcode0 code_source0 0 v = {vdd} * (floor((v(count) + 0.5) / 1) - 2 * floor((v(count) + 0.5) / 2))
bcode1 code_source1 0 v = {vdd} * (floor((v(count) + 0.5) / 2) - 2 * floor((v(count) + 0.5) / 4))
bcode2 code_source2 0 v = {vdd} * (floor((v(count) + 0.5) / 4) - 2 * floor((v(count) + 0.5) / 8))
bcode3 code_source3 0 v = {vdd} * (floor((v(count) + 0.5) / 8) - 2 * floor((v(count) + 0.5) / 16))
bcode4 code_source4 0 v = {vdd} * (floor((v(count) + 0.5) / 16) - 2 * floor((v(count) + 0.5) / 32))
rcode0 code_source0 code0 1k
rcode1 code_source1 code1 1k
rcode2 code_source2 code2 1k
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k

xdac iref code4 code3 code2 code1 code0 out1 out2 vdd vss bias_dac

* loads copy the stage mirrors, so each output sits at its own headroom
vsense1 out1 load1 0
xload1a load1 load1 tail1 vss npn13G2 Nx=1
xload1b load1 load1 tail1 vss npn13G2 Nx=1
xload1c load1 load1 tail1 vss npn13G2 Nx=1
xdegen1 tail1 vss vss rsil w=2u l=70u
vsense2 out2 load2 0
xload2a load2 load2 tail2 vss npn13G2 Nx=1
xload2b load2 load2 tail2 vss npn13G2 Nx=1
xdegen2 tail2 vss vss rsil w=2u l=11.03u

.control
set num_threads=1
dc vcount 0 31 1
let out1_ua = i(vsense1) * 1e6
let out2_ua = i(vsense2) * 1e6
let step1 = out1_ua[1,31] - out1_ua[0,30]
let step2 = out2_ua[1,31] - out2_ua[0,30]
let least = vecmin(step1)
if vecmin(step2) < least
 let least = vecmin(step2)
end
let first1 = out1_ua[0]
let first2 = out2_ua[0]
let last1 = out1_ua[31]
let last2 = out2_ua[31]
let widest1 = vecmax(step1)
let widest2 = vecmax(step2)
echo "# code 0: out1 $&first1 ua, out2 $&first2 ua; code 31: out1 $&last1 ua, out2 $&last2 ua"
echo "# largest steps: out1 $&widest1 ua, out2 $&widest2 ua"
echo "step_min_ua = $&least"
.endc
.end
