abbey-peak: cases from the design reviews
=========================================

Cases found by reading the plan and the specification, that held for the plan, each with the
run that showed it and what answers it now. The first review's findings (R1-R9) are answered in
the project's review table.

Supply-ramp check passes when the bias never starts
---------------------------------------------------

*Where:* the power bench and the sign-off structure, which had no start-up row.

*Case:* the plan's power bench printed only p_mw, held to at most 30 mW at typical alone. A bias
loop whose ramp ends in a second, dead state (vbn near 0: M2, M3 and M4 off) draws only the
follower's and the reference's current, a few mW, and passes; the other benches start from
ngspice's operating point, which can be the working state, and pass too.

*Held for the plan:* yes. In a scratch copy of the project with the loop's compensation made
2 nF, so that the bias cannot reach its state within the run, the power bench at tt gave p_mw
7.0 mW (power row met) with vbn 0.35 V, d1 1.73 V and out 0.90 V after the ramp, against 0.86 V,
1.04 V and 0.39 V at the operating point (signoff sim, power bench, tt, 2026-12-22).

*Answer:* the power bench now takes the working state from an operating point first, then ramps
the supply from 0 to vdd in 1 us, lets the bias settle for 9 us, and prints startup_err_pct, the
largest difference of settled vbn, d1, out and supply current from the working state. The
project's row startup holds it to at most 5% at every corner; the same copy reads 131% and misses.
The design itself starts: 0.0007% or less at the four corners (CI run of commit 2d1dbf1).
