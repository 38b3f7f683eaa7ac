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

## Second attempt

Run: on a scratch copy, the follower copy's sink xm6r at 3.6 um instead of 4.4 um (1/12 of M6),
tia_dcc redrawn, then `signoff sim crossings/tia.toml dccmode margins --corner ss_cold --samples
10` and the same benches at ss_cold_rc_low and ff_cold_rc_high.

Seen: outref and out rose 10 mV at ss_cold (least out 0.216 V without mismatch), Mc's headroom
at ss_cold_rc_low rose to 0.069 V and dcc_out_max read 1.133 V at ff_cold_rc_high. Under mismatch
the least out read 0.175 to 0.254 V: the redrawn block's extraction numbers its devices anew, so
the draw changed, and one sample put out's level 50 mV under the mean (sigma 20 mV at ss_cold).

Cause: the least out under mismatch is out's level less about 3 sigma of its spread, so a fixed
lift of 10 mV cannot hold it while out's level spreads by 15-20 mV of sigma.

Fix: none. The sink keeps its 4.4 um, and the case stays listed with row dcc_out_level, whose
cause it shares (note 'out's level spreads by 13-16 mV of sigma under mismatch').
