# A resistor's end strap laid across its neighbours

Run: `signoff extract signoff/tia_dcc.toml tia_dcc` with tia_ref drawn.

Seen: lvs read Rfr as res_high_po L = 20 against L = 100 in the schematic. Once Rs had grown to
20 um, lvs found outf shorted to vdd.

Cause: Rfr's first unit has its low head at the row's left end, and its met1 was stretched right
to the ibias lane, across the low heads of the other four units, which it shorted. Rs, 24 um tall
with its heads, reached up to the pfet mirror's tap, whose met1 runs left to the vdd lane over the
same place.

Fix: an end that has to pass its neighbours leaves in met2 (Rfr's ibias end, Rs's outf end), and
Rs is drawn as three series units of 6.67 um, so that it stays under the mirrors. After: lvs
matches.
