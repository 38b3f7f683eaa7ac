# Loop amplifier's pair too far from its tap

Run: `signoff run build/scratch/bias.toml --only drc,lvs`, a scratch configuration of the bias
band alone, 2026-12-22.

Seen: Magic's full rules flagged 11 places of 'P-diff distance to N-tap must be < 15.0um (LU.3)'
on the upper ends of the loop amplifier's pair (xma, xmb); the kit's KLayout deck passed them.

Cause: the pair's fingers are 16 um long (64 um in four fingers each), and every MOS row had its
tap strip below the fingers only, so their far ends lay more than 15 um from the n-well tap.

Fix: rows with fingers over 12 um long get a second tap strip above the gate strap, tied to the
same net (ptail for the pair). After: both decks pass the bias band and the whole core.
