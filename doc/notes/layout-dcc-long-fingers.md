# Contacts outside the local interconnect on 20 um fingers

Run: `signoff run signoff/tia_dcc.toml --only drc` after the integrator's pair was drawn.

Seen: KLayout's deck gave 18 of 'ct.4: mcon should be covered by li', at the lower and upper ends
of the pair's source and drain strips, and at xmrb.

Cause: the row primitive sizes each strip's local interconnect from the licon count that fits the
finger, and its met2 tracks from the finger's height. At 20 um (the pair, 80 um in four fingers)
the first fits 58 contacts and stops 0.145 um in from the diffusion's edge, while the lowest
track's mcon array starts 0.12 um in. xmrb had both of its nets in one track over the whole
finger, which has the same gap at both ends.

Fix: the pair's strips get a local interconnect over their whole length in layout/tia_dcc.py, and
xmrb's nets take a track each, as in the core. The primitive is unchanged, so the core is too.
