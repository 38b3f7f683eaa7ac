# Dummies on a shared drain count as devices

Run: `signoff extract signoff/tia_dcc.toml tia_dcc` on the first full drawing of tia_dcc.

Seen: lvs found 4 pfet_01v8_lvt in the layout against 2 in the schematic, and 14 pfet_01v8 against
11. The nets na and nb each carried three pfet_01v8_lvt sources or drains instead of one.

Cause: the pair's rows and the reference row had their end dummies in the same diffusion as the
fingers, so each dummy took the row's outer strip, a drain (na, nb or vhold), on both sides, with
its gate on vdd. lvs drops a dummy only when all of its terminals are on one net, as in the
core's rows, where the outer strips are on the bulk net. A row of ABBA ends on drains, and so
does a row with an odd number of fingers between vdd strips, as xmpb and xmph have (21).

Fix: the dummies stand on islands of their own, 0.7 um from the fingers, with source, drain and
gate on vdd. In the pair's rows, whose second gate strap leaves the bulk strips untied, the
dummies' strips join in met2 and go down to the tap at the right end, away from the gate straps
that leave to the left. After: lvs matches.
