* tia_tf: the peaking transformer of abbey-peak, a lumped model (kept outside the drawn core).
* Two equal windings, k = 0.64 (Jin and Hsu, Wideband CMOS Transimpedance Amplifier Design Using
* Transformer-Peaking Technique, section 2). L1 is in series with the load resistor (rl to d1),
* L2 in series with the path to the next gate (d1 to g3). Each winding has its loss as a series
* resistor, R = 2*pi*1.2 GHz*L/8 (Q = 8 at 1.2 GHz).
* Dot sign: the dotted ends are rl (L1) and d1 (L2), so a current from rl through d1 to g3 runs
* through both windings in the same sense, as in one continuous winding tapped at d1 (a T-coil
* without its bridging capacitor). The mutual term then appears as -M in the branch to d1, which
* extends the bandwidth; the other sign only adds +M there. At 7 nH the ac bench gave 1.65 GHz
* with this sign and 1.27 GHz with the other (tt).
* Inductance: 12 nH each (R = 11.3 ohm), the most that keeps peaking at ff_cold within the plan's
* 1.2 dB (architecture, Budgets; design review, R5). The ac bench gave, for 10 / 12 / 13 nH: peaking
* at ff_cold 0.41 / 0.95 / 1.22 dB, at tt 0 / 0.07 / 0.21 dB; bw at ss_hot 1.42 / 1.50 / 1.53 GHz
* and at tt 1.83 / 1.86 / 1.86 GHz. It sits above the plan's 3-5 nH because RL is 337 ohm, not
* 150-200 ohm: the flat L grows as RL^2 * C.
.subckt tia_tf rl d1 g3
.param ltf=12n
.param rtf={2*3.14159265*1.2e9*ltf/8}
l1 rl n1 {ltf}
r1 n1 d1 {rtf}
l2 d1 n2 {ltf}
r2 n2 g3 {rtf}
k12 l1 l2 0.64
.ends tia_tf
