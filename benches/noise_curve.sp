silgam noise figure from 50 to 70 GHz at code 16
.include top/rf_chain.sp
.include top/sense.sp
.include top/silgam.sp
xchip rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss silgam

vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50
rs_ref ref_in 0 50
cpad_in rf_in 0 20f
cpad_out rf_out 0 20f
cpad_ref ref_in 0 20f
vclock clk 0 0
vzero zero_source 0 {vdd}
rzero zero_source zero 1k
vcode4 code_source4 0 {vdd}
rcode4 code_source4 code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* lone resistor, to read kT at the corner's temperature
iplain 0 plain dc 0 ac 1
rplain plain 0 50

.control
set num_threads=1
noise v(plain) iplain lin 1 1e6 1e6
let kt = onoise_spectrum * inoise_spectrum / 4
set kt_plain = $&kt

* 0.25 GHz steps, so 57, 60 and 64 GHz are points of the sweep
noise v(rf_out) vsource lin 81 50e9 70e9

* the single-point run above makes no integrated plot, so the sweep's spectrum is noise2 and
* the current plot after the sweep is its integrated noise3
setplot noise2
let kt_standard = 1.380649e-23 * 290
let nf = 10 * log10(1 + (inoise_spectrum ^ 2 - 4 * $kt_plain * 50) / (4 * kt_standard * 50))
wrdata noise_figure nf
let nf57 = nf[28]
let nf60 = nf[40]
let nf64 = nf[56]
echo "nf57_db = $&nf57"
echo "nf60_db = $&nf60"
echo "nf64_db = $&nf64"
.endc
.end
