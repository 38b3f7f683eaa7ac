# Wide metal next to a cap plate and a wide track

Run: `signoff run signoff/tia_dcc.toml --only drc` as the lanes beside the caps were added.

Seen: 'm3.3cd: min. 3um.m3 spacing m3: 0.4um' between Ci's plate and the first lane of C1 and of
C2, and between the vdd lane and the rc lane in C1; 'm2.3ab: min. 3um.m2 spacing m2: 0.28um'
between the pair's ts track and the nb lane. Magic flagged the same as met3.3d and met2.3b.

Cause: the lanes were 0.3 um from each other and from the plates, the rule for narrow metal. A cap
plate is wide met3, and so is the vdd lane once it joins Crc's plate; the pair's tracks are 4.7 um
high, wide met2.

Fix: a lane keeps 0.4 um from a plate and from the vdd lane of C1, and the nb lane stands 0.7 um
past the end of the ts track. After: both decks pass.
