.subckt ind_q12 a b l=100p cp=2f
* cp is the winding capacitance, which sets the self-resonance (170 ghz at 500 ph)

* series branch that, with cp across it, gives q = 12 and exactly l at 60 ghz
.param w0 = {2*3.14159265*60e9}
.param react = {w0*l}
.param loss = {react/12}
.param shunt = {w0*cp}
.param den = {(1 + shunt*react)**2 + (shunt*loss)**2}
.param rseries = {loss/den}
.param xseries = {(react*(1 + shunt*react) + shunt*loss**2)/den}

* 2 ohm/nh at dc, the rest of the loss in a skin branch whose corner is at 30 ghz
.param rdc = {2e9*l}
.param rskin = {(rseries - rdc)/0.8}
.param lskin = {2*rskin/w0}
.param lmain = {(xseries - 0.4*rskin)/w0}

lmain a mid {lmain}
rdc mid skin {rdc}
rskin skin b {rskin}
lskin skin b {lskin}
cwinding a b {cp}
.ends ind_q12
