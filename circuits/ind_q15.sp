.subckt ind_q15 A B l=150p
* lumped model, Q = 15 at 28.5 GHz
l1 A mid {l}
r1 mid B {l*2*3.14159265*28.5e9/15}
.ends ind_q15
