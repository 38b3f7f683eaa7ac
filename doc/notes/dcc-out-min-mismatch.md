# Least out of 0.194 V under mismatch at ss_cold

Run: `make crossings` on 5c78109, which runs dccmode and margins at ss_cold with 10 mismatch
samples (doc/crossings.md, section "Mismatch at ss_cold").

Seen: dccmode's least out after a fall of 0.25 mA ranged from 0.194 to 0.235 V over the samples,
with a sigma of 15 mV, against the 0.2 V of dcc_out_min. Without mismatch it reads 0.206 V. Mc's
headroom at 1 mA + S kept at least 0.11 V in every sample.

Cause: the loop holds out at outref, so out's level carries outref's spread (row dcc_out_level,
12.7 mV of sigma at tt), and the fall takes out down from that level by the same amount in every
sample.

Fix: not built yet. The voltage-to-current converter of 'out's level spreads by 13-16 mV of
sigma under mismatch' held the least out at 0.257 V or more over the same samples, but it was taken
out again because Mc's headroom fell to 36 mV at the ss_cold_rc_low crossing with it, so the case
stays listed in signoff/pending.
