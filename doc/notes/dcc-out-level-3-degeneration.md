# Source degeneration of outref's copy leaves about 6 mV

Run: on a scratch copy with tia_dcc from its schematic, an operating-point deck of tia_ref alone
that moves the reference diode's gate by 1 mV, for each sizing below.

Seen: with 3 to 24 units of 4/0.3 um over 2 to 5 units of the Rd4 resistor,
outref still moved 1.5 to 2.8 mV per mV of the diode's threshold, and only the weaker copies
(1.5 to 1.8 mV/mV) lost the 200 uA. The gate sits at 0.89 V, so the source resistor can drop
no more than about 0.3 V, and the copy's current still moves at least ~3%/mV. That leaves
about 6 mV of sigma from the diode alone: source degeneration cannot meet the row.

Cause: the gate sits at 0.89 V, so degeneration has too little voltage to spend.

Fix: none. The next attempt takes the drop from a voltage instead (note 'A voltage-to-current
converter in tia_ref loses Mc's headroom at a crossing').
