.subckt ind_q12 a b l=100p
* series loss for a q of 12 at 60 ghz
lmain a mid {l}
rloss mid b {2*3.14159265*60e9*l/12}
.ends ind_q12
