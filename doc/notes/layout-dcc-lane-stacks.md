# A track to a C1 lane laid across another lane's via stack

Run: `signoff extract signoff/tia_dcc.toml tia_dcc` after tia_ref's V-to-I was drawn.

Seen: lvs found rc shorted to vdd, then outf to outref, then ibias to outref.

Cause: a met2 track that runs right to its lane in C1 passes every lane left of it, and any of
those lanes may have a via stack (met1 to met3) at the same height for a row in Ci's column: the
pass device's 4.7 um rc track met vdd's stack at the integrator's pfet mirror tap, xm5r's outref
track outf's stack at Rs's head, and Rfr's ibias end the outref stack at the pair's gate strap.

Fix: the pass device's tracks capped at 2.5 um, xm5r drawn under xm6r, and Rfr's ibias taken from
its head. Before moving a row in tia_ref, check the heights of the stacks on the lanes it crosses.
After: drc, lvs and lef pass.

The converter's drawing was taken out again with the converter (note 'out's level spreads by
13-16 mV of sigma under mismatch'), but the hazard holds for any row moved in tia_ref.
