silgam S21 at 60 GHz at a held code from -20 to 85 C
.include benches/chip_sp.sp

* the code is found at 27 C as the search finds it, the largest code whose gain is not above
* 14 dB, and then held; option temp is set after the reset, which restores the corner's own
.control
set num_threads=1
let code = 0
foreach weight 16 8 4 2 1
  let trial = code + $weight
  let rest = trial
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let b4 = floor(rest / 2)
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam b4 = $&b4
  reset
  option temp=27
  sp lin 1 60e9 60e9
  let gain = db(s_2_1)
  if gain le 14
    let code = trial
  end
end

let rest = code
let b0 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let b1 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let b2 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let b3 = rest - 2 * floor(rest / 2)
let b4 = floor(rest / 2)
alterparam b0 = $&b0
alterparam b1 = $&b1
alterparam b2 = $&b2
alterparam b3 = $&b3
alterparam b4 = $&b4
reset
option temp=27
sp lin 1 60e9 60e9
let room = db(s_2_1)
set room_db = "$&room"
option temp=-20
sp lin 1 60e9 60e9
let cold = db(s_2_1)
set cold_db = "$&cold"
option temp=85
sp lin 1 60e9 60e9
let hot = db(s_2_1)
let drift = abs($cold_db - hot)
echo "held_code = $&code"
echo "gain27_db = $room_db"
echo "gain_cold_db = $cold_db"
echo "gain_hot_db = $&hot"
echo "drift_db = $&drift"
.endc
.end
