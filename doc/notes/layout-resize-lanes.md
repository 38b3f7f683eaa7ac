# Resized cells broke the drawn core

Run: `make layout` and `signoff run signoff/tia_core.toml --only drc,lvs` after the cell sizes of
the THD repair were entered in layout/tia_core.py, 2026-12-22.

Seen: the script stopped with an index error in the CS2 block. Once it ran, lvs failed. d3 and d4
were open, and M3's n-well was not on vdd. Magic's DRC gave 11 LU.3 errors in M3's row.

Cause: the CS2 block placed six vertical lanes in the gaps between the M4 and Md units, and one
unit a gap. With 4 units instead of 7 there were only 4 gaps, and the units' centres no longer
matched the rows that the MOS function drew. M3's 18 um fingers were over 15 um from their only
tap, and its strap and the Rs3 copy were wider than its row, so some via stacks fell off their
wires.

Fix: M4 units stand 2.4 um apart with two lanes in each gap, and the MOS function takes that gap.
M3 gets a second tap above its fingers. Its gate and tap straps reach the lanes that need them.
After: drc and lvs pass.
