# Transformer given to signoff as a netlist

Run: `.ci/run` on a clean clone of commit b8c57c1, 2026-12-23, with tia_tf listed in
signoff/tia.toml as `netlist = "cells/tia_tf.sp"` instead of `schematic`.

Seen: signoff tia ended in SIGNOFF FAIL. Every row whose bench instantiates tia_tf read "tia_tf
has no schematic", and the run noted that no corner set res or cap, so the resistors and
capacitors were typical in every run.

Cause: a cell's netlist key tells signoff that the netlist already holds its corner, so the run
stops applying the corners' passives, and the rows that need the schematic lose it. The key had
been tried because signoff marks every row "on the schematic" while tia_tf, which is never drawn,
is a schematic cell, although the core in those rows is extracted.

Fix: tia_tf stays a schematic cell (commit d0ef62f reverts the change). The README says which view
each row uses.
