# outref noise of 0.203 mV at ff_hot

Run: `signoff sim signoff/tia.toml dccrange --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
2026-12-23.

Seen: outref_noise_mv 0.161-0.203 mV over 10 MHz to 1.2 GHz, 0.203 mV at ff_hot against the
0.2 mV budget. A .noise of outref at ff_hot named the follower copy (127 uV), its sink (97 uV),
the Rd4 copy's current source (89 uV) and the core's reference diode behind it (87 uV).

Cause: the Rd4 copy's current source took its gate from the unfiltered reference node, and the
follower copy's own noise reached outref unfiltered up to its ~3 GHz pole into 100 fF.

Fix: the Rd4 copy's source takes its gate from the same RC-filtered node as the follower copy's
sink, and a 2 pF MIM on outref rolls the follower copy's noise off above ~150 MHz. outref noise is
now 0.09-0.12 mV.
