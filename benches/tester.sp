silgam detector balance against the tester's source match and pad capacitance at 60 GHz
.include benches/tester_fixture.sp

.control
set num_threads=1
save xchip.tap xchip.ref_tap rf_out
let omega = 2*pi*60e9
let gamma = 0.15

* vectors made in an ac plot are lost with the next analysis, so each result is
* carried back to the const plot through a string variable

* nominal balance, the gain at which both detector inputs are equal for the incident
* wave of 0.5 that each 1 V source gives into 50 ohm
ac lin 1 60e9 60e9
let ratio = db(mag(v(xchip.tap))/mag(v(xchip.ref_tap)))
let balance = db(2*mag(v(xchip.ref_tap))*mag(v(rf_out))/mag(v(xchip.tap)))
let tap = db(mag(v(xchip.tap))/mag(v(rf_out)))
let reference = db(2*mag(v(xchip.ref_tap)))
echo "balance_db = $&balance"
echo "tap_db = $&tap"
echo "ref_db = $&reference"
set result = "$&ratio"
setplot const
let nominal = $result

* source match, |gamma| = 0.15 at four phases, first at rf_in (port 0), then at ref_in
* the source voltage is scaled by |zs + 50|/100 so that the incident wave stays 0.5
let match = vector(2)*0
foreach port 0 1
  foreach phase 0 90 180 270
    let angle = $phase*pi/180
    let den = 1 + gamma^2 - 2*gamma*cos(angle)
    let rsource = 50*(1 - gamma^2)/den
    let xsource = 100*gamma*sin(angle)/den
    let scale = sqrt((rsource + 50)^2 + xsource^2)/100
    let lsource = 1e-15 + (xsource gt 1e-6)*xsource/omega
    let csource = 1e-9
    if xsource lt -1e-6
      let csource = -1/(omega*xsource)
    end
    let on_in = 1 - $port
    let on_ref = $port
    let value = 50 + on_in*(rsource - 50)
    alter rs_in = $&value
    let value = 50 + on_ref*(rsource - 50)
    alter rs_ref = $&value
    let value = on_in*lsource + on_ref*1e-15
    alter ls_in = $&value
    let value = on_ref*lsource + on_in*1e-15
    alter ls_ref = $&value
    let value = on_in*csource + on_ref*1e-9
    alter cs_in = $&value
    let value = on_ref*csource + on_in*1e-9
    alter cs_ref = $&value
    let gain_in = 1 + on_in*(scale - 1)
    let gain_ref = 1 + on_ref*(scale - 1)
    set gain_in_text = "$&gain_in"
    set gain_ref_text = "$&gain_ref"
    ac lin 1 60e9 60e9
    let ratio = db($gain_in_text*mag(v(xchip.tap))/($gain_ref_text*mag(v(xchip.ref_tap))))
    set result = "$&ratio"
    setplot const
    let shift = abs($result - nominal)
    if shift gt match[$port]
      let match[$port] = shift
    end
  end
end
alter rs_in = 50
alter ls_in = 1e-15
alter cs_in = 1e-9
alter rs_ref = 50
alter ls_ref = 1e-15
alter cs_ref = 1e-9
let worst = vecmax(match)
let value = match[0]
echo "match_in_db = $&value"
let value = match[1]
echo "match_ref_db = $&value"

* 20 fF more at each pad
let pad = vector(3)*0
foreach index 0 1 2
  let extra = vector(3)*0
  let extra[$index] = 20e-15
  let value = 20e-15 + extra[0]
  alter cpad_in = $&value
  let value = 20e-15 + extra[1]
  alter cpad_ref = $&value
  let value = 20e-15 + extra[2]
  alter cpad_out = $&value
  ac lin 1 60e9 60e9
  let ratio = db(mag(v(xchip.tap))/mag(v(xchip.ref_tap)))
  set result = "$&ratio"
  setplot const
  let pad[$index] = abs($result - nominal)
end
alter cpad_in = 20f
alter cpad_ref = 20f
alter cpad_out = 20f
let value = pad[0]
echo "pad_in_db = $&value"
let value = pad[1]
echo "pad_ref_db = $&value"
let value = pad[2]
echo "pad_out_db = $&value"
if vecmax(pad) gt worst
  let worst = vecmax(pad)
end

* load at rf_out, |gamma| at eight phases, first 0.15 as the sources are allowed and then
* 0.01, the procedure's bound; the tap reads the voltage at rf_out, so the balance moves by
* about 20 log|1 + gamma|, and a rise of the ratio ends the search at a lower gain
let load_gamma = vector(2)
let load_gamma[0] = gamma
let load_gamma[1] = 0.01
let rise = vector(2)*0
let fall = vector(2)*0
foreach case 0 1
  let magnitude = load_gamma[$case]
  foreach phase 0 45 90 135 180 225 270 315
    let angle = $phase*pi/180
    let den = 1 + magnitude^2 - 2*magnitude*cos(angle)
    let value = 50*(1 - magnitude^2)/den
    alter rload = $&value
    let xload = 100*magnitude*sin(angle)/den
    let value = 1e-15 + (xload gt 1e-6)*xload/omega
    alter lload = $&value
    let value = 1e-9
    if xload lt -1e-6
      let value = -1/(omega*xload)
    end
    alter cload = $&value
    ac lin 1 60e9 60e9
    let ratio = db(mag(v(xchip.tap))/mag(v(xchip.ref_tap)))
    set result = "$&ratio"
    setplot const
    let shift = $result - nominal
    if shift gt rise[$case]
      let rise[$case] = shift
    end
    if shift lt fall[$case]
      let fall[$case] = shift
    end
  end
end
alter rload = 50
alter lload = 1e-15
alter cload = 1e-9
let value = rise[0]
echo "load_rise_db = $&value"
let value = fall[0]
echo "load_fall_db = $&value"
let value = rise[1]
if -fall[1] gt value
  let value = -fall[1]
end
echo "load_bound_db = $&value"

echo "ratio_shift_db = $&worst"
.endc
.end
