silgam detector balance at 60 GHz, code 16
.include benches/tester_fixture.sp

.control
set num_threads=1
save xchip.tap xchip.ref_tap rf_out

* the gain at which both detector inputs are equal for the incident wave of 0.5 that each
* 1 V source gives into 50 ohm
ac lin 1 60e9 60e9
let balance = db(2*mag(v(xchip.ref_tap))*mag(v(rf_out))/mag(v(xchip.tap)))
echo "balance_db = $&balance"
.endc
.end
