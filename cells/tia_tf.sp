* tia_tf: peaking transformer, lumped model (off-core)
.subckt tia_tf rl d1 g3

* 15 nH windings, k = 0.64, Q = 8 at 1.2 GHz as series loss. Dotted ends rl (L1) and d1 (L2):
* the path rl - d1 - g3 runs through both windings in one sense, which extends the bandwidth.
.param ltf=15n
.param rtf={2*3.14159265*1.2e9*ltf/8}
l1 rl n1 {ltf}
r1 n1 d1 {rtf}
l2 d1 n2 {ltf}
r2 n2 g3 {rtf}
k12 l1 l2 0.64
.ends tia_tf
