silgam S21 at 60 GHz at codes 0, 16 and 31
.include benches/chip_sp.sp

.control
set num_threads=1
sp lin 1 60e9 60e9
let gain = db(s_2_1)
echo "gain0_db = $&gain"
alterparam b4 = 1
reset
sp lin 1 60e9 60e9
let gain = db(s_2_1)
echo "gain16_db = $&gain"
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
reset
sp lin 1 60e9 60e9
let gain = db(s_2_1)
echo "gain31_db = $&gain"
.endc
.end
