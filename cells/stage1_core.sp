.subckt stage1_core b c bias vss

* rf array
xq1 c b vss vss npn13G2 Nx=1  ; four separate nx=1 devices keep the impedance level high and average the area draws
xq2 c b vss vss npn13G2 Nx=1
xq3 c b vss vss npn13G2 Nx=1
xq4 c b vss vss npn13G2 Nx=1

* mirror
xm1 bias mirror tail vss npn13G2 Nx=1  ; three instances offset the drop of the rf base current in xrl
xm2 bias mirror tail vss npn13G2 Nx=1
xm3 bias mirror tail vss npn13G2 Nx=1
xre tail vss vss rsil w=2u l=70u  ; steepens the mirror law against the flattening by xrl, so the gain against code stays where the dac expects it
xrm bias mirror vss rppd w=1u l=112.4u  ; cancels the drop of the rf base current in xrl and xrb at code 16, so beta spread cancels
xrb feed b vss rppd w=1.5u l=2.62u  ; about 500 ohm to the ac-grounded feed, as much as fast devices at -20 c stay stable with

* thermal lead
xrl bias feed vss rppd w=1u l=7.33u  ; base ballast whose drop lags a code step behind xcl, shortened by what xrb grew so the dc drop is kept
xcl1 bias feed cap_cmim w=73u l=73u  ; xcl1 and xcl2 let the base overshoot a code step by about what the rf devices' heating lags it at 6 ns, each near the mim.g limit
xcl2 bias feed cap_cmim w=73u l=73u

* feedback
xcf c b cap_cmim w=1.15u l=1.15u  ; smallest legal mim (mim.a, mim.f), sets k near one at the top of the range
.ends stage1_core
