# Noise bench voided on the extracted core

Run: `signoff run signoff/tia.toml` with tia_core's layout key, 2026-12-22.

Seen: the noise row read "not measured" at all five corners: ngspice rejected
`inoise_total.m.xdut.xcore.xcg.xm2...` and the other contributor lines.

Cause: the bench named devices inside tia_core, and the extracted netlist is flat with devices
renumbered, so those names no longer exist. The ac bench's @m margin lines had the same fault.

Fix: the noise bench prints only the total, which is the row's figure. The contributors moved to
the noiseparts bench and the margins to the margins bench, which both build the core from its
leaf schematics (benches/core_leaves.sp). After: noise met at every corner on the extracted core,
1.16 uA at worst (ff_hot).
