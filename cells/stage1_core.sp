.subckt stage1_core b c bias vss

* rf array
xq1 c b vss vss npn13G2 Nx=1  ; four separate nx=1 devices keep the impedance level high and average the area draws
xq2 c b vss vss npn13G2 Nx=1
xq3 c b vss vss npn13G2 Nx=1
xq4 c b vss vss npn13G2 Nx=1

* mirror
xm1 bias mirror tail vss npn13G2 Nx=1  ; three instances offset the drop of the rf base current in xrb
xm2 bias mirror tail vss npn13G2 Nx=1
xm3 bias mirror tail vss npn13G2 Nx=1
xre tail vss vss rsil w=2u l=60u  ; shorter than the base drops alone would need, because xrm over-cancels them
xrm bias mirror vss rppd w=1u l=200u  ; the thermal lead, whose spread capacitance and drawn wiring lag the mirror bases so that the bias pin dips after a code step down by about what the rf devices' heating lags it at 6 ns. its length is set on the extraction, because 11 ff more on the mirror bases moved settle by about 0.15 db

* base feed
xrb feed b vss rppd w=1.5u l=2.62u  ; about 500 ohm to the ac-grounded feed, as much as fast devices at -20 c stay stable with
xrl bias feed vss rppd w=1u l=1u  ; short, so the base follows the bias pin within about 1 ns
xcl1 bias feed cap_cmim w=12u l=12u  ; xcl1 and xcl2 hold the feed at the bias pin at 60 ghz, small so that the base network's charge does not leave them a slow tail
xcl2 bias feed cap_cmim w=12u l=12u

* feedback
xcf c b cap_cmim w=1.15u l=1.15u  ; smallest legal mim (mim.a, mim.f), sets k near one at the top of the range
.ends stage1_core
