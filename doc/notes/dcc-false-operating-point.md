# A false operating point after a transient voided dccrange at 1 mA

Run: `signoff sim signoff/tia.toml dccrange --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
2026-12-23.

Seen: the bench ran 25 uA and then 1 mA in one deck. At 1 mA the operating point gave out at
0.01 V and g3 at -1.5 V (offset -504 mV), and the THD transient at 1 mA started from out at 0 V
(5-25% THD). The same operating point found from a fresh circuit, or from the 25 uA operating
point, is right (out 0.559 V, Mc at 1.26 mA).

Cause: ngspice searches each operating point from the state that the last analysis left. From the
end of a transient, with gmin or source stepping, it lands on a solution that is not the circuit's.

Fix: the deck resets the circuit before each end of the range and applies its photocurrent again,
so every operating point starts from a fresh circuit.
