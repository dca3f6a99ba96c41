silgam noise figure at 60 GHz at code 16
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

* lone resistors, to read kT and to show that the poly resistors are noisy here
iplain 0 plain dc 0 ac 1
rplain plain 0 50
ipoly 0 poly dc 0 ac 1
xpoly poly 0 0 rppd w=0.5u l=2u

.control
set num_threads=1
noise v(plain) iplain lin 1 1e6 1e6
let kt = onoise_spectrum * inoise_spectrum / 4
set kt_plain = $&kt
noise v(poly) ipoly lin 1 1e6 1e6
let ratio = onoise_spectrum * inoise_spectrum / 4 / $kt_plain
echo "poly_noise_ratio = $&ratio"
noise v(rf_out) vsource lin 1 60e9 60e9

* the source resistor is at the corner's temperature, so its own noise is taken out and the
* added noise is referred to a source at 290 k, as the noise figure is defined
let kt_standard = 1.380649e-23 * 290
let nf = 10 * log10(1 + (inoise_spectrum ^ 2 - 4 * $kt_plain * 50) / (4 * kt_standard * 50))
echo "nf_db = $&nf"
.endc
.end
