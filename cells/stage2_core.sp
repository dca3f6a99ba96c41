.subckt stage2_core b c bias vss

* rf array
xq1 c b vss vss npn13G2 Nx=1  ; six separate nx=1 devices carry the output swing
xq2 c b vss vss npn13G2 Nx=1
xq3 c b vss vss npn13G2 Nx=1
xq4 c b vss vss npn13G2 Nx=1
xq5 c b vss vss npn13G2 Nx=1
xq6 c b vss vss npn13G2 Nx=1

* mirror
xm1 bias mirror tail vss npn13G2 Nx=1  ; two instances set a ratio of three
xm2 bias mirror tail vss npn13G2 Nx=1
xre tail vss vss rsil w=2u l=11.03u  ; steepens the mirror law so the gain steps stay even
xrm bias mirror vss rppd w=1u l=22u  ; cancels the drop of the rf base current in xrb at code 16
xrb bias b vss rppd w=1u l=1.8u  ; about 530 ohm isolates the base from the mirror at 60 ghz, larger bends the mirror law more than xrm can cancel

* feedback
xcf c b cap_cmim w=1.15u l=1.15u  ; smallest legal mim (mim.a, mim.f), sets k near one at the top of the range
.ends stage2_core
