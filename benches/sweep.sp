silgam S-parameters from 1 to 200 GHz at every code
.include benches/chip_sp.sp

.control
set num_threads=1
let code = 0
while code < 32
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
  sp lin 200 1e9 200e9
  wrdata sparameters_$&code s_1_1 s_2_1 s_1_2 s_2_2
  let code = code + 1
end
.endc
.end
