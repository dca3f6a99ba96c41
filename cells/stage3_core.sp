.subckt stage3_core b c bias vss

* rf array
xq1 c b vss vss npn13G2 Nx=1  ; six nx=1 devices set the load line, 0 dbm out swings the pins about 0.3 v
xq2 c b vss vss npn13G2 Nx=1
xq3 c b vss vss npn13G2 Nx=1
xq4 c b vss vss npn13G2 Nx=1
xq5 c b vss vss npn13G2 Nx=1
xq6 c b vss vss npn13G2 Nx=1

* mirror
xm1 bias mirror tail vss npn13G2 Nx=1  ; one device against six, run at about 40 % of the rf density, so its own current is near 7 % of the stage
xre tail vss vss rsil w=2u l=27.42u  ; 100 ohm, whose tc follows vt, so the ratio of about 14 holds from -20 to 85 c
xrm bias mirror vss rppd w=0.5u l=62u  ; cancels the drop of the rf base current in xrb, so beta spread moves the ratio little
xrb bias b vss rppd w=1u l=7.47u  ; 2 kohm isolates the base from the mirror at 60 ghz

* feedback
xcf c b cap_cmim w=1.15u l=1.15u  ; smallest legal mim (mim.a, mim.f), because each further 2 ff cost about 0.7 db at tt
.ends stage3_core
